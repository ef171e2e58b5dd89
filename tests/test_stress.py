import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

from measure.netlist import NetlistError, read_deck  # noqa: E402
from postrun import run_post as run_stress_post  # noqa: E402
from measure.stress import mos_devices  # noqa: E402

# in stress_run.sp, tap = 0.75 v(nb) and mid = (v(na) + v(nc)) / 2, so
# xmn peaks gate to drain at 0.75 * 0.5 - 2.4 on the first plateau and
# xmp drain to source at 3.2 - 0.75 * 0.8 on the second
VGS_MAX = 2.025
VDS_MAX = 2.6
VGS_DEVICE = "xdut.xcore.xmn"
VDS_DEVICE = "xdut.xcore.xmp"
VGS_PLATEAU_MS = (0.1, 1.0)
VDS_PLATEAU_MS = (1.1, 2.0)
TOLERANCE = 1e-3

XMN = "xmn hi in mid gnd sg13_hv_nmos w=2u l=1u\n"
XMP = "XMP lo mid\n+ in well SG13_HV_PMOS w = 4u l = 1u ng = 2\n"
WRITE_ALL = "write stress.raw\n"
WRITE_SOME = "write stress.raw na nb nc nd xdut.tap\n"


# helpers

def run_post(folder):
    result, figures = run_stress_post("stress", folder)
    assert all("=" not in line for line in result.stderr.splitlines())
    return result, figures


def assert_fails(result, figures, text):
    assert result.returncode != 0
    assert not figures
    assert text in result.stderr


def peak_report(stderr, figure):
    match = re.search(rf"^{figure}: (\S+) V (.+) on (\S+) at (\S+) ms$", stderr, re.MULTILINE)
    assert match, f"no {figure} line in {stderr!r}"
    return float(match.group(1)), match.group(3), float(match.group(4))


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the text exactly once"
    return text.replace(old, new)


def layout(folder, run_text, cells_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(run_text)
    (folder / "cells.spice").write_text(cells_text)
    return folder


def copy_run(source, folder, raws=("stress.raw",)):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "cells.spice") + raws:
        shutil.copy(source / name, folder / name)
    return folder


def truncate(path, keep):
    # keep: a fraction of the file, or a negative count of bytes to cut from its end
    content = path.read_bytes()
    cut = len(content) + keep if keep < 0 else int(len(content) * keep)
    path.write_bytes(content[:cut])


def simulate(factory, variants, raws):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the stress posts cannot be checked"

    # one ngspice at a time
    folders = {}
    for name, (run_text, cells_text) in variants.items():
        folder = layout(factory.mktemp(name), run_text, cells_text)
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        for raw in raws:
            assert (folder / raw).is_file(), f"{name}: ngspice wrote no {raw}"
        folders[name] = folder
    return folders


@pytest.fixture(scope="session")
def sims(tmp_path_factory):
    run_text = (CASES / "stress_run.sp").read_text()
    cells_text = (CASES / "stress_cells.spice").read_text()
    return simulate(tmp_path_factory, {
        "written": (run_text, cells_text),
        "swapped": (run_text, replace_once(cells_text, XMN + XMP, XMP + XMN)),
        "partial": (replace_once(run_text, WRITE_ALL, WRITE_SOME), cells_text),
    }, ("stress.raw",))


# post on the stand-in deck

@pytest.mark.parametrize("order", ["written", "swapped"])
def test_peaks_of_the_stand_in_deck(sims, order):
    result, figures = run_post(sims[order])
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vgs_max", "vds_max", "devices"}
    assert figures["vgs_max"] == pytest.approx(VGS_MAX, abs=TOLERANCE)
    assert figures["vds_max"] == pytest.approx(VDS_MAX, abs=TOLERANCE)
    assert figures["devices"] == 2

    volts, device, time_ms = peak_report(result.stderr, "vgs_max")
    assert volts == pytest.approx(VGS_MAX, abs=TOLERANCE)
    assert device == VGS_DEVICE
    assert VGS_PLATEAU_MS[0] - 1e-6 <= time_ms <= VGS_PLATEAU_MS[1] + 1e-6

    volts, device, time_ms = peak_report(result.stderr, "vds_max")
    assert volts == pytest.approx(VDS_MAX, abs=TOLERANCE)
    assert device == VDS_DEVICE
    assert VDS_PLATEAU_MS[0] - 1e-6 <= time_ms <= VDS_PLATEAU_MS[1] + 1e-6


