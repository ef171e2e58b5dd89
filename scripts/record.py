"""make record: 30 s of the channel model at gain 2 and gain 4, and its summary.

Runs the CMRR bench's mismatch samples at the corner into build/record/cmrr, then
benches/record.sp four times, one ngspice thread each, in build/record/KCM_GAIN:
each gain with the nominal kcm of `make model` and with the kcm of the worst
sample. The model parameters, header and compiled model are those that
`make model` left in build/model/CORNER. Writes doc/record.md and
doc/plots/record.png, both generated. A record that fails a check, or whose
simulation fails, is written down as such, and the script then exits 1.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.raw import RawError  # noqa: E402
from measure.record import (RecordError, checks, figures, read_record,  # noqa: E402
                            worst_sample)

GAINS = [("g2", 2, "0", 0.3), ("g4", 4, "{vdd}", 0.15)]   # name, gain, pin, peak offset
KCM_CASES = [("nominal", "nominal kcm"), ("worst", "worst-sample kcm")]
PROJECT_INCLUDES = ("cells/", "model/", "benches/")
ZERO_OFFSET_S = 7.5     # the drift of benches/record.sp passes zero offset here
SAMPLES = 8
SAMPLES_OUT = "build/record/cmrr"


def deck(folder):
    lines = []
    for line in (ROOT / "benches" / "record.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith(PROJECT_INCLUDES):
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    (folder / "record.sp").write_text("\n".join(lines) + "\n")


def samples_command(corner):
    return ["signoff", "sim", "signoff/turmic.toml", "cmrr", "--corner", corner,
            "--samples", str(SAMPLES), "--out", SAMPLES_OUT]


def run_samples(corner):
    """(sample number, cmrr_db, kcm) of the worst of the CMRR bench's mismatch samples."""
    out = ROOT / SAMPLES_OUT
    out.parent.mkdir(parents=True, exist_ok=True)
    log = ROOT / "build" / "record" / "cmrr.log"
    try:
        with open(log, "w") as handle:
            code = subprocess.run(samples_command(corner), cwd=ROOT, stdout=handle,
                                  stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise RecordError(f"signoff sim did not start: {error}") from None
    if code != 0:
        raise RecordError(f"signoff sim exited {code} ({log})")
    return worst_sample(out / "spec" / "cmrr", corner, SAMPLES)


def nominal_kcm(model_dir):
    path = model_dir / "params.inc"
    if not path.exists():
        raise RecordError(f"{path} is missing: run make model first")
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if words[:2] == [".param", "kcm"]:
            return float(words[2])
    raise RecordError(f"{path} sets no kcm")


def prepare(model_dir, name, pin, span, kcm):
    folder = ROOT / "build" / "record" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for source, target in ((model_dir / "header.spice", "header.spice"),
                           (model_dir / "params.inc", "params.inc"),
                           (model_dir / "cfoa.osdi", "cfoa.osdi"),
                           (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                            ".spiceinit")):
        if not source.exists():
            raise RecordError(f"{source} is missing: run make model first")
        shutil.copy(source, folder / target)
    (folder / "case.inc").write_text(f".param gainv={pin} vspan={span} kcmcase={kcm:.6g}\n")
    deck(folder)
    return folder


def plot(results, path):
    fig, axes = plt.subplots(3, 1, figsize=(7.0, 7.0), sharex=True)
    for case, label, gain, _, found, data in results:
        if found is None:
            continue
        # the worst-sample outputs lie on the nominal ones, so they are not drawn
        if case == "nominal":
            step = max(1, len(data["time"]) // 6000)
            t = data["time"][::step]
            axes[0].plot(t, data["v(outp)"][::step], lw=0.6, label=f"outp, gain {gain}")
            axes[0].plot(t, data["v(outn)"][::step], lw=0.6, label=f"outn, gain {gain}")
        style = "-" if case == "nominal" else "--"
        reference = found["gain"][int(np.argmin(np.abs(found["centres"] - ZERO_OFFSET_S)))]
        axes[1].plot(found["centres"], (found["gain"] / reference - 1) * 100, style, marker="o",
                     ms=3, label=f"gain {gain}, {label}")
        axes[2].plot(found["centres"], found["residue_uvrms"], style, marker="o", ms=3,
                     label=f"gain {gain}, {label}")
    axes[0].axhspan(1.08, 1.92, color="0.92", zorder=0)
    axes[0].set_ylabel("output (V)")
    axes[1].set_ylabel("gain change (%)")
    axes[2].set_ylabel("50 Hz residue\n(uVrms, input)")
    axes[2].set_xlabel("time (s)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    fig.suptitle("Channel model, 30 s: offset drift, electrode imbalance and 100 V 50 Hz mains "
                 "through 0.2 pF", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def kcm_table(corner, kcm, worst):
    samples = " ".join(samples_command(corner))
    lines = ["| Case | kcm | Model CMRR, 1 / (2 kcm) | Source |", "|---|---|---|---|",
             f"| nominal kcm | {kcm['nominal']:.4g} | {cmrr_of(kcm['nominal']):.1f} dB | "
             f"`make model CORNER={corner}`, the model bench on the nominal extracted core |"]
    if isinstance(worst, str):
        lines.append(f"| worst-sample kcm | none | none | `{samples}` failed: {worst} |")
    else:
        number = worst[0]
        lines.append(f"| worst-sample kcm | {kcm['worst']:.4g} | {cmrr_of(kcm['worst']):.1f} dB | "
                     f"sample {number}, the least CMRR of the {SAMPLES} samples of `{samples}` "
                     "(extracted core) |")
    return lines


def revision():
    # the record's own outputs are left out, since a second run finds them changed
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "a revision that git could not name"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/record.md", ":!doc/plots/record.png"],
                             cwd=ROOT, capture_output=True, text=True)
    name = f"revision {head.stdout.strip()}"
    if changed.returncode != 0:
        return f"{name}, whose uncommitted changes git could not list"
    return f"{name} with uncommitted changes" if changed.stdout.strip() else name


def cmrr_of(kcm):
    return -20 * np.log10(2 * kcm)


def summary(results, corner, command, kcm, worst):
    lines = [
        "# Record of the channel model",
        "",
        f"Generated by `{command}` (scripts/record.py) on {revision()}, which runs "
        f"benches/record.sp on the "
        f"channel model (model/cfoa.va and model/channel.spice) with the parameters that the "
        f"model bench extracted from the extracted core at the {corner} corner. Do not edit by hand.",
        "",
        "Each record is 30 s of simulated time. The electrode offset, split between the two "
        "electrodes, drifts from one end of its range to the other and back, and a 1 mV 10 Hz "
        "differential signal rides on it. The inn electrode has 51 kOhm || 47 nF more in series "
        "than the inp electrode. 100 V of 50 Hz mains couple through 0.2 pF into the body, and "
        "the right-leg loop is closed. The figures come from 1 s windows. This is the model, not "
        "the transistors. It is linear, so the gain across the drift shows the model's linearity "
        "and the gain network's switch, not the transistors' (the linearity row judges those). "
        "Its inputs have no capacitance and draw almost no current, so in the model the "
        "imbalance turns almost no common mode into a differential signal. The transistors' "
        "input capacitance would, and this record does not show it.",
        "",
        "## Common-mode gain",
        "",
        "Each gain is recorded twice, with the model's nominal kcm and with the kcm of the worst "
        "sample of a mismatch run of the CMRR bench at the same corner (the tool's fixed seeds). "
        "That kcm is taken as the model bench takes the nominal one: acm / (2 G), with acm the "
        "sample's common-mode-to-differential gain and G its differential gain, both at 50 Hz.",
        "",
        *kcm_table(corner, kcm, worst),
        "",
    ]
    failed = []
    for case, label, gain, span, found, data in results:
        title = f"{label[0].upper()}{label[1:]}, gain {gain}"
        lines += [f"## {title}, electrode offset drifting from {-span * 1e3:+.0f} to "
                  f"{span * 1e3:+.0f} mV and back", ""]
        if found is None:
            lines += [f"The record failed: {data}", ""]
            failed.append(f"{label}, gain {gain}: {data}")
            continue
        lines += ["| Check | Met | Figure |", "|---|---|---|"]
        for check, met, words in checks(found):
            lines.append(f"| {check} | {'yes' if met else 'no'} | {words} |")
            if not met:
                failed.append(f"{label}, gain {gain}: {check}")
        lines += ["", f"Gain {found['gain_min']:.5f} to {found['gain_max']:.5f}, right-leg output "
                  f"{found['rld_min']:.3f} to {found['rld_max']:.3f} V.", ""]
    lines += ["## Failed records", ""]
    lines += [f"- {item}" for item in failed] if failed else ["None."]
    lines += ["", "![record](plots/record.png)", ""]
    return "\n".join(lines), failed


def finish(case, label, gain, span, folder, process, log):
    code = process.wait()
    log.close()
    text = (folder / "record.log").read_text()
    errors = [line for line in text.splitlines() if line.strip().lower().startswith("error")]
    if code != 0 or errors:
        return (case, label, gain, span, None,
                f"ngspice exited {code}: {'; '.join(errors[:2])} ({folder / 'record.log'})")
    try:
        data = read_record(folder / "record.raw")
        found = figures(data["time"], data["v(outp)"], data["v(outn)"], data["v(inp)"],
                        data["v(inn)"], data["v(rld)"], vdd_of(folder), ZERO_OFFSET_S)
    except (RecordError, RawError) as error:
        return (case, label, gain, span, None, str(error))
    return (case, label, gain, span, found, data)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args(argv)
    model_dir = ROOT / "build" / "model" / args.corner

    # common-mode gains
    kcm = {"nominal": nominal_kcm(model_dir)}
    try:
        worst = run_samples(args.corner)
        kcm["worst"] = worst[2]
    except (RecordError, RawError) as error:
        worst = str(error)

    # records, one ngspice thread each
    jobs, results = [], []
    for case, label in KCM_CASES:
        for name, gain, pin, span in GAINS:
            if case not in kcm:
                results.append((case, label, gain, span, None, f"no kcm: {worst}"))
                continue
            folder = prepare(model_dir, f"{case}_{name}", pin, span, kcm[case])
            log = open(folder / "record.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "record.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT,
                                       env={**os.environ, "PDK": "ihp-sg13g2"})
            jobs.append((case, label, gain, span, folder, process, log))
    results += [finish(*job) for job in jobs]
    order = [case for case, _ in KCM_CASES]
    results.sort(key=lambda result: (order.index(result[0]), result[2]))

    command = "make record" + ("" if args.corner == "typ" else f" CORNER={args.corner}")
    text, failed = summary(results, args.corner, command, kcm, worst)
    (ROOT / "doc" / "record.md").write_text(text)
    plot(results, ROOT / "doc" / "plots" / "record.png")
    print(text)
    return 1 if failed else 0


def vdd_of(folder):
    for line in (folder / "header.spice").read_text().splitlines():
        words = line.replace("=", " ").split()
        if words[:2] == [".param", "vdd"]:
            return float(words[2])
    raise RecordError(f"{folder / 'header.spice'} sets no vdd")


if __name__ == "__main__":
    sys.exit(main())
