"""Tests of the record's measurements (measure/record.py): tones of known amplitude on
a drifting baseline, mismatch samples of known CMRR, unequal windows and samples in
either order, and missing or garbled input."""

import importlib.util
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


def record_script():
    spec = importlib.util.spec_from_file_location("record_script", REPO / "scripts" / "record.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def write_response(path, gain, freq=(10.0, 50.0, 100.0), flags="complex"):
    """An ascii raw file of an AC sweep whose vout is gain at every frequency."""
    lines = ["Title: test response", "Date: none", "Plotname: AC Analysis", f"Flags: {flags}",
             "No. Variables: 2", f"No. Points: {len(freq)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tv(vout)\tvoltage", "Values:"]
    for index, each in enumerate(freq):
        if flags == "complex":
            lines += [f" {index}\t{each:.12e},0", f"\t{gain:.12e},0"]
        else:
            lines += [f" {index}\t{each:.12e}", f"\t{gain:.12e}"]
    path.write_text("\n".join(lines) + "\n")


def write_sample(parent, name, gain_dm, gain_cm):
    folder = parent / name
    folder.mkdir(parents=True)
    write_response(folder / "cmrr_dm.raw", gain_dm)
    write_response(folder / "cmrr_cm.raw", gain_cm)
    return folder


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


def test_sample_kcm_of_a_known_response(tmp_path):
    # acm 4e-4 against a gain of 4 is 80 dB, and kcm = acm / (2 G) = 5e-5
    folder = write_sample(tmp_path, "typ_sample_1", 4.0, 4e-4)
    cmrr_db, kcm = record.sample_kcm(folder)
    assert cmrr_db == pytest.approx(80.0, abs=1e-6)
    assert kcm == pytest.approx(5e-5, rel=1e-6)


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_sample_is_the_least_cmrr_either_order(tmp_path, worse):
    for number in (1, 2):
        write_sample(tmp_path, f"typ_sample_{number}", 4.0, 8e-4 if number == worse else 2e-4)
    write_sample(tmp_path, "slow_sample_3", 4.0, 4e-2)
    number, cmrr_db, kcm = record.worst_sample(tmp_path, "typ", 2)
    assert number == worse
    assert cmrr_db == pytest.approx(20 * np.log10(4.0 / 8e-4), abs=1e-6)
    assert kcm == pytest.approx(1e-4, rel=1e-6)


def test_worst_sample_needs_every_sample(tmp_path):
    write_sample(tmp_path, "typ_sample_1", 4.0, 4e-4)
    with pytest.raises(RecordError):
        record.worst_sample(tmp_path, "typ", 2)
    with pytest.raises(RecordError):
        record.worst_sample(tmp_path, "fast", 1)


def test_sample_with_a_missing_or_real_response_fails(tmp_path):
    folder = write_sample(tmp_path, "typ_sample_1", 4.0, 4e-4)
    write_response(folder / "cmrr_cm.raw", 4e-4, flags="real")
    with pytest.raises(RecordError):
        record.sample_kcm(folder)
    (folder / "cmrr_cm.raw").unlink()
    with pytest.raises(RawError):
        record.sample_kcm(folder)
    write_response(folder / "cmrr_cm.raw", 4e-4, freq=(100.0, 200.0))
    with pytest.raises(RecordError):
        record.sample_kcm(folder)


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(RawError):
        record.read_record(tmp_path / "record.raw")
    (tmp_path / "record.raw").write_text("Title: cut\nDate: now\nPlotname: Transient\n")
    with pytest.raises(RawError):
        record.read_record(tmp_path / "record.raw")


def test_summary_lists_both_kcm_cases_and_every_failure():
    script = record_script()
    found = record.figures(*synthetic(lambda t: 4.0 + 0 * t, 20e-6), VDD, 2.5)
    failing = record.figures(*synthetic(lambda t: 4.0 + 0 * t, 200e-6), VDD, 2.5)
    results = [("nominal", "nominal kcm", 2, 0.3, found, None),
               ("nominal", "nominal kcm", 4, 0.15, failing, None),
               ("worst", "worst-sample kcm", 2, 0.3, None, "no kcm: signoff sim exited 1"),
               ("worst", "worst-sample kcm", 4, 0.15, None, "no kcm: signoff sim exited 1")]
    text, failed = script.summary(results, "typ", "make record", {"nominal": 5e-6},
                                  "signoff sim exited 1")
    # 200 uV of 50 Hz at the output is 35 uVrms at the input, over the 8 uVrms limit
    assert failed == ["nominal kcm, gain 4: 50 Hz residue, input-referred",
                      "worst-sample kcm, gain 2: no kcm: signoff sim exited 1",
                      "worst-sample kcm, gain 4: no kcm: signoff sim exited 1"]
    assert "## Worst-sample kcm, gain 4" in text
    assert "signoff sim signoff/turmic.toml cmrr --corner typ --samples 8" in text
    assert "| nominal kcm | 5e-06 | 100.0 dB |" in text


def test_nominal_kcm_from_the_model_parameters(tmp_path):
    script = record_script()
    (tmp_path / "params.inc").write_text(".param rz=7.6e+10\n.param kcm=5.84222e-06\n")
    assert script.nominal_kcm(tmp_path) == pytest.approx(5.84222e-06)
    (tmp_path / "params.inc").write_text(".param rz=7.6e+10\n")
    with pytest.raises(RecordError):
        script.nominal_kcm(tmp_path)
