"""Datasheet curves from the benches' raw files of one corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.raw import read  # noqa: E402

BUILD = Path("build/signoff")


def run_folder(bench, corner):
    folder = BUILD / f"turmic.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plots: no run of {bench} at {corner} in {folder}; run make sim first")
    return folder


def response(folder, name):
    plot = read(folder / name)[0]
    return np.real(plot["frequency"]), plot["vout"]


def finish(figure, axis, title, path):
    axis.set_xlabel("frequency (Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def bandwidth(corner, out):
    folder = run_folder("bandwidth", corner)
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for name, label in (("bw_g2.raw", "gain 2"), ("bw_g4.raw", "gain 4")):
        freq, h = response(folder, name)
        axis.semilogx(freq, 20 * np.log10(np.abs(h)), label=label)
    axis.set_ylabel("differential gain (dB)")
    axis.set_ylim(-20, 20)
    axis.legend()
    finish(figure, axis, f"closed-loop response, {corner}", out / "bandwidth.png")


def noise(corner, out):
    folder = run_folder("noise", corner)
    plot = read(folder / "noise.raw")[0]
    freq = np.real(plot["frequency"])
    density = np.real(plot["inoise_spectrum"])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.loglog(freq, density * 1e9)
    axis.axvspan(0.5, 150, alpha=0.1)
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    finish(figure, axis, f"input-referred noise, gain 4, {corner}", out / "noise.png")


def cmrr(corner, out):
    # the nominal curve, which only the drawing's asymmetry sets, beside the worst and the
    # median of the mismatch samples that make sim draws at the same corner
    parent = BUILD / "turmic.sim.cmrr" / "spec" / "cmrr"

    def curve_of(folder):
        freq, h_dm = response(folder, "cmrr_dm.raw")
        _, h_cm = response(folder, "cmrr_cm.raw")
        curve = 20 * np.log10(np.abs(h_dm) / np.abs(h_cm))
        return np.interp(50.0, freq, curve), freq, curve

    samples = []
    for folder in sorted(parent.glob(f"{corner}_sample_*")):
        samples.append((*curve_of(folder), folder.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"plots: no mismatch sample of cmrr at {corner} in {parent}; run make sim first")
    nominal = parent / corner
    if not nominal.is_dir():
        raise SystemExit(f"plots: no nominal run of cmrr at {corner} in {parent}; run make sim first")
    samples.sort(key=lambda sample: sample[0])
    figure, axis = plt.subplots(figsize=(5, 3.2))
    at_50, freq, curve = curve_of(nominal)
    axis.semilogx(freq, curve, label=f"nominal, {at_50:.1f} dB at 50 Hz")
    for at_50, freq, curve, number in (samples[0], samples[len(samples) // 2]):
        axis.semilogx(freq, curve, label=f"sample {number}, {at_50:.1f} dB at 50 Hz")
    axis.set_ylabel("CMRR (dB)")
    axis.legend(fontsize="small")
    finish(figure, axis, f"CMRR, nominal and {len(samples)} mismatch samples, {corner}",
           out / "cmrr.png")


def channel(corner, out):
    folder = run_folder("channel", corner)
    plot = read(folder / "channel.raw")[0]
    time = np.real(plot["time"])
    figure, axes = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    axes[0].plot(time * 1e3, np.real(plot["vd"]))
    axes[0].set_ylabel("outp - outn (V)")
    axes[1].plot(time * 1e3, np.real(plot["v(body)"]), label="body")
    axes[1].plot(time * 1e3, np.real(plot["v(rld)"]), label="rld")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (ms)")
    axes[1].legend()
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"gain 4, 1 mV at 10 Hz, 150 mV offset, {corner}")
    figure.tight_layout()
    figure.savefig(out / "channel.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for plot in (bandwidth, noise, cmrr, channel):
        plot(args.corner, out)


if __name__ == "__main__":
    main()
