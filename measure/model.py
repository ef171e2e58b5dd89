"""Parameters of the current-feedback amplifier model, from transistor simulations.

The model (model/cfoa.va) is the closed-loop current-feedback expression of
Tammam, Hayatleh, Barker and Terzopoulos, "Theoretical Study of the Circuit
Architecture of the Basic CFOA and Testing Techniques", Sections 4 and 5:

    H(s) = G / (1 + (Rf + ro) (1/Rz + s Cz) (1 + (ri + Rs + s Li) G / Rf))

with G the ideal non-inverting gain 1 + Rf/Rg and Rs a resistance added in series
with the inverting input. The extraction reads, with units of Ohm, F, H and s:

- Rz and Cz from the open-loop transimpedance: the admittance y = iin / vout is
  1/Rz + j w Cz, so Rz is 1 / Re(y) at the lowest frequency and Cz the least-squares
  slope of Im(y) against w over 10 Hz to 1 kHz. iin is the current that leaves
  the inverting input.
- ro from a load step: the output falls by ro times the current drawn from it.
- ri and Li from the closed-loop responses with two resistances Rs1 and Rs2
  added in series with the inverting input (Section 4, the added resistance of
  equation 43): for each, the ri and Li that give the measured magnitude from
  1 Hz to 20 kHz, the roll-off toward the bandwidth, by least squares in dB; then
  each on the straight line through the two, at no added resistance. The plain
  -3 dB reading of equation 39 is not used: the rail loops put a second-order
  term into the response that it cannot hold (design note "Model extraction").
- kcm from the common-mode response at 50 Hz: the pair's common-mode-to-
  differential gain is 2 G kcm.

Every function raises ExtractionError when it cannot give an answer.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import figures
from .raw import RawError, read


CZ_BAND_HZ = (10.0, 1e3)      # where Im(y)/w is flat, below the rail loops' poles
FIT_BAND_HZ = (1.0, 20e3)      # the band of the agreement
AGREEMENT_BAND_HZ = (1.0, 20e3)
CM_AT_HZ = 50.0
CLOAD = 10e-12                 # F, each output's load in the benches
RI_SCALE = 1e4                 # Ohm, so that both fitted unknowns are near one
FIT_ITERATIONS = 200
FIT_RMS_DB = 0.5               # a worse fit means the expression does not hold


class ExtractionError(Exception):
    pass


def _checked(freq, values):
    try:
        return figures._sweep(freq, values)
    except ValueError as error:
        raise ExtractionError(str(error)) from None


def _band(freq, band):
    keep = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if keep.sum() < 3:
        raise ExtractionError(f"fewer than three points from {band[0]:.4g} to {band[1]:.4g} Hz")
    return keep


def transimpedance(freq, iin, vout):
    """Rz and Cz of one amplifier from its open-loop inverting-input current and output."""
    freq, iin = _checked(freq, iin)
    _, vout = _checked(freq, vout)
    if np.any(vout == 0):
        raise ExtractionError("the output is exactly zero at some frequency")
    y = iin / vout
    conductance = float(np.real(y[0]))
    if conductance <= 0:
        raise ExtractionError(f"open-loop conductance {conductance:.4g} S is not positive: "
                              "the inverting-input current or the output has the wrong sign")
    keep = _band(freq, CZ_BAND_HZ)
    omega = 2 * np.pi * freq[keep]
    cz = float(np.sum(omega * np.imag(y[keep])) / np.sum(omega ** 2))
    if cz <= 0:
        raise ExtractionError(f"transcapacitance {cz:.4g} F is not positive")
    return 1.0 / conductance, cz


def output_resistance(time, vout, step_at, amps, settle=1e-6):
    """ro from the output before a load step of `amps` drawn from it at step_at
    (with an edge of `settle`) and at the end of the run."""
    try:
        time, vout = figures.time_series(time, vout)
    except ValueError as error:
        raise ExtractionError(f"step response: {error}") from None
    if amps <= 0:
        raise ExtractionError("the load step must draw a positive current")
    before_at = step_at - settle
    if not (time[0] < before_at and time[-1] > step_at + 2 * settle):
        raise ExtractionError("the run does not span the load step")
    before = float(np.interp(before_at, time, vout))
    after = float(vout[-1])
    ro = (before - after) / amps
    if ro <= 0:
        raise ExtractionError(f"the output rose by {after - before:.4g} V under a load step "
                              "that draws current from it")
    return ro


def closed_loop(freq, gain, rf, rz, cz, ri, li, ro, rs=0.0, cload=CLOAD):
    """The model's non-inverting closed-loop response, vout/vp, of one amplifier with
    Rf from its output to vn, Rf/(G - 1) from vn to ground and cload on its output:
    the nodal equations of model/cfoa.va in that network,

        vn:   (vp - vn)/zi + (vout - vn)/Rf - vn (G - 1)/Rf = 0,  zi = ri + rs + s Li
        z:    (vz - vp)/Rz + s Cz vz = (vp - vn)/zi
        out:  (vout - vz)/ro + s cload vout + (vout - vn)/Rf = 0

    which equation 31 of Section 4 approximates as
    G / (1 + (Rf + ro) (1/Rz + s Cz) (1 + (ri + rs + s Li) G/Rf))."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    zi = ri + rs + s * li
    gf, gg, go = 1 / rf, (gain - 1) / rf, 1 / ro
    # unknowns vn, vz, vout for vp = 1
    matrix = np.zeros((len(s), 3, 3), dtype=complex)
    matrix[:, 0] = np.stack([-1 / zi - gf - gg, 0 * s, gf + 0 * s], axis=1)
    matrix[:, 1] = np.stack([1 / zi, 1 / rz + s * cz, 0 * s], axis=1)
    matrix[:, 2] = np.stack([gf + 0 * s, go + 0 * s, -(go + s * cload + gf)], axis=1)
    rhs = np.stack([-1 / zi, 1 / zi + 1 / rz, 0 * s], axis=1)
    return np.linalg.solve(matrix, rhs[..., None])[:, 2, 0]


