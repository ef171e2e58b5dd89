"""Model bench: the Verilog-A model's parameters from the transistors, and its agreement.

A command bench. At one corner it simulates the core and the bias block that signoff
names in $SIGNOFF_NETLIST (the extracted core once drawn), with the amplifiers'
inverting inputs and outputs parted from the gain network by a copy of the core:

- open loop: each output drives its 10 pF load alone above 1 Hz, while a large
  inductor closes the loop for the operating point. A current into the inverting
  input gives the transimpedance (Rz, Cz), and a 100 nA load step on the output
  gives the output resistance ro.
- closed loop at gain 4, through the electrode models: the differential response
  with no resistance added at the inverting inputs (the reference of the
  agreement), with 25 kOhm and 50 kOhm added (ri and Li fitted to each of the two
  roll-offs and taken to none added), and the common-mode response (kcm). One rppd
  unit of the gain network gives Rf at the corner.

It then runs the channel model (model/channel.spice, with model/cfoa.va compiled by
OpenVAF into the run folder) with those parameters in the same closed-loop fixture,
and prints the parameters and model.max_error_db, the largest difference of the
closed-loop magnitudes from 1 Hz to 20 kHz. The parameters also go to params.inc
in the run folder, as .param lines for the record bench.
"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stability import command_setting, instance_nodes, run_deck, subckts  # noqa: E402
from measure import model as extraction  # noqa: E402
from measure.raw import RawError  # noqa: E402

ROOT = Path.cwd()

# the amplifiers' pins on these nets move to a net of their own; a transistor of the
# flat extracted core, or an amplifier instance of the schematic core, is moved
MOVED = {"vna": "vna_x", "vnb": "vnb_x", "outp": "outp_x", "outn": "outn_x"}
AMPLIFIER_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "cfoa"}

ADDED_OHMS = (25e3, 50e3)   # series resistances at the inverting inputs, near ri
STEP_AMPS = 100e-9          # output load step, a tenth of the follower current
STEP_AT = 50e-6             # step edge, 1 us long
FEEDBACK_UNITS = "xrfa"     # the units of amplifier a's feedback resistor in cells/gain_net.spice


class ModelBenchError(Exception):
    pass


def feedback_units():
    """The rppd units of one feedback resistor in the gain network's cell: their count
    and the size of one, as w=... l=..."""
    units = [line.split() for line in (ROOT / "cells" / "gain_net.spice").read_text().splitlines()
             if line.lower().startswith(FEEDBACK_UNITS)]
    if not units:
        raise ModelBenchError(f"cells/gain_net.spice has no {FEEDBACK_UNITS} units")
    sizes = {" ".join(word for word in words if word.startswith(("w=", "l="))) for words in units}
    if len(sizes) != 1 or any(words[4] != "rppd" for words in units):
        raise ModelBenchError("the feedback units of cells/gain_net.spice are not one rppd size")
    return len(units), sizes.pop()


def parted_core(core_lines):
    """Copy of the core subcircuit, named core_parted, whose amplifier pins on the
    inverting inputs and outputs sit on nets of their own. Its ports are the core's,
    then vna_x, vna, vnb_x, vnb, outp_x, outn_x."""
    out, moved = [], {net: 0 for net in MOVED}
    for line in core_lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt", "core_parted"] + words[2:]
                                + ["vna_x", "vna", "vnb_x", "vnb", "outp_x", "outn_x"]))
            continue
        if head.startswith("x"):
            words, nodes = instance_nodes(line)
            model = words[nodes[-1] + 1].lower() if nodes else ""
            if model in AMPLIFIER_MODELS:
                for index in nodes:
                    net = words[index].lower()
                    if net in MOVED:
                        words[index] = MOVED[net]
                        moved[net] += 1
                line = " ".join(words)
        out.append(line)
    missing = [net for net, count in moved.items() if count == 0]
    if missing:
        raise ModelBenchError(f"no amplifier pin on {', '.join(missing)} in the core")
    return out


FIXTURE = """\
vdd vdd 0 {{vdd}}
vgain gains 0 {{vdd}}
rgain gains gain 1k
{dut}
cloadp outp 0 10p
cloadn outn 0 10p
* electrodes at 1.5 V, ac +-0.5 V (differential) or 1 V (common mode)
vhcp ep 0 dc 1.5 ac 0.5
vhcn en 0 dc 1.5 ac 0.5 180
xelp ep inp electrode
xeln en inn electrode
"""

BIAS = """\
.include {root}/benches/references.inc
xbias vdd 0 iref iba ibb ibr i2a i2b bias
"""

NODESET = ".nodeset v(xcore.vna)=1.5 v(xcore.vnb)=1.5 v(outp)=1.5 v(outn)=1.5\n"


def open_loop_deck(header, netlist, parted):
    lines = [
        "* open-loop transimpedance and output resistance of both amplifiers",
        f".include {header}",
        f".include {netlist}",
        *parted,
        BIAS.format(root=ROOT),
        "vdd vdd 0 {vdd}",
        "vgain gains 0 {vdd}",
        "rgain gains gain 1k",
        "xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b ap an bp bn oa ob core_parted",
        "vin ins 0 1.5",
        "rinp ins inp 51k",
        "rinn ins inn 51k",
        "* current sense at each inverting input: i(vsa) leaves amplifier a's input",
        "vsa ap an 0",
        "vsb bp bn 0",
        "* the loop is closed for the operating point and open above 1 Hz",
        "lba oa outp 1e9",
        "lbb ob outn 1e9",
        "cba outp 0 1",
        "cbb outn 0 1",
        "cla oa 0 10p",
        "clb ob 0 10p",
        "iia 0 an dc 0 ac 1",
        "iib 0 bn dc 0 ac 0",
        f"ista oa 0 dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-6:g} {STEP_AMPS:g})",
        f"istb ob 0 dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-6:g} {STEP_AMPS:g})",
        ".nodeset v(outp)=1.5 v(outn)=1.5 v(oa)=1.5 v(ob)=1.5 v(an)=1.5 v(bn)=1.5",
        ".control",
        "set num_threads=1",
        "save v(oa) v(ob) i(vsa) i(vsb)",
        "ac dec 10 1 1meg",
        "let iin = i(vsa)",
        "let vout = v(oa)",
        "write ol_a.raw iin vout",
        "alter iia acmag=0",
        "alter iib acmag=1",
        "ac dec 10 1 1meg",
        "let iin = i(vsb)",
        "let vout = v(ob)",
        "write ol_b.raw iin vout",
        f"tran 0.1u {2 * STEP_AT:g}",
        "write step.raw v(oa) v(ob)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def closed_loop_deck(header, netlist, parted, unit):
    dut = "xcore vdd 0 inp inn outp outn gain iba ibb i2a i2b ap an bp bn oa ob core_parted"
    lines = [
        "* closed-loop response at gain 4 with resistance added at the inverting inputs",
        f".include {header}",
        f".include {netlist}",
        *parted,
        f".include {ROOT}/benches/patient.inc",
        BIAS.format(root=ROOT),
        FIXTURE.format(dut=dut),
        "vca oa outp 0",
        "vcb ob outn 0",
        "rsa ap an 1m",
        "rsb bp bn 1m",
        "* one rppd unit of the gain network",
        "vru ru 0 1",
        f"xru ru 0 0 rppd {unit}",
        NODESET,
        ".control",
        "set num_threads=1",
        "op",
        "let runit = 1/abs(i(vru))",
        "write unit.raw runit",
        "save v(outp) v(outn)",
        "ac dec 20 1 1meg",
        "let vout = v(outp)-v(outn)",
        "write cl_0.raw vout",
    ]
    for index, ohms in enumerate(ADDED_OHMS, 1):
        lines += [
            f"alter rsa = {ohms:g}",
            f"alter rsb = {ohms:g}",
            "ac dec 20 1 1meg",
            "let vout = v(outp)-v(outn)",
            f"write cl_{index}.raw vout",
        ]
    lines += [
        "alter rsa = 1m",
        "alter rsb = 1m",
        "alter vhcp acmag=1",
        "alter vhcn acmag=1",
        "alter vhcn acphase=0",
        "ac dec 20 1 1meg",
        "let vout = v(outp)-v(outn)",
        "write cm.raw vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def model_deck(header, params):
    dut = ("xcore vdd 0 inp inn outp outn gain core_model "
           + " ".join(f"{name}={value:.6g}" for name, value in params.items()))
    lines = [
        "* the channel model's closed-loop response at gain 4",
        f".include {header}",
        f".include {ROOT}/cells/gain_net.spice",
        f".include {ROOT}/model/channel.spice",
        f".include {ROOT}/benches/patient.inc",
        FIXTURE.format(dut=dut),
        NODESET,
        ".control",
        "pre_osdi cfoa.osdi",
        "set num_threads=1",
        "save v(outp) v(outn)",
        "ac dec 20 1 1meg",
        "let vout = v(outp)-v(outn)",
        "write model.raw vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, raws):
    code, content, errors, log = run_deck(folder, name, text)
    missing = [raw for raw in raws if not (folder / raw).exists()]
    if code != 0 or errors or missing:
        raise ModelBenchError(f"ngspice failed on {name}.sp: {errors[:3]}"
                              f"{', no ' + ' '.join(missing) if missing else ''}, see {log}")
    if "Transient op started" in content:
        raise ModelBenchError(f"{name}.sp: operating point only by ngspice's transient fallback")


def compile_model(folder):
    result = subprocess.run(["openvaf", str(ROOT / "model" / "cfoa.va"), "-o", "cfoa.osdi"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "cfoa.osdi").exists():
        raise ModelBenchError(f"openvaf failed on model/cfoa.va, see {folder / 'openvaf.log'}")


def main():
    setting = command_setting("model")
    if setting is None:
        return 1
    folder, header, netlist = setting
    try:
        blocks = subckts(Path(netlist).read_text())
        if "core" not in blocks:
            blocks.update(subckts((ROOT / "cells" / "core.spice").read_text()))
        parted = parted_core(blocks["core"])
        simulate(folder, "open_loop", open_loop_deck(header, netlist, parted),
                 ["ol_a.raw", "ol_b.raw", "step.raw"])
        count, unit = feedback_units()
        simulate(folder, "closed_loop", closed_loop_deck(header, netlist, parted, unit),
                 ["unit.raw", "cl_0.raw", "cl_1.raw", "cl_2.raw", "cm.raw"])
        found = extraction.extract(folder, ADDED_OHMS, STEP_AMPS, STEP_AT, count)
        compile_model(folder)
        simulate(folder, "model", model_deck(header, found.model_params()), ["model.raw"])
        error_db = extraction.agreement(folder / "cl_0.raw", folder / "model.raw")
    except (ModelBenchError, extraction.ExtractionError, RawError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "params.inc").write_text(found.param_lines())
    for name, value in found.figures().items():
        print(f"{name} = {value:.6g}")
    print(f"max_error_db = {error_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
