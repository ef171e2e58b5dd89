"""Post scripts for the signoff benches.

Signoff runs `python3 -m measure NAME` after a bench deck, with SIGNOFF_DIR
set to the folder in which the deck wrote its raw files.  The script prints
one `name = number` line per figure on stdout and nothing else of that form.
A missing variable, file, plot or vector ends the script with a message on
stderr and exit status 1.

| NAME      | raw files                | vectors                    | figures                            |
|-----------|--------------------------|----------------------------|------------------------------------|
| bandwidth | bw_g2.raw, bw_g4.raw     | frequency, vout            | f3db_g2_khz, f3db_g4_khz, bw_ratio |
| cmrr      | cmrr_dm.raw, cmrr_cm.raw | frequency, vout            | cmrr_db, gain_dm                   |
| noise     | noise.raw                | frequency, inoise_spectrum | vn_uvrms                           |
| stability | stab_*.raw               | frequency, t               | GROUP_pm_deg, GROUP_fc_khz         |
| rld       | rld.raw                  | frequency, t               | pm_deg, fc_hz                      |
| stress    | stress.raw               | time, every node voltage   | vgs_max, vds_max, devices          |
| stress_dc | dc_high.raw, dc_low.raw  | every node voltage         | vgs_max, vds_max, devices          |

Every AC vector must be complex.  In each bandwidth and CMRR file, vout is
the differential output.  For bandwidth it is taken per 1 V of differential
input, and its lowest point must lie within 5 % of the nominal gain (2
or 4), because a failed operating point can leave a dead channel or the
other gain's plot behind.  The CMRR bench writes two files from the same sweep: cmrr_dm.raw
holds the output per 1 V of differential input and cmrr_cm.raw the output
per 1 V of common-mode input.  Both are read at 50 Hz, and gain_dm is the
magnitude of the differential gain there.  Because ngspice writes a
voltage vector made with `let` as v(name), v(vout) and v(t) are accepted
in place of vout and t.

The noise figure integrates the input-referred density from 0.5 to 150 Hz.

Each stab_*.raw file holds one loop, with t its return ratio
(t = -v_return/v_inject).  The part of the file name after stab_ must begin
with cfoa, rail or ota, which names the group of the loop.  A group prints
its least phase margin and the crossover of that loop (cfoa_pm_deg,
cfoa_fc_khz and so on), and a group with no file fails the script, as does
a file that fits no group.  The margin of every loop is also written to
stderr.
"""

import os
import sys
from pathlib import Path

from . import figures
from .raw import RawError, read
from .stress import stress, stress_dc


NOISE_BAND_HZ = (0.5, 150.0)
CMRR_AT_HZ = 50.0
BANDWIDTH_GAINS = {"bw_g2.raw": 2.0, "bw_g4.raw": 4.0}
GAIN_TOLERANCE = 0.05
STABILITY_GROUPS = ("cfoa", "rail", "ota")


class PostError(Exception):
    pass


def signoff_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise PostError("SIGNOFF_DIR is not set")
    folder = Path(value)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {value} is not a folder")
    return folder


def sweep(path, vector, complex_data=True):
    plots = [plot for plot in read(path) if vector in plot and "frequency" in plot]
    if not plots:
        raise PostError(f"{path}: no plot holds frequency and {vector}")
    if len(plots) > 1:
        raise PostError(f"{path}: {len(plots)} plots hold {vector}, one was expected")
    plot = plots[0]
    if complex_data and not plot.is_complex:
        raise PostError(f"{path}: plot '{plot.name}' is real, an AC sweep was expected")
    return plot.frequency(), plot[vector]


def bandwidth(folder):
    responses = {}
    for name, gain in BANDWIDTH_GAINS.items():
        freq, response = sweep(folder / name, "vout")
        low = abs(response[0])
        # a failed operating point leaves a dead channel, or the other gain's plot
        if abs(low / gain - 1) > GAIN_TOLERANCE:
            raise PostError(f"{folder / name}: gain {low:.4g} at {freq[0]:.3g} Hz, not {gain:g}, "
                            "so the operating point is not a working one")
        responses[name] = (freq, response)
    f3db_g2 = figures.f3db_hz(*responses["bw_g2.raw"])
    f3db_g4 = figures.f3db_hz(*responses["bw_g4.raw"])
    return {
        "f3db_g2_khz": f3db_g2 / 1e3,
        "f3db_g4_khz": f3db_g4 / 1e3,
        "bw_ratio": f3db_g4 / f3db_g2,
    }


def cmrr(folder):
    freq_dm, h_dm = sweep(folder / "cmrr_dm.raw", "vout")
    freq_cm, h_cm = sweep(folder / "cmrr_cm.raw", "vout")
    if len(freq_dm) != len(freq_cm) or not (freq_dm == freq_cm).all():
        raise PostError("cmrr_dm.raw and cmrr_cm.raw hold different frequency grids")
    return {
        "cmrr_db": figures.cmrr_db(freq_dm, h_dm, h_cm, CMRR_AT_HZ),
        "gain_dm": figures.gain_at(freq_dm, h_dm, CMRR_AT_HZ),
    }


def noise(folder):
    freq, density = sweep(folder / "noise.raw", "inoise_spectrum", complex_data=False)
    vn = figures.noise_rms(freq, density, *NOISE_BAND_HZ)
    return {"vn_uvrms": vn * 1e6}


def stability(folder):
    loops = {group: [] for group in STABILITY_GROUPS}
    for path in sorted(folder.glob("stab_*.raw")):
        label = path.stem[len("stab_"):]
        group = next((group for group in STABILITY_GROUPS if label.startswith(group)), None)
        if group is None:
            raise PostError(f"{path.name} fits none of the groups {', '.join(STABILITY_GROUPS)}")
        margin = figures.phase_margin_deg(*sweep(path, "t"))
        print(f"{path.name}: margin {margin.pm_deg:.2f} deg, crossover "
              f"{margin.fc_hz / 1e3:.4g} kHz", file=sys.stderr)
        loops[group].append(margin)

    result = {}
    for group, margins in loops.items():
        if not margins:
            raise PostError(f"no stab_{group}*.raw in {folder}")
        worst = min(margins, key=lambda margin: margin.pm_deg)
        result[f"{group}_pm_deg"] = worst.pm_deg
        result[f"{group}_fc_khz"] = worst.fc_hz / 1e3
    return result


def rld(folder):
    margin = figures.phase_margin_deg(*sweep(folder / "rld.raw", "t"))
    return {"pm_deg": margin.pm_deg, "fc_hz": margin.fc_hz}


POSTS = {
    "bandwidth": bandwidth,
    "cmrr": cmrr,
    "noise": noise,
    "stability": stability,
    "rld": rld,
    "stress": stress,
    "stress_dc": stress_dc,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in POSTS:
        print(f"usage: python3 -m measure {{{','.join(POSTS)}}}", file=sys.stderr)
        return 2
    name = argv[0]

    try:
        result = POSTS[name](signoff_dir())
    except (PostError, RawError, ValueError) as error:
        print(f"measure {name}: {error}", file=sys.stderr)
        return 1

    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0