def fit_closed_loop(freq, h, gain, rf, rz, cz, ro, rs, band=FIT_BAND_HZ):
    """ri and Li of the closed-loop expression that best give the measured magnitude
    (least squares in dB over the band), with rs added at the inverting input."""
    freq, h = _checked(freq, h)
    keep = _band(freq, band)
    freq, target = freq[keep], 20 * np.log10(np.abs(h[keep]))
    # the expression gives vout/vp of one amplifier; the bench's response is the
    # differential output per differential input, the same figure

    # both magnitudes are taken relative to their lowest frequency: the fit is of the
    # roll-off, and the small loss of gain at DC through Rz is no business of ri and Li
    target = target - target[0]

    def residual(x):
        model = 20 * np.log10(np.abs(closed_loop(freq, gain, rf, rz, cz, x[0] * RI_SCALE,
                                                 x[1], ro, rs)))
        return model - model[0] - target

    # start from the mid-band reading of the complex response: G/H - 1 divided by
    # (Rf + ro)(1/Rz + s Cz) is 1 + (ri + rs) G/Rf + s Li G/Rf
    s = 2j * np.pi * freq
    q = ((gain / h[keep] - 1) / ((rf + ro) * (1 / rz + s * cz)) - 1) * rf / gain
    x = np.array([max(np.median(q.real) - rs, 1.0) / RI_SCALE,
                  float(np.median(q.imag / np.abs(s)))])
    damping = 1e-3
    cost = float(np.sum(residual(x) ** 2))
    for _ in range(FIT_ITERATIONS):
        r = residual(x)
        jacobian = np.empty((len(r), 2))
        for column, step in enumerate((1e-4, 1e-4 * max(abs(x[1]), 1e-3))):
            moved = x.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        trial = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
        trial_cost = float(np.sum(residual(trial) ** 2))
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-12 * max(cost, 1e-30) or cost - trial_cost < 1e-14
            x, cost, damping = trial, trial_cost, damping / 3
            if converged:
                break
        else:
            damping *= 4
            if damping > 1e8:
                break
    if not np.all(np.isfinite(x)):
        raise ExtractionError("the closed-loop fit diverged")
    rms = float(np.sqrt(cost / len(freq)))
    if rms > FIT_RMS_DB:
        raise ExtractionError(f"the closed-loop expression fits the response with rs = "
                              f"{rs:.4g} Ohm only to {rms:.3g} dB rms")
    return float(x[0] * RI_SCALE), float(x[1])


def to_no_added(added, values):
    """The straight line through two (added resistance, value) points, at none added."""
    (r1, v1), (r2, v2) = sorted(zip(added, values))
    if not r2 > r1:
        raise ExtractionError("the two added resistances must differ")
    return v1 - (v2 - v1) * r1 / (r2 - r1)


def max_error_db(freq_ref, h_ref, freq_model, h_model, band=AGREEMENT_BAND_HZ):
    """Largest difference of two magnitudes in dB over a band, on one frequency grid."""
    freq_ref, h_ref = _checked(freq_ref, h_ref)
    freq_model, h_model = _checked(freq_model, h_model)
    if len(freq_ref) != len(freq_model) or not np.allclose(freq_ref, freq_model, rtol=1e-9):
        raise ExtractionError("the model and the transistors were swept on different grids")
    if freq_ref[0] > band[0] * (1 + 1e-9) or freq_ref[-1] < band[1] * (1 - 1e-9):
        raise ExtractionError(f"the sweep does not reach from {band[0]:.4g} to {band[1]:.4g} Hz")
    keep = _band(freq_ref, band)
    try:
        difference = figures._db(h_model[keep]) - figures._db(h_ref[keep])
    except ValueError as error:
        raise ExtractionError(str(error)) from None
    return float(np.max(np.abs(difference)))


