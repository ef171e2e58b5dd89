import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO))

import measure  # noqa: E402
from postrun import run_post  # noqa: E402
from measure import RawError  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15

DECKS = {
    "rc_bandwidth.cir": ["bw_g2.raw", "bw_g2_ascii.raw", "bw_g4.raw"],
    "rc_cmrr.cir": ["cmrr_dm.raw", "cmrr_cm.raw"],
    "rc_noise.cir": ["noise.raw"],
    "rc_loops.cir": ["stab_cfoa_a.raw", "stab_cfoa_b.raw", "stab_rail_p.raw",
                     "stab_ota.raw", "rld.raw"],
}

# loop values as placed in rc_loops.cir: dc gain and (R, C) of each pole
LOOPS = {
    "cfoa_a": (100.0, [(1e3, 15.915e-6), (1e3, 79.577e-9)]),
    "cfoa_b": (100.0, [(1e3, 15.915e-6), (1e3, 318.31e-9)]),
    "rail_p": (30.0, [(1e3, 1.5915e-6), (1e3, 15.915e-9)]),
    "ota": (1000.0, [(1e3, 15.915e-6), (1e3, 1.5915e-6), (1e3, 159.15e-9)]),
}


# helpers

def corner(resistance, capacitance):
    return 1.0 / (2.0 * math.pi * resistance * capacitance)


def low_pass(freq, gain, corner_hz):
    return gain / (1.0 + 1j * freq / corner_hz)


def loop_closed_form(gain, poles):
    corners = [corner(r, c) for r, c in poles]

    def magnitude(f):
        return gain / math.prod(math.hypot(1.0, f / fp) for fp in corners)

    low, high = 1e-3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1.0:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    phase = -sum(math.degrees(math.atan(fc / fp)) for fp in corners)
    margin = (180.0 + phase + 180.0) % 360.0 - 180.0
    return margin, fc


def post_figures(name, folder):
    result, figures = run_post(name, folder)
    assert result.returncode == 0, result.stderr
    return figures


