"""Datasheet curves from the run folders of one signoff run of signoff/hopewell.toml."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import endpoint  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SIZE = (5.0, 3.2)


def table(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns:
        raise SystemExit(f"{path}: expected {columns} columns")
    return data


def save(figure, axes, path, note):
    axes.grid(True, which="both", alpha=0.3)
    figure.text(0.99, 0.01, note, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def lna_gain(spec, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, style in zip(("tt", "ss_cold", "ff_hot"), ("-", "--", ":")):
        data = table(spec / "lna_ac" / corner / "lna_ac_response.txt", 4)
        axes.semilogx(data[:, 0], data[:, 1], "C0" + style, label=f"ECG {corner}")
        axes.semilogx(data[:, 2], data[:, 3], "C1" + style, label=f"EMG {corner}")
    axes.set_xlim(1e-4, 1e5)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=6, ncol=2)
    save(figure, axes, out / "lna_gain.png", note)


def lna_noise(spec, out, note):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(spec / "lna_noise" / corner / "lna_noise_density.txt", 2)
        axes.loglog(data[:, 0], data[:, 1] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/sqrt(Hz))")
    axes.legend(fontsize=6)
    save(figure, axes, out / "lna_noise.png", note + ", simulated part only")


def adc_deviation(spec, out, note, vref=1.2):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = table(spec / "adc_dc" / corner / "adc_dc.txt", 3)
        for clk, style in ((16e3, "--"), (128e3, "-")):
            rows = data[data[:, 0] == clk]
            order = np.argsort(rows[:, 1])
            result = endpoint.linearity(rows[order, 1], rows[order, 2], vref)
            axes.plot(rows[order, 1], result["deviation_lsb"], style, marker=".",
                      label=f"{corner} {clk / 1e3:g} kHz")
    axes.set_xlabel("driver input (V)")
    axes.set_ylabel("endpoint deviation (LSB)")
    axes.legend(fontsize=5, ncol=2)
    save(figure, axes, out / "adc_deviation.png", note)


def model_spectrum(spec, out, note, skip=2, points=4096, sample_hz=8000.0):
    rows = table(spec / "model" / "tt" / "sndr.codes", 2)
    codes = rows[skip:skip + points, 1]
    if len(codes) != points:
        raise SystemExit(f"{len(codes)} model codes, {points} needed")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    level = 10 * np.log10(power / power.max() + 1e-30)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(np.arange(len(level)) * sample_hz / points, level, lw=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power against the tone (dB)")
    save(figure, axes, out / "model_spectrum.png", note)


def main(spec, out, run):
    spec, out = Path(spec), Path(out)
    lna_gain(spec, out, f"extracted LNA, {run}")
    lna_noise(spec, out, f"extracted LNA, ECG, {run}")
    adc_deviation(spec, out, f"extracted cdac and comparator, {run}")
    model_spectrum(spec, out, f"model at tt, -1 dBFS 99.6 Hz, {run}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER OUTPUT_FOLDER RUN_NAME")
    main(*sys.argv[1:])
