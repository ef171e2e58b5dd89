"""Figures of the 30 s record of the channel model (benches/record.sp).

The record is cut into windows of whole cycles of both tones (1 s). In each, a
straight line (the slow offset drift) and the sines and cosines of both tones are
fitted together by least squares, which gives each tone's amplitude:

- gain: the differential output's 10 Hz amplitude over the differential input's
- 50 Hz residue referred to the input: the differential output's 50 Hz amplitude
  over that window's gain, as an rms value
- the output and right-leg extremes over the whole record, against their ranges

The record also runs the model with the common-mode gain of the worst mismatch
sample of the CMRR bench. Its kcm is taken as the model bench takes the nominal
one: the sample's common-mode-to-differential gain acm and its differential gain
G, both at 50 Hz, give kcm = acm / (2 G), so the model's CMRR is 1 / (2 kcm).

Every function raises RecordError when it cannot give an answer.
"""

import numpy as np

from . import figures as figures_of
from .raw import RawError, read

SIGNAL_HZ = 10.0
MAINS_HZ = 50.0
WINDOW_S = 1.0
STEP_S = 100e-6
OUTPUT_RANGE = (1.08, 1.92)     # V, the outputs' port range
RLD_MARGIN = 0.3                # V, the right-leg output's distance from each rail
GAIN_CHANGE_PCT = 1.0           # the offset linearity limit, across the drift
RESIDUE_UVRMS = 8.0             # the noise limit: mains residue stays below the noise floor


class RecordError(Exception):
    pass


def uniform(time, values, step=STEP_S):
    """values resampled on an even grid from the first time point."""
    try:
        time, values = figures_of.time_series(time, values)
    except ValueError as error:
        raise RecordError(f"record: {error}") from None
    grid = np.arange(time[0], time[-1] + step / 2, step)
    return grid, np.interp(grid, time, values)


def tone(grid, values, freq, window=WINDOW_S, also=()):
    """Peak amplitude of a tone in each window, fitted together with a straight line
    and with the other tones that the signal holds (also)."""
    step = grid[1] - grid[0]
    per_window = int(round(window / step))
    cycles = freq * window
    if abs(cycles - round(cycles)) > 1e-9 or per_window < 4 * cycles:
        raise RecordError(f"a {window:g} s window holds no whole number of {freq:g} Hz "
                          "cycles, or too few points")
    count = len(grid) // per_window
    if count < 1:
        raise RecordError(f"the record is shorter than one {window:g} s window")
    amplitudes = []
    for index in range(count):
        part = slice(index * per_window, (index + 1) * per_window)
        t, v = grid[part], values[part]
        # the line and the tones are fitted together: a line fitted alone would take
        # up part of each tone, which is not orthogonal to t over whole cycles
        columns = [np.ones(len(t)), t - t[0]]
        for each in (freq, *also):
            columns += [np.sin(2 * np.pi * each * t), np.cos(2 * np.pi * each * t)]
        basis = np.stack(columns, axis=1)
        coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
        amplitudes.append(np.hypot(coefficients[2], coefficients[3]))
    centres = grid[0] + (np.arange(count) + 0.5) * per_window * step
    return centres, np.array(amplitudes)


def figures(time, outp, outn, inp, inn, rld, vdd, zero_offset_s):
    """Every figure of one record; the gain change is taken from the window centred
    nearest zero_offset_s, when the drifting offset passes zero."""
    grid, out = uniform(time, np.asarray(outp) - np.asarray(outn))
    _, vin = uniform(time, np.asarray(inp) - np.asarray(inn))
    centres, out_signal = tone(grid, out, SIGNAL_HZ, also=(MAINS_HZ,))
    _, in_signal = tone(grid, vin, SIGNAL_HZ, also=(MAINS_HZ,))
    if np.any(in_signal <= 0):
        raise RecordError("no 10 Hz signal at the input")
    gain = out_signal / in_signal
    _, out_mains = tone(grid, out, MAINS_HZ, also=(SIGNAL_HZ,))
    residue = out_mains / gain / np.sqrt(2)
    if not centres[0] <= zero_offset_s <= centres[-1]:
        raise RecordError(f"the offset passes zero at {zero_offset_s:g} s, outside the windows")
    reference = gain[int(np.argmin(np.abs(centres - zero_offset_s)))]
    change = (gain - reference) / reference * 100
    outputs = np.concatenate([np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)])
    rld = np.asarray(rld, dtype=float)
    return {
        "centres": centres,
        "gain": gain,
        "residue_uvrms": residue * 1e6,
        "gain_min": float(gain.min()),
        "gain_max": float(gain.max()),
        "gain_change_pct": float(change[np.argmax(np.abs(change))]),
        "residue_max_uvrms": float(residue.max() * 1e6),
        "out_min": float(outputs.min()),
        "out_max": float(outputs.max()),
        "rld_min": float(rld.min()),
        "rld_max": float(rld.max()),
        "vdd": float(vdd),
    }


