"""Tests of the record's measurements (measure/record.py): tones of known amplitude on
a drifting baseline, unequal windows in either order, and missing or garbled input."""

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from measure import record  # noqa: E402
from measure.raw import RawError  # noqa: E402
from measure.record import RecordError  # noqa: E402

VDD = 3.3


def synthetic(gain_of_t, mains_out, seconds=6.0, step=50e-6):
    """A record whose differential output is gain_of_t(t) times a 1 mV 10 Hz input,
    plus mains_out of 50 Hz and a slow triangular drift of 0.3 V."""
    t = np.arange(0, seconds + step / 2, step)
    drift = 0.3 * (1 - np.abs(t / seconds * 2 - 1))
    vin = 1e-3 * np.sin(2 * np.pi * 10 * t)
    out = gain_of_t(t) * vin + mains_out * np.sin(2 * np.pi * 50 * t + 0.4) + drift
    inp, inn = 1.5 + vin / 2, 1.5 - vin / 2
    outp, outn = 1.5 + out / 2, 1.5 - out / 2
    rld = np.full(len(t), 1.5)
    return t, outp, outn, inp, inn, rld


def test_known_gain_and_residue():
    found = record.figures(*synthetic(lambda t: 4.0 + 0 * t, 20e-6), VDD, 2.5)
    assert found["gain_min"] == pytest.approx(4.0, rel=1e-3)
    assert found["gain_max"] == pytest.approx(4.0, rel=1e-3)
    # 20 uV of 50 Hz at the output over a gain of 4 is 5 uV peak, 3.54 uVrms at the input
    assert found["residue_max_uvrms"] == pytest.approx(5 / np.sqrt(2), rel=1e-2)
    assert found["gain_change_pct"] == pytest.approx(0, abs=1e-3)


def test_gain_change_picks_the_worst_window_either_way():
    rising = record.figures(*synthetic(lambda t: 2.0 * (1 + 0.004 * t), 0.0), VDD, 0.5)
    falling = record.figures(*synthetic(lambda t: 2.0 * (1 - 0.004 * t), 0.0), VDD, 0.5)
    # from the window at 0.5 s to the one at 5.5 s: 2 % either way
    assert rising["gain_change_pct"] == pytest.approx(2.0, rel=0.02)
    assert falling["gain_change_pct"] == pytest.approx(-2.0, rel=0.02)
    assert rising["gain_max"] == pytest.approx(falling["gain_max"] * (1.022 / 1.002), rel=0.01)
    assert [met for _, met, _ in record.checks(rising)][0] is False


def test_checks_report_the_output_range():
    t, outp, outn, inp, inn, rld = synthetic(lambda t: 2.0 + 0 * t, 0.0)
    outp = outp + 0.5  # up to 2.15 V, past the 1.92 V port range
    found = record.figures(t, outp, outn, inp, inn, rld, VDD, 2.5)
    results = {name: met for name, met, _ in record.checks(found)}
    assert results["output range"] is False
    assert results["right-leg output range"] is True


def test_a_tone_off_the_window_grid_fails():
    grid = np.arange(0, 2, 1e-4)
    with pytest.raises(RecordError):
        record.tone(grid, np.sin(2 * np.pi * 10.5 * grid), 10.5)


def test_no_input_signal_fails():
    t, outp, outn, inp, inn, rld = synthetic(lambda t: 2.0 + 0 * t, 0.0)
    with pytest.raises(RecordError):
        record.figures(t, outp, outn, inp * 0 + 1.5, inn * 0 + 1.5, rld, VDD, 2.5)


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(RawError):
        record.read_record(tmp_path / "record.raw")
    (tmp_path / "record.raw").write_text("Title: cut\nDate: now\nPlotname: Transient\n")
    with pytest.raises(RawError):
        record.read_record(tmp_path / "record.raw")