def copy_raw(source, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        shutil.copy(source / name, folder / name)
    return folder


def cut(path, keep):
    content = path.read_bytes()
    path.write_bytes(content[:keep])


def replace_once(path, old, new):
    content = path.read_bytes()
    assert old in content, f"{old!r} not in {path.name}"
    path.write_bytes(content.replace(old, new, 1))


@pytest.fixture(scope="session")
def sims(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the measures cannot be checked"
    folder = tmp_path_factory.mktemp("sims")

    # one ngspice at a time
    runs = [([ngspice, "-b", str(CASES / deck)], files) for deck, files in DECKS.items()]
    runs.append(([ngspice, "-b", "-r", "batch.raw", str(CASES / "rc_batch.cir")], ["batch.raw"]))
    for command, files in runs:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        for name in files:
            assert (folder / name).is_file(), f"{command[-1]} wrote no {name}"
    return folder


# raw reader

def test_binary_and_ascii_agree(sims):
    binary = measure.read(sims / "bw_g2.raw")
    ascii = measure.read(sims / "bw_g2_ascii.raw")
    assert len(binary) == len(ascii) == 1
    assert binary[0].names == ascii[0].names == ("frequency", "vout")
    assert binary[0].is_complex and ascii[0].is_complex
    for name in binary[0].names:
        np.testing.assert_allclose(binary[0][name], ascii[0][name], rtol=1e-14)


def test_batch_file_holds_every_plot(sims):
    plots = measure.read(sims / "batch.raw")
    names = [plot.name for plot in plots]
    assert "Operating Point" in names
    assert "AC Analysis" in names
    assert "Noise Spectral Density Curves" in names

    op = plots[names.index("Operating Point")]
    assert not op.is_complex
    assert op.points == 1
    assert op["v(out)"][0] == pytest.approx(1.0)

    ac = plots[names.index("AC Analysis")]
    assert ac.title == "* rc low-pass, several analyses for a batch raw file"
    assert ac.points == 51
    assert measure.f3db_hz(ac.frequency(), ac["V(OUT)"]) == pytest.approx(
        corner(1e3, 1e-6), rel=2e-3)


def test_voltage_vector_found_by_bare_name(sims):
    plot = measure.read(sims / "stab_rail_p.raw")[0]
    assert plot.names == ("frequency", "v(t)")
    assert plot["t"] is plot["v(t)"]
    assert plot["T"] is plot["v(t)"]
    assert "x" not in plot
    with pytest.raises(KeyError):
        plot["x"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        measure.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("name", ["bw_g2.raw", "batch.raw", "stab_ota.raw", "noise.raw"])
@pytest.mark.parametrize("fraction", [0.3, 0.7, 0.999])
def test_truncated_file_raises(sims, tmp_path, name, fraction):
    path = copy_raw(sims, tmp_path, [name]) / name
    size = path.stat().st_size
    cut(path, int(size * fraction))
    with pytest.raises(RawError):
        measure.read(path)


def test_binary_short_by_one_value_raises(sims, tmp_path):
    path = copy_raw(sims, tmp_path, ["bw_g2.raw"]) / "bw_g2.raw"
    cut(path, path.stat().st_size - 8)
    with pytest.raises(RawError, match="binary block"):
        measure.read(path)


def test_fewer_points_than_header_raises(sims, tmp_path):
    path = copy_raw(sims, tmp_path, ["bw_g2_ascii.raw"]) / "bw_g2_ascii.raw"
    replace_once(path, b"No. Points: 101", b"No. Points: 102")
    with pytest.raises(RawError):
        measure.read(path)


GARBLES = [
    (b"No. Points:", b"No. Pnts:"),
    (b"No. Points: 101", b"No. Points: 1o1"),
    (b"No. Variables: 2", b"No. Variables: 3"),
    (b"Flags: complex", b"Flags: cmplx"),
    (b"Flags: complex", b"Flags: real"),
    (b"Title:", b"Ttle:"),
    (b"Date:", b"Dte:"),
    (b"Plotname: AC Analysis\n", b""),
    (b"\t1\tvout\tnotype\n", b"\tvout\n"),
    (b"\t0\tfrequency", b"\t5\tfrequency"),
    (b"Variables:\n", b"Variables\n"),
]


@pytest.mark.parametrize("name", ["bw_g2.raw", "bw_g2_ascii.raw"])
@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_header_raises(sims, tmp_path, name, old, new):
    path = copy_raw(sims, tmp_path, [name]) / name
    replace_once(path, old, new)
    with pytest.raises(RawError):
        measure.read(path)


def test_missing_data_marker_raises(sims, tmp_path):
    path = copy_raw(sims, tmp_path, ["bw_g2.raw"]) / "bw_g2.raw"
    replace_once(path, b"Binary:\n", b"")
    with pytest.raises(RawError):
        measure.read(path)


def test_empty_plot_raises(sims, tmp_path):
    path = copy_raw(sims, tmp_path, ["bw_g2_ascii.raw"]) / "bw_g2_ascii.raw"
    text = path.read_bytes()
    head = text[:text.index(b"Values:\n") + len(b"Values:\n")]
    path.write_bytes(head.replace(b"No. Points: 101", b"No. Points: 0"))
    with pytest.raises(RawError, match="empty plot"):
        measure.read(path)


@pytest.mark.parametrize("word", [b"nan", b"inf", b"-inf"])
def test_non_finite_ascii_value_raises(sims, tmp_path, word):
    path = copy_raw(sims, tmp_path, ["bw_g2_ascii.raw"]) / "bw_g2_ascii.raw"
    text = path.read_bytes()
    values = text.index(b"Values:\n")
    line = text.index(b"\n\t", values) + 2
    comma = text.index(b",", line)
    path.write_bytes(text[:line] + word + text[comma:])
    with pytest.raises(RawError, match="non-finite"):
        measure.read(path)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_binary_value_raises(sims, tmp_path, value):
    path = copy_raw(sims, tmp_path, ["bw_g2.raw"]) / "bw_g2.raw"
    content = bytearray(path.read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    position = start + 8 * 40
    content[position:position + 8] = np.array([value], dtype="<f8").tobytes()
    path.write_bytes(bytes(content))
    with pytest.raises(RawError, match="non-finite"):
        measure.read(path)


# bandwidth

def test_bandwidth_of_rc_decks(sims):
    plot = measure.read(sims / "bw_g2.raw")[0]
    assert abs(plot["vout"][0]) == pytest.approx(2.0, rel=1e-3)
    assert measure.f3db_hz(plot.frequency(), plot["vout"]) == pytest.approx(
        corner(1e3, 1e-6), rel=2e-3)

    figures = post_figures("bandwidth", sims)
    assert set(figures) == {"f3db_g2_khz", "f3db_g4_khz", "bw_ratio"}
    assert figures["f3db_g2_khz"] == pytest.approx(corner(1e3, 1e-6) / 1e3, rel=2e-3)
    assert figures["f3db_g4_khz"] == pytest.approx(corner(2e3, 1e-6) / 1e3, rel=2e-3)
    assert figures["bw_ratio"] == pytest.approx(0.5, rel=2e-3)


def test_bandwidth_worst_in_either_order(sims):
    freq = np.logspace(0, 6, 241)
    wide = (freq, low_pass(freq, 4.0, 3e3))
    narrow = (freq, low_pass(freq, 2.0, 1e3))
    assert measure.f3db_worst([wide, narrow]) == measure.f3db_worst([narrow, wide])
    assert measure.f3db_worst([wide, narrow]) == pytest.approx(1e3, rel=1e-3)
    assert measure.f3db_hz(*wide) == pytest.approx(3e3, rel=1e-3)

    g2 = measure.read(sims / "bw_g2.raw")[0]
    g4 = measure.read(sims / "bw_g4.raw")[0]
    first = (g2.frequency(), g2["vout"])
    second = (g4.frequency(), g4["vout"])
    assert measure.f3db_worst([first, second]) == measure.f3db_worst([second, first])
    assert measure.f3db_worst([first, second]) == pytest.approx(corner(2e3, 1e-6), rel=2e-3)


def test_bandwidth_is_taken_from_the_lowest_frequency():
    # second-order low-pass with Q = 2, which peaks about 6 dB above its dc gain
    freq = np.logspace(0, 5, 501)
    natural, quality = 1e3, 2.0
    ratio = freq / natural
    response = 1.0 / (1.0 - ratio ** 2 + 1j * ratio / quality)

    low, high = natural, 1e5
    for _ in range(200):
        middle = math.sqrt(low * high)
        x = middle / natural
        if abs(1.0 / (1.0 - x ** 2 + 1j * x / quality)) > math.sqrt(0.5):
            low = middle
        else:
            high = middle
    assert measure.f3db_hz(freq, response) == pytest.approx(low, rel=1e-3)


def test_bandwidth_refuses_what_it_cannot_answer():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        measure.f3db_hz(freq, low_pass(freq, 1.0, 1e5))
    with pytest.raises(ValueError):
        measure.f3db_hz(freq[:1], low_pass(freq[:1], 1.0, 10.0))
    broken = low_pass(freq, 1.0, 10.0)
    broken[5] = np.nan
    with pytest.raises(ValueError):
        measure.f3db_hz(freq, broken)


@pytest.mark.parametrize("damage", ["cut", "garble"])
def test_bandwidth_post_fails_on_bad_raw(sims, tmp_path, damage):
    folder = copy_raw(sims, tmp_path / "run", ["bw_g2.raw", "bw_g4.raw"])
    path = folder / "bw_g4.raw"
    if damage == "cut":
        cut(path, path.stat().st_size // 2)
    else:
        replace_once(path, b"No. Variables: 2", b"No. Variables: x")
    result, figures = run_post("bandwidth", folder)
    assert result.returncode != 0
    assert not figures
    assert "bw_g4.raw" in result.stderr


def test_bandwidth_post_fails_on_the_wrong_gain(sims, tmp_path):
    # as ngspice leaves it when the gain-2 operating point fails after the gain-4 run
    folder = copy_raw(sims, tmp_path / "run", ["bw_g2.raw", "bw_g4.raw"])
    shutil.copy(folder / "bw_g4.raw", folder / "bw_g2.raw")
    result, figures = run_post("bandwidth", folder)
    assert result.returncode != 0
    assert not figures
    assert "bw_g2.raw" in result.stderr


# cmrr

def cmrr_closed_form(at_hz):
    h1 = low_pass(at_hz, 1.0, corner(1e3, 1e-6))
    h2 = low_pass(at_hz, 1.0, corner(1.02e3, 1e-6))
    h_dm = 0.5 * (h1 + h2)
    h_cm = h1 - h2
    return 20.0 * math.log10(abs(h_dm) / abs(h_cm)), abs(h_dm)


def test_cmrr_of_mismatched_rc_pair(sims):
    expected_db, expected_gain = cmrr_closed_form(50.0)
    figures = post_figures("cmrr", sims)
    assert set(figures) == {"cmrr_db", "gain_dm"}
    assert figures["cmrr_db"] == pytest.approx(expected_db, abs=0.02)
    assert figures["gain_dm"] == pytest.approx(expected_gain, rel=1e-3)

    dm = measure.read(sims / "cmrr_dm.raw")[0]
    cm = measure.read(sims / "cmrr_cm.raw")[0]
    at_200 = measure.cmrr_db(dm.frequency(), dm["vout"], cm["vout"], at_hz=200.0)
    assert at_200 == pytest.approx(cmrr_closed_form(200.0)[0], abs=0.02)


def test_cmrr_worst_in_either_order():
    freq = np.logspace(0, 4, 81)
    h_dm = np.full(freq.shape, 4.0 + 0j)

    def leak(corner_hz):
        return 1e-3 * (1j * freq / corner_hz) / (1.0 + 1j * freq / corner_hz)

    early = (freq, h_dm, leak(100.0))
    late = (freq, h_dm, leak(300.0))
    assert measure.cmrr_worst([early, late]) == measure.cmrr_worst([late, early])

    ratio = 0.5
    expected = 20.0 * math.log10(4.0 / (1e-3 * ratio / math.hypot(1.0, ratio)))
    assert measure.cmrr_worst([early, late]) == pytest.approx(expected, abs=0.05)
    assert measure.cmrr_db(*late) > measure.cmrr_db(*early) + 6.0


def test_cmrr_refuses_what_it_cannot_answer():
    freq = np.logspace(2, 4, 21)
    ones = np.ones(freq.shape, dtype=complex)
    with pytest.raises(ValueError):
        measure.cmrr_db(freq, ones, 1e-3 * ones, at_hz=50.0)
    with pytest.raises(ValueError):
        measure.cmrr_db(freq, ones, 0.0 * ones, at_hz=200.0)


@pytest.mark.parametrize("damage", ["cut", "garble", "absent"])
def test_cmrr_post_fails_on_bad_raw(sims, tmp_path, damage):
    folder = copy_raw(sims, tmp_path / "run", ["cmrr_dm.raw", "cmrr_cm.raw"])
    path = folder / "cmrr_cm.raw"
    if damage == "cut":
        cut(path, path.stat().st_size - 100)
    elif damage == "garble":
        replace_once(path, b"Flags: complex", b"Flags: compl3x")
    else:
        path.unlink()
    result, figures = run_post("cmrr", folder)
    assert result.returncode != 0
    assert not figures
    assert "cmrr_cm.raw" in result.stderr


# noise

def rc_noise_closed_form(f_low, f_high, resistance=1e3, corner_hz=None):
    if corner_hz is None:
        corner_hz = corner(1e3, 1e-6)
    white = 4.0 * BOLTZMANN * KELVIN * resistance
    band = math.atan(f_high / corner_hz) - math.atan(f_low / corner_hz)
    return math.sqrt(white * corner_hz * band)


def test_noise_of_filtered_resistor(sims):
    figures = post_figures("noise", sims)
    assert set(figures) == {"vn_uvrms"}
    assert figures["vn_uvrms"] == pytest.approx(rc_noise_closed_form(0.5, 150.0) * 1e6,
                                                rel=3e-3)

    spectrum, integrated = measure.read(sims / "noise.raw")
    freq = spectrum.frequency()
    whole = measure.noise_rms(freq, spectrum["inoise_spectrum"], freq[0], freq[-1])
    assert whole == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / 1e-6), rel=3e-3)
    assert whole == pytest.approx(integrated["inoise_total"][0], rel=1e-4)


def test_noise_of_known_densities():
    freq = np.logspace(-1, 3, 41)
    white = np.full(freq.shape, 10e-9)
    assert measure.noise_rms(freq, white, 0.5, 150.0) == pytest.approx(
        10e-9 * math.sqrt(149.5), rel=1e-9)

    flicker = np.sqrt(4e-16 / freq)
    assert measure.noise_rms(freq, flicker, 0.5, 150.0) == pytest.approx(
        math.sqrt(4e-16 * math.log(300.0)), rel=1e-9)

    extra = 20e-9
    assert measure.noise_rms(freq, flicker, 0.5, 150.0, white=extra) == pytest.approx(
        math.sqrt(4e-16 * math.log(300.0) + extra ** 2 * 149.5), rel=1e-9)


def test_noise_worst_in_either_order():
    freq = np.logspace(-2, 5, 141)

    def spectrum(corner_hz):
        white = 4.0 * BOLTZMANN * KELVIN * 1e3
        return freq, np.sqrt(white / (1.0 + (freq / corner_hz) ** 2))

    quiet = spectrum(20.0)
    loud = spectrum(60.0)
    worst = measure.noise_worst([quiet, loud], 0.5, 150.0)
    assert worst == measure.noise_worst([loud, quiet], 0.5, 150.0)
    assert worst == pytest.approx(rc_noise_closed_form(0.5, 150.0, corner_hz=60.0), rel=3e-3)
    assert measure.noise_rms(*quiet, 0.5, 150.0) == pytest.approx(
        rc_noise_closed_form(0.5, 150.0, corner_hz=20.0), rel=3e-3)


def test_noise_refuses_what_it_cannot_answer():
    freq = np.logspace(0, 3, 31)
    density = np.full(freq.shape, 1e-8)
    with pytest.raises(ValueError):
        measure.noise_rms(freq, density, 150.0, 0.5)
    with pytest.raises(ValueError):
        measure.noise_rms(freq, density, 0.5, 150.0)
    with pytest.raises(ValueError):
        measure.noise_rms(freq, density, 10.0, 2e3)


@pytest.mark.parametrize("damage", ["cut", "garble", "no spectrum"])
def test_noise_post_fails_on_bad_raw(sims, tmp_path, damage):
    folder = copy_raw(sims, tmp_path / "run", ["noise.raw"])
    path = folder / "noise.raw"
    if damage == "cut":
        text = path.read_bytes()
        cut(path, text.index(b"Title:", 10) - 200)
    elif damage == "garble":
        replace_once(path, b"No. Points:", b"No Points:")
    else:
        shutil.copy(sims / "bw_g2.raw", path)
    result, figures = run_post("noise", folder)
    assert result.returncode != 0
    assert not figures
    assert "noise.raw" in result.stderr


# phase margin

def test_phase_margin_of_rc_loops(sims):
    expected = {name: loop_closed_form(*LOOPS[name]) for name in LOOPS}
    assert 30.0 < expected["cfoa_b"][0] < expected["cfoa_a"][0] < 80.0
    assert expected["ota"][0] < 0.0

    for name, (margin, fc) in expected.items():
        plot = measure.read(sims / f"stab_{name}.raw")[0]
        found = measure.phase_margin_deg(plot.frequency(), plot["t"])
        assert found.pm_deg == pytest.approx(margin, abs=0.2), name
        assert found.fc_hz == pytest.approx(fc, rel=2e-3), name

    figures = post_figures("stability", sims)
    assert set(figures) == {f"{group}_{figure}" for group in ("cfoa", "rail", "ota")
                            for figure in ("pm_deg", "fc_khz")}
    checks = {"cfoa": "cfoa_b", "rail": "rail_p", "ota": "ota"}
    for group, name in checks.items():
        margin, fc = expected[name]
        assert figures[f"{group}_pm_deg"] == pytest.approx(margin, abs=0.2), group
        assert figures[f"{group}_fc_khz"] == pytest.approx(fc / 1e3, rel=2e-3), group

    figures = post_figures("rld", sims)
    assert set(figures) == {"pm_deg", "fc_hz"}
    margin, fc = expected["cfoa_a"]
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["fc_hz"] == pytest.approx(fc, rel=2e-3)


def test_phase_margin_worst_in_either_order():
    freq = np.logspace(-1, 7, 401)

    def loop(second_pole_hz):
        return freq, 100.0 / ((1.0 + 1j * freq / 10.0) * (1.0 + 1j * freq / second_pole_hz))

    fast = loop(5e3)
    slow = loop(500.0)
    worst = measure.phase_margin_worst([fast, slow])
    assert worst == measure.phase_margin_worst([slow, fast])

    margin, fc = loop_closed_form(100.0, [(1.0, 1.0 / (2 * math.pi * 10.0)),
                                          (1.0, 1.0 / (2 * math.pi * 500.0))])
    assert worst.pm_deg == pytest.approx(margin, abs=0.1)
    assert worst.fc_hz == pytest.approx(fc, rel=1e-3)

    flipped = measure.phase_margin_deg(slow[0], -slow[1])
    assert flipped.pm_deg == pytest.approx(margin - 180.0, abs=0.1)


def test_phase_margin_takes_last_crossing():
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([10.0, 0.5, 4.0, 0.25, 0.1])
    phase = np.radians([0.0, -60.0, -100.0, -140.0, -170.0])
    found = measure.phase_margin_deg(freq, magnitude * np.exp(1j * phase))
    assert found.fc_hz == pytest.approx(math.sqrt(100.0 * 1e3))
    assert found.pm_deg == pytest.approx(60.0)


def test_phase_margin_interpolates_across_the_wrap():
    freq = np.array([1.0, 10.0, 100.0])
    magnitude = np.array([10.0, 2.0, 0.5])
    phase = np.radians([-20.0, -170.0, -190.0])
    found = measure.phase_margin_deg(freq, magnitude * np.exp(1j * phase))
    assert found.fc_hz == pytest.approx(math.sqrt(10.0 * 100.0))
    assert found.pm_deg == pytest.approx(0.0, abs=1e-9)


def test_phase_margin_refuses_what_it_cannot_answer():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freq, 100.0 / (1.0 + 1j * freq / 1e6))
    with pytest.raises(ValueError):
        measure.phase_margin_deg(freq, 0.5 / (1.0 + 1j * freq))


@pytest.mark.parametrize("damage", ["cut", "garble", "missing group", "stray file"])
def test_stability_post_fails_on_bad_raw(sims, tmp_path, damage):
    names = ["stab_cfoa_a.raw", "stab_cfoa_b.raw", "stab_rail_p.raw", "stab_ota.raw"]
    folder = copy_raw(sims, tmp_path / "run", names)
    path = folder / "stab_cfoa_b.raw"
    if damage == "cut":
        cut(path, path.stat().st_size - 1)
    elif damage == "garble":
        replace_once(path, b"Binary:", b"Bin4ry:")
    elif damage == "missing group":
        (folder / "stab_ota.raw").unlink()
    else:
        shutil.copy(path, folder / "stab_ldo.raw")
    result, figures = run_post("stability", folder)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("damage", ["cut", "wrong vector"])
def test_rld_post_fails_on_bad_raw(sims, tmp_path, damage):
    folder = copy_raw(sims, tmp_path / "run", ["rld.raw"])
    path = folder / "rld.raw"
    if damage == "cut":
        cut(path, path.stat().st_size // 3)
    else:
        shutil.copy(sims / "bw_g2.raw", path)
    result, figures = run_post("rld", folder)
    assert result.returncode != 0
    assert not figures
    assert "rld.raw" in result.stderr


# command line

def test_post_needs_signoff_dir(tmp_path):
    result, figures = run_post("bandwidth", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr

    result, figures = run_post("bandwidth", tmp_path / "absent")
    assert result.returncode != 0

    result, figures = run_post("bandwidth", tmp_path)
    assert result.returncode != 0
    assert "bw_g2.raw" in result.stderr


def test_post_rejects_unknown_name(tmp_path):
    result, figures = run_post("gain", tmp_path)
    assert result.returncode != 0
    assert not figures
