"""Figures of merit from AC and noise sweeps.

Frequencies are in Hz and responses are complex transfer functions.  Every
function raises ValueError when it cannot give an answer.
"""

from typing import NamedTuple

import numpy as np


HALF_POWER_DB = 10.0 * np.log10(0.5)


class Margin(NamedTuple):
    pm_deg: float
    fc_hz: float


def f3db_hz(freq, h):
    freq, h = _sweep(freq, h)
    level = _db(h)
    target = level[0] + HALF_POWER_DB

    below = np.nonzero(level <= target)[0]
    if len(below) == 0:
        raise ValueError(f"response stays within 3 dB of its low-frequency "
                         f"level up to {freq[-1]:.4g} Hz")
    return _log_crossing(freq, level, below[0], target)


def f3db_worst(responses):
    return min(f3db_hz(freq, h) for freq, h in _cases(responses, 2))


def gain_at(freq, h, at_hz):
    freq, h = _sweep(freq, h)
    return 10.0 ** (_at(freq, _db(h), at_hz) / 20.0)


def cmrr_db(freq, h_dm, h_cm, at_hz=50.0):
    freq, h_dm = _sweep(freq, h_dm)
    _, h_cm = _sweep(freq, h_cm)
    return _at(freq, _db(h_dm), at_hz) - _at(freq, _db(h_cm), at_hz)


def cmrr_worst(cases, at_hz=50.0):
    return min(cmrr_db(freq, h_dm, h_cm, at_hz) for freq, h_dm, h_cm in _cases(cases, 3))


def noise_rms(freq, density, f_low, f_high, white=0.0):
    freq, density = _sweep(freq, density)
    if np.iscomplexobj(density):
        raise ValueError("noise density must be real")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    if not np.isfinite(white) or white < 0:
        raise ValueError(f"white density {white!r} must be finite and not negative")
    if not f_low < f_high:
        raise ValueError(f"band {f_low:.4g} to {f_high:.4g} Hz is empty or reversed")
    if f_low < freq[0] or f_high > freq[-1]:
        raise ValueError(f"band {f_low:.4g} to {f_high:.4g} Hz is outside the sweep "
                         f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")

    power = density ** 2
    total = 0.0
    for index in range(len(freq) - 1):
        start = max(freq[index], f_low)
        stop = min(freq[index + 1], f_high)
        if stop <= start:
            continue
        total += _segment(freq[index], freq[index + 1], power[index], power[index + 1],
                          start, stop)

    total += white ** 2 * (f_high - f_low)
    return float(np.sqrt(total))


def noise_worst(spectra, f_low, f_high, white=0.0):
    return max(noise_rms(freq, density, f_low, f_high, white)
               for freq, density in _cases(spectra, 2))


def phase_margin_deg(freq, loop_gain):
    freq, loop_gain = _sweep(freq, loop_gain)
    level = _db(loop_gain)

    falling = np.nonzero((level[:-1] > 0.0) & (level[1:] <= 0.0))[0]
    if len(falling) == 0:
        raise ValueError(f"|T| does not fall through 1 between {freq[0]:.4g} "
                         f"and {freq[-1]:.4g} Hz")
    index = falling[-1] + 1
    fc = _log_crossing(freq, level, index, 0.0)

    # unwrap from the lowest frequency so that interpolation never spans
    # a jump of 360 degrees
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_fc = np.interp(np.log(fc), np.log(freq[index - 1:index + 1]),
                         phase[index - 1:index + 1])
    margin = _wrap(180.0 + phase_fc)
    return Margin(float(margin), float(fc))


def phase_margin_worst(loops):
    margins = [phase_margin_deg(freq, t) for freq, t in _cases(loops, 2)]
    return min(margins, key=lambda margin: margin.pm_deg)


def _sweep(freq, values):
    freq = np.asarray(freq)
    values = np.asarray(values)
    if np.iscomplexobj(freq):
        if np.any(freq.imag != 0):
            raise ValueError("frequency has an imaginary part")
        freq = freq.real
    freq = freq.astype(float)

    if freq.ndim != 1 or values.ndim != 1:
        raise ValueError("frequency and response must be one-dimensional")
    if len(freq) != len(values):
        raise ValueError(f"{len(freq)} frequencies against {len(values)} values")
    if len(freq) < 2:
        raise ValueError("fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return freq, values


def time_series(time, values):
    """time and values as float vectors of one length, at least three points, finite,
    with time strictly increasing."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise ValueError("time and values must be matching vectors of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite data")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, values


def _cases(cases, width):
    cases = list(cases)
    if not cases:
        raise ValueError("no responses given")
    for case in cases:
        if len(case) != width:
            raise ValueError(f"each case must hold {width} arrays")
    return cases


def _db(h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise ValueError("response is exactly zero at some frequency")
    return 20.0 * np.log10(magnitude)


def _at(freq, level, at_hz):
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{at_hz:.4g} Hz is outside the sweep "
                         f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(np.log(at_hz), np.log(freq), level))


def _log_crossing(freq, level, index, target):
    low, high = level[index - 1], level[index]
    fraction = (low - target) / (low - high)
    span = np.log(freq[index]) - np.log(freq[index - 1])
    return float(np.exp(np.log(freq[index - 1]) + fraction * span))


def _segment(f1, f2, p1, p2, start, stop):
    # a segment touching zero power cannot be a power law, so it is
    # interpolated linearly instead
    if p1 == 0 or p2 == 0:
        slope = (p2 - p1) / (f2 - f1)
        at_start = p1 + slope * (start - f1)
        at_stop = p1 + slope * (stop - f1)
        return 0.5 * (at_start + at_stop) * (stop - start)

    exponent = np.log(p2 / p1) / np.log(f2 / f1) + 1.0
    s0 = np.log(start / f1)
    s1 = np.log(stop / f1)
    if abs(exponent * (s1 - s0)) < 1e-12:
        return p1 * f1 * np.exp(exponent * s0) * (s1 - s0)
    return p1 * f1 * np.exp(exponent * s0) * np.expm1(exponent * (s1 - s0)) / exponent


def _wrap(angle):
    wrapped = (angle + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped == -180.0 else wrapped