def test_kit_devices_are_passed_over(sims, tmp_path):
    folder = copy_run(sims["written"], tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    kit = ("xr1 hi mid gnd rppd w=0.5u l=10u\n"
           "xr2 mid lo gnd rhigh w=0.5u l=10u\n"
           "xq1 hi in lo gnd npn13G2 selft=0\n"
           "xc1 hi lo cap_cmim w=5u l=5u\n")
    (folder / "cells.spice").write_text(replace_once(cells, XMN, XMN + kit))
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["devices"] == 2
    assert figures["vgs_max"] == pytest.approx(VGS_MAX, abs=TOLERANCE)


@pytest.mark.parametrize("keep", [0.5, 0.9, -8])
def test_truncated_raw_fails(sims, tmp_path, keep):
    folder = copy_run(sims["written"], tmp_path / "run")
    truncate(folder / "stress.raw", keep)
    result, figures = run_post(folder)
    assert_fails(result, figures, "stress.raw")


def test_node_missing_from_raw_fails(sims):
    result, figures = run_post(sims["partial"])
    assert_fails(result, figures, "xdut.xcore.mid")


@pytest.mark.parametrize("name", ["run.sp", "cells.spice", "stress.raw"])
def test_missing_file_fails(sims, tmp_path, name):
    folder = copy_run(sims["written"], tmp_path / "run")
    (folder / name).unlink()
    result, figures = run_post(folder)
    assert_fails(result, figures, name)


def test_unknown_subcircuit_fails(sims, tmp_path):
    folder = copy_run(sims["written"], tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(replace_once(cells, XMN, XMN + "xodd hi lo level_shift\n"))
    result, figures = run_post(folder)
    assert_fails(result, figures, "level_shift")


def test_no_devices_fails(sims, tmp_path):
    folder = copy_run(sims["written"], tmp_path / "run")
    cells = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(replace_once(cells, XMN + XMP, ""))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert not figures


# netlist reader

RUN_TEXT = """\
Xover stress bench, a title line that reads like an instance
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include MODELS
.include cells.spice
.global vdd
.param wu=1u
vin in 0 dc 1
.control
set num_threads=1
tran 1u 1m
.endc
X1 VDD in
* a comment between a line and its continuation
+ out GND Amp params: gain=2   ; trailing comment
.end
xlate a b c d sg13_hv_nmos
"""

# a model file outside the run folder is never read, so this one would
# otherwise clash with amp
MODEL_TEXT = """\
.subckt amp a b
.ends amp
"""

CELLS_TEXT = """\
.subckt amp vdd in out vss gain=1
xm1 out in vss vss sg13_hv_nmos w={2 * wu} l = 1u
xm2 out in vdd vdd sg13_hv_pmos
+ w=2u l=1u
xr1 out mid vss rppd w=0.5u l=10u
xr2 mid in vss rhigh w=0.5u l=10u
xq1 vdd mid vss vss npn13G2 selft=0
xc1 out vss cap_cmim w=5u l=5u
xinner mid in sub
.ends amp

.SUBCKT Sub a b
xm3 a b x GND sg13_hv_nmos w=1u l=1u
xm4 x b vdd a SG13_HV_PMOS w = { wu * 2 } l=1u
.ENDS
"""


def reader_layout(tmp_path, run_text, cells_text):
    models = tmp_path / "models.lib"
    models.write_text(MODEL_TEXT)
    return layout(tmp_path / "run", run_text.replace("MODELS", str(models)), cells_text)


def test_hierarchy_is_named_as_ngspice_names_it(tmp_path):
    folder = reader_layout(tmp_path, RUN_TEXT, CELLS_TEXT)
    devices = mos_devices(read_deck(folder, "run.sp"))
    found = {device.path: (device.model, device.nodes) for device in devices}
    assert found == {
        "x1.xm1": ("sg13_hv_nmos", {"d": "out", "g": "in", "s": "0", "b": "0"}),
        "x1.xm2": ("sg13_hv_pmos", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}),
        "x1.xinner.xm3": ("sg13_hv_nmos",
                          {"d": "x1.mid", "g": "in", "s": "x1.xinner.x", "b": "0"}),
        "x1.xinner.xm4": ("sg13_hv_pmos",
                          {"d": "x1.xinner.x", "g": "in", "s": "vdd", "b": "x1.mid"}),
    }


BROKEN = [
    ("undefined", RUN_TEXT, CELLS_TEXT.replace("xinner mid in sub", "xinner mid in buffer"),
     "buffer"),
    ("ports", RUN_TEXT, CELLS_TEXT.replace("xinner mid in sub", "xinner mid sub"), "ports"),
    ("pins", RUN_TEXT, CELLS_TEXT.replace("xm3 a b x GND", "xm3 a b GND"), "pins"),
    ("nested", RUN_TEXT, CELLS_TEXT.replace(".ends amp", ""), "nested"),
    ("unclosed", RUN_TEXT, CELLS_TEXT.replace(".ENDS", ""), ".ends"),
    ("stray ends", RUN_TEXT, CELLS_TEXT + ".ends\n", ".ends"),
    ("twice", RUN_TEXT, CELLS_TEXT + ".subckt amp a\n.ends\n", "twice"),
    ("recursion", RUN_TEXT, CELLS_TEXT.replace("xm3 a b x GND", "xloop a b sub\nxm3 a b x GND"),
     "itself"),
    ("include", RUN_TEXT.replace("cells.spice", "leaf.spice"), CELLS_TEXT, "leaf.spice"),
]


@pytest.mark.parametrize("run_text, cells_text, message",
                         [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_netlist_defects_raise(tmp_path, run_text, cells_text, message):
    folder = reader_layout(tmp_path, run_text, cells_text)
    with pytest.raises(NetlistError, match=re.escape(message)):
        mos_devices(read_deck(folder, "run.sp"))


# operating points of the two gain states

# the gain-high point of stress_dc_run.sp holds the first plateau of stress_run.sp and
# the gain-low point the second, so the gate peak is taken with the gain pin high and
# the drain peak with it low; "swapped" exchanges the two sets of node voltages
HIGH_SOURCES = "va na 0 dc 2.4\nvb nb 0 dc 0.5\nvc nc 0 dc 0.5\nvd nd 0 dc 2.5\n"
LOW_SOURCES = "alter va dc=0.4\nalter vb dc=0.8\nalter vc dc=3.2\nalter vd dc=1.6\n"
HIGH_AS_LOW = "alter va dc=2.4\nalter vb dc=0.5\nalter vc dc=0.5\nalter vd dc=2.5\n"
LOW_AS_HIGH = "va na 0 dc 0.4\nvb nb 0 dc 0.8\nvc nc 0 dc 3.2\nvd nd 0 dc 1.6\n"
DC_FILES = ("dc_high.raw", "dc_low.raw")


def run_dc_post(folder):
    result, figures = run_stress_post("stress_dc", folder)
    assert all("=" not in line for line in result.stderr.splitlines())
    return result, figures


def dc_report(stderr, figure):
    match = re.search(rf"^{figure}: (\S+) V (.+) on (\S+) with the gain pin (\w+)$", stderr,
                      re.MULTILINE)
    assert match, f"no {figure} line in {stderr!r}"
    return float(match.group(1)), match.group(3), match.group(4)


@pytest.fixture(scope="session")
def dc_sims(tmp_path_factory):
    run_text = (CASES / "stress_dc_run.sp").read_text()
    cells_text = (CASES / "stress_cells.spice").read_text()
    swapped = replace_once(replace_once(run_text, HIGH_SOURCES, LOW_AS_HIGH),
                           LOW_SOURCES, HIGH_AS_LOW)
    return simulate(tmp_path_factory, {"dc_written": (run_text, cells_text),
                                       "dc_swapped": (swapped, cells_text)}, DC_FILES)


@pytest.mark.parametrize("order, gate_state, drain_state",
                         [("written", "high", "low"), ("swapped", "low", "high")])
def test_peaks_of_both_gain_states(dc_sims, order, gate_state, drain_state):
    result, figures = run_dc_post(dc_sims[f"dc_{order}"])
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"vgs_max", "vds_max", "devices"}
    assert figures["vgs_max"] == pytest.approx(VGS_MAX, abs=TOLERANCE)
    assert figures["vds_max"] == pytest.approx(VDS_MAX, abs=TOLERANCE)
    assert figures["devices"] == 2
    assert dc_report(result.stderr, "vgs_max") == (pytest.approx(VGS_MAX, abs=TOLERANCE),
                                                   VGS_DEVICE, gate_state)
    assert dc_report(result.stderr, "vds_max") == (pytest.approx(VDS_MAX, abs=TOLERANCE),
                                                   VDS_DEVICE, drain_state)


@pytest.mark.parametrize("name", DC_FILES)
def test_failed_operating_point_fails(dc_sims, tmp_path, name):
    # a failed op writes no file, so the other state alone must not pass
    folder = copy_run(dc_sims["dc_written"], tmp_path / "run", DC_FILES)
    (folder / name).unlink()
    result, figures = run_dc_post(folder)
    assert_fails(result, figures, name)


def test_other_state_read_twice_fails(dc_sims, tmp_path):
    folder = copy_run(dc_sims["dc_written"], tmp_path / "run", DC_FILES)
    shutil.copy(folder / "dc_low.raw", folder / "dc_high.raw")
    result, figures = run_dc_post(folder)
    assert_fails(result, figures, "not the gain-high operating point")


def test_transient_in_place_of_an_operating_point_fails(sims, dc_sims, tmp_path):
    folder = copy_run(dc_sims["dc_written"], tmp_path / "run", DC_FILES)
    shutil.copy(sims["written"] / "stress.raw", folder / "dc_low.raw")
    result, figures = run_dc_post(folder)
    assert_fails(result, figures, "not an operating point")


@pytest.mark.parametrize("keep", [0.5, -8])
def test_truncated_operating_point_fails(dc_sims, tmp_path, keep):
    folder = copy_run(dc_sims["dc_written"], tmp_path / "run", DC_FILES)
    truncate(folder / "dc_high.raw", keep)
    result, figures = run_dc_post(folder)
    assert_fails(result, figures, "dc_high.raw")