def mean_of(values):
    """The mean over the amplifiers of a parameter given by amplifier."""
    return float(np.mean(list(values.values())))


def worst_rz(values):
    """The least transimpedance of the amplifiers, by name."""
    if not values:
        raise ExtractionError("no transimpedance given")
    name = min(values, key=values.get)
    return name, values[name]


@dataclass
class Parameters:
    rz: dict        # per amplifier, Ohm
    cz: dict        # per amplifier, F
    ro: dict        # per amplifier, Ohm
    ri: float
    li: float
    kcm: float
    rf: float
    gain: float

    def model_params(self):
        """One amplifier's parameters, the mean of the two, for the model."""
        return {
            "rz": mean_of(self.rz),
            "cz": mean_of(self.cz),
            "ri": self.ri,
            "li": self.li,
            "ro": mean_of(self.ro),
            "kcm": self.kcm,
        }

    def figures(self):
        params = self.model_params()
        _, rz_min = worst_rz(self.rz)
        acm = 2 * self.gain * abs(self.kcm)
        return {
            "rz_min_mohm": rz_min / 1e6,
            "rz_mohm": params["rz"] / 1e6,
            "cz_pf": params["cz"] * 1e12,
            "ri_kohm": params["ri"] / 1e3,
            "li_h": params["li"],
            "ro_kohm": params["ro"] / 1e3,
            "acm_db": 20 * np.log10(acm) if acm > 0 else -400.0,
            "rf_kohm": self.rf / 1e3,
            "gain": self.gain,
        }

    def param_lines(self):
        lines = ["* model parameters extracted by benches/model.py (generated)"]
        lines += [f".param {name}={value:.6g}" for name, value in self.model_params().items()]
        return "\n".join(lines) + "\n"


def _plot(path, vectors):
    plots = [plot for plot in read(path) if all(name in plot for name in vectors)]
    if len(plots) != 1:
        raise ExtractionError(f"{path}: {len(plots)} plots hold {', '.join(vectors)}, "
                              "one was expected")
    return plots[0]


def _ac(path, vectors):
    plot = _plot(path, ("frequency",) + tuple(vectors))
    if not plot.is_complex:
        raise ExtractionError(f"{path}: plot '{plot.name}' is real, an AC sweep was expected")
    return (plot.frequency(),) + tuple(plot[name] for name in vectors)


def extract(folder, added_ohms, step_amps, step_at, units_in_rf):
    """Every parameter from the raw files of the model bench in folder."""
    folder = Path(folder)
    rz, cz, ro = {}, {}, {}
    for amplifier in ("a", "b"):
        freq, iin, vout = _ac(folder / f"ol_{amplifier}.raw", ("iin", "vout"))
        rz[amplifier], cz[amplifier] = transimpedance(freq, iin, vout)
    step = _plot(folder / "step.raw", ("time", "v(oa)", "v(ob)"))
    time = np.real(step["time"])
    for amplifier in ("a", "b"):
        ro[amplifier] = output_resistance(time, np.real(step[f"v(o{amplifier})"]), step_at, step_amps)

    unit = _plot(folder / "unit.raw", ("runit",))
    rf = units_in_rf * float(np.real(unit["runit"][0]))

    freq0, h0 = _ac(folder / "cl_0.raw", ("vout",))
    gain = float(abs(_checked(freq0, h0)[1][0]))
    fitted = []
    for index, ohms in enumerate(added_ohms, 1):
        freq, h = _ac(folder / f"cl_{index}.raw", ("vout",))
        fitted.append(fit_closed_loop(freq, h, gain, rf, mean_of(rz), mean_of(cz),
                                      mean_of(ro), ohms))
    ri = to_no_added(added_ohms, [value[0] for value in fitted])
    li = to_no_added(added_ohms, [value[1] for value in fitted])
    if ri <= 0:
        raise ExtractionError(f"inverting-input resistance {ri:.4g} Ohm is not positive")

    freq_cm, h_cm = _ac(folder / "cm.raw", ("vout",))
    try:
        acm = figures.gain_at(freq_cm, h_cm, CM_AT_HZ)
    except ValueError as error:
        raise ExtractionError(f"common-mode gain: {error}") from None
    kcm = acm / (2 * gain)
    return Parameters(rz=rz, cz=cz, ro=ro, ri=ri, li=li, kcm=kcm, rf=rf, gain=gain)


def agreement(reference_raw, model_raw):
    """model.max_error_db from the transistors' and the model's responses."""
    freq_ref, h_ref = _ac(reference_raw, ("vout",))
    freq_model, h_model = _ac(model_raw, ("vout",))
    return max_error_db(freq_ref, h_ref, freq_model, h_model)


__all__ = ["ExtractionError", "RawError", "Parameters", "transimpedance", "output_resistance",
           "closed_loop", "fit_closed_loop", "to_no_added", "max_error_db", "worst_rz",
           "extract", "agreement"]
