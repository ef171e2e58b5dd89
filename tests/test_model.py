"""Tests of the model's parameter extraction (measure/model.py).

A network of known parameters, simulated by ngspice through the model bench's
fixtures (tests/cases/model_network.cir), must give its values back; a worst is
picked from unequal values in either order; and a missing, garbled or wrongly
signed input fails.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

from measure import model  # noqa: E402
from measure.model import ExtractionError  # noqa: E402
from measure.raw import RawError  # noqa: E402

ADDED = (25e3, 50e3)
STEP_AMPS = 100e-9
STEP_AT = 50e-6
KNOWN = {"rz": 200e6, "cz": 20e-12, "ri": 40e3, "li": 0.3, "ro": 30e3, "kcm": 1e-4}
RAWS = ["unit.raw", "ol_a.raw", "ol_b.raw", "cl_0.raw", "cl_1.raw", "cl_2.raw", "cm.raw",
        "step.raw"]


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    folder = tmp_path_factory.mktemp("network")
    shutil.copy(CASES / "model_network.cir", folder)
    result = subprocess.run(["ngspice", "-b", "model_network.cir"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for raw in RAWS:
        assert (folder / raw).exists(), raw
    return folder


def copy_of(network, tmp_path):
    for raw in RAWS:
        shutil.copy(network / raw, tmp_path / raw)
    return tmp_path


def extract(folder):
    return model.extract(folder, ADDED, STEP_AMPS, STEP_AT, 6)


def test_known_network_comes_back(network):
    found = extract(network)
    params = found.model_params()
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=0.02), name
    assert found.rf == pytest.approx(150e3, rel=1e-6)
    assert found.gain == pytest.approx(4.0, rel=0.01)


def test_known_network_figures_carry_their_units(network):
    figures = extract(network).figures()
    assert figures["rz_min_mohm"] == pytest.approx(200, rel=0.02)
    assert figures["cz_pf"] == pytest.approx(20, rel=0.02)
    assert figures["ri_kohm"] == pytest.approx(40, rel=0.02)
    assert figures["ro_kohm"] == pytest.approx(30, rel=0.02)
    # the pair's common-mode-to-differential gain is 2 G kcm = 8e-4
    assert figures["acm_db"] == pytest.approx(20 * np.log10(8e-4), abs=0.2)


def test_closed_loop_expression_against_the_network(network):
    plot = model._ac(network / "cl_2.raw", ("vout",))
    freq, h = plot
    expected = model.closed_loop(freq, 4.0, 150e3, KNOWN["rz"], KNOWN["cz"], KNOWN["ri"],
                                 KNOWN["li"], KNOWN["ro"], rs=50e3)
    band = freq <= 1e5
    error = np.abs(20 * np.log10(np.abs(expected[band]) / np.abs(h[band])))
    assert error.max() < 0.02


def test_closed_loop_low_frequency_gain_and_bandwidth():
    freq = np.array([1.0, 1e9])
    h = model.closed_loop(freq, 4.0, 150e3, 1e12, 20e-12, 1e-3, 0.0, 1e-3, cload=0.0)
    assert abs(h[0]) == pytest.approx(4.0, rel=1e-4)
    # with ri, Li, ro and the load near zero the loop is one pole at 1/(2 pi Rf Cz)
    pole = 1 / (2 * np.pi * 150e3 * 20e-12)
    h = model.closed_loop(np.array([pole]), 4.0, 150e3, 1e12, 20e-12, 1e-3, 0.0, 1e-3,
                          cload=0.0)
    assert abs(h[0]) == pytest.approx(4.0 / np.sqrt(2), rel=1e-3)


def test_fit_gives_back_ri_and_li_of_a_synthetic_response():
    freq = np.logspace(0, 6, 121)
    for rs in ADDED:
        h = model.closed_loop(freq, 4.0, 150e3, 1e9, 21e-12, 35e3, 0.33, 33e3, rs=rs)
        ri, li = model.fit_closed_loop(freq, h, 4.0, 150e3, 1e9, 21e-12, 33e3, rs)
        assert ri == pytest.approx(35e3, rel=1e-3)
        assert li == pytest.approx(0.33, rel=1e-3)


def test_to_no_added_either_order():
    assert model.to_no_added((25e3, 50e3), (30e3, 20e3)) == pytest.approx(40e3)
    assert model.to_no_added((50e3, 25e3), (20e3, 30e3)) == pytest.approx(40e3)
    with pytest.raises(ExtractionError):
        model.to_no_added((25e3, 25e3), (1.0, 2.0))


def test_worst_rz_either_order():
    assert model.worst_rz({"a": 1e8, "b": 3e8}) == ("a", 1e8)
    assert model.worst_rz({"a": 3e8, "b": 1e8}) == ("b", 1e8)
    with pytest.raises(ExtractionError):
        model.worst_rz({})


def test_figures_print_the_least_rz_either_order():
    common = dict(cz={"a": 2e-11, "b": 2e-11}, ro={"a": 3e4, "b": 3e4}, ri=4e4, li=0.3,
                  kcm=1e-5, rf=15e4, gain=4.0)
    first = model.Parameters(rz={"a": 1e8, "b": 5e8}, **common).figures()
    second = model.Parameters(rz={"a": 5e8, "b": 1e8}, **common).figures()
    assert first["rz_min_mohm"] == second["rz_min_mohm"] == pytest.approx(100)
    assert first["rz_mohm"] == pytest.approx(300)


def test_max_error_picks_the_worst_point_either_order():
    freq = np.logspace(0, 5, 101)
    reference = np.full(len(freq), 4.0 + 0j)
    bumped = reference.copy()
    inside = np.argmin(abs(freq - 1e3))
    outside = np.argmin(abs(freq - 5e4))
    bumped[inside] *= 10 ** (0.3 / 20)
    bumped[outside] *= 10 ** (3.0 / 20)          # beyond 20 kHz, not judged
    assert model.max_error_db(freq, reference, freq, bumped) == pytest.approx(0.3, abs=1e-9)
    assert model.max_error_db(freq, bumped, freq, reference) == pytest.approx(0.3, abs=1e-9)
    low = bumped.copy()
    low[inside] = 4.0 * 10 ** (-0.7 / 20)
    assert model.max_error_db(freq, reference, freq, low) == pytest.approx(0.7, abs=1e-9)


def test_max_error_needs_one_grid_over_the_band():
    freq = np.logspace(0, 5, 101)
    h = np.full(len(freq), 4.0 + 0j)
    with pytest.raises(ExtractionError):
        model.max_error_db(freq, h, freq * 1.01, h)
    short = freq[freq < 1e4]
    with pytest.raises(ExtractionError):
        model.max_error_db(short, h[:len(short)], short, h[:len(short)])


def test_output_resistance_known_step_and_wrong_sign():
    time = np.linspace(0, 100e-6, 1001)
    vout = 1.5 - 30e3 * 100e-9 * (time > 51e-6)
    assert model.output_resistance(time, vout, STEP_AT, STEP_AMPS) == pytest.approx(30e3)
    with pytest.raises(ExtractionError):
        model.output_resistance(time, 3.0 - vout, STEP_AT, STEP_AMPS)


def test_transimpedance_known_values_and_wrong_sign():
    freq = np.logspace(0, 5, 51)
    y = 1 / 2e8 + 2j * np.pi * freq * 20e-12
    vout = np.full(len(freq), 1.0 + 0j)
    rz, cz = model.transimpedance(freq, y * vout, vout)
    assert rz == pytest.approx(2e8, rel=1e-6)
    assert cz == pytest.approx(20e-12, rel=1e-6)
    with pytest.raises(ExtractionError):
        model.transimpedance(freq, -y * vout, vout)


def test_missing_raw_fails(network, tmp_path):
    folder = copy_of(network, tmp_path)
    (folder / "ol_b.raw").unlink()
    with pytest.raises(RawError):
        extract(folder)


def test_garbled_raw_fails(network, tmp_path):
    folder = copy_of(network, tmp_path)
    content = (folder / "cl_1.raw").read_bytes()
    (folder / "cl_1.raw").write_bytes(content[: len(content) // 2])
    with pytest.raises(RawError):
        extract(folder)


def test_real_plot_where_an_ac_sweep_is_due_fails(network, tmp_path):
    folder = copy_of(network, tmp_path)
    shutil.copy(folder / "unit.raw", folder / "cm.raw")
    with pytest.raises(ExtractionError):
        extract(folder)


def test_output_resistance_needs_a_run_that_spans_the_step():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(ExtractionError):
        model.output_resistance(time, 1.5 - 0 * time, STEP_AT, STEP_AMPS)