def checks(found):
    """(name, met, words) for each check of a record."""
    return [
        ("gain across the drift", abs(found["gain_change_pct"]) <= GAIN_CHANGE_PCT,
         f"{found['gain_change_pct']:+.4f} % from the gain at zero offset (at most "
         f"±{GAIN_CHANGE_PCT:g} %)"),
        ("50 Hz residue, input-referred", found["residue_max_uvrms"] <= RESIDUE_UVRMS,
         f"{found['residue_max_uvrms']:.3g} uVrms at most (below {RESIDUE_UVRMS:g} uVrms)"),
        ("output range", OUTPUT_RANGE[0] <= found["out_min"] and found["out_max"] <= OUTPUT_RANGE[1],
         f"{found['out_min']:.3f} to {found['out_max']:.3f} V (port range "
         f"{OUTPUT_RANGE[0]:g} to {OUTPUT_RANGE[1]:g} V; rails 0 and {found['vdd']:g} V)"),
        ("right-leg output range",
         RLD_MARGIN <= found["rld_min"] and found["rld_max"] <= found["vdd"] - RLD_MARGIN,
         f"{found['rld_min']:.3f} to {found['rld_max']:.3f} V (within {RLD_MARGIN:g} V of "
         "neither rail)"),
    ]


def _response(path):
    plots = [plot for plot in read(path) if "frequency" in plot and "vout" in plot]
    if len(plots) != 1:
        raise RecordError(f"{path}: {len(plots)} plots hold frequency and vout, one was expected")
    plot = plots[0]
    if not plot.is_complex:
        raise RecordError(f"{path}: plot '{plot.name}' is real, an AC sweep was expected")
    return plot.frequency(), plot["vout"]


def sample_kcm(folder):
    """(cmrr_db, kcm) of one mismatch sample from its cmrr_dm.raw and cmrr_cm.raw."""
    try:
        gain = figures_of.gain_at(*_response(folder / "cmrr_dm.raw"), MAINS_HZ)
        acm = figures_of.gain_at(*_response(folder / "cmrr_cm.raw"), MAINS_HZ)
    except ValueError as error:
        raise RecordError(f"{folder}: {error}") from None
    return float(20 * np.log10(gain / acm)), float(acm / (2 * gain))


def worst_sample(parent, corner, count):
    """(sample number, cmrr_db, kcm) of the sample of least CMRR among the count
    folders parent/CORNER_sample_N that the CMRR bench wrote."""
    found = []
    for folder in parent.glob(f"{corner}_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if not number.isdigit():
            raise RecordError(f"{folder}: not a numbered sample")
        found.append((int(number), *sample_kcm(folder)))
    if len(found) != count:
        raise RecordError(f"{parent}: {len(found)} samples at {corner}, {count} expected")
    found.sort()
    return min(found, key=lambda sample: sample[1])


def read_record(path):
    """The vectors of a record's raw file."""
    names = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(rld)", "v(body)")
    plots = [plot for plot in read(path) if all(name in plot for name in names)]
    if len(plots) != 1:
        raise RecordError(f"{path}: {len(plots)} plots hold the record's vectors, one was expected")
    plot = plots[0]
    if plot.is_complex:
        raise RecordError(f"{path}: plot '{plot.name}' is complex, a transient was expected")
    return {name: np.real(plot[name]) for name in names}


__all__ = ["RecordError", "RawError", "uniform", "tone", "figures", "checks", "sample_kcm",
           "worst_sample", "read_record"]
