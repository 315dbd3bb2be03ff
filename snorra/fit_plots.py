"""Plots of the model's admittance and feedthrough fits against the .ac runs of the model bench."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import fits  # noqa: E402
from .measure import MeasureError  # noqa: E402
from .model import read_response  # noqa: E402

SIZE_INCHES = (6.4, 4.2)
DPI = 100


def bode(path, frequency, data, fitted, title, label, scale, footer):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    magnitude.loglog(frequency, np.abs(data) * scale, "o", markersize=3, label=".ac run")
    magnitude.loglog(frequency, np.abs(fitted) * scale, "-", label="one zero, one pole")
    magnitude.set_ylabel(label)
    magnitude.set_title(title, fontsize=10)
    magnitude.legend(fontsize=8)
    magnitude.grid(True, which="both", alpha=0.3)
    phase.semilogx(frequency, np.degrees(np.angle(data)), "o", markersize=3)
    phase.semilogx(frequency, np.degrees(np.angle(fitted)), "-")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.01, footer, fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m snorra.fit_plots MODEL_RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    folder, output = Path(arguments[0]), Path(arguments[1])
    footer = (f"model bench at tt ({folder}): out_mirrors and trim_dac extracted (C only),\n"
              "bias_core, startup, trim_cmp schematic. Made by snorra/fit_plots.py.")
    try:
        frequency, data = read_response(folder / "admittance1.txt")
        fit = fits.fit_admittance(frequency, data)
        fitted = fits.admittance(frequency, fit["g"], fit["zero_hz"], fit["pole_hz"])
        title = (f"Output 1 admittance: g {fit['g'] * 1e9:.3f} nS, z {fit['zero_hz'] / 1e3:.2f} kHz, "
                 f"worst error {fit['error_pct']:.0f} %")
        bode(output / "plot_admittance.png", frequency, data, fitted, title, "|Y| (nS)", 1e9, footer)

        frequency, data = read_response(folder / "feedthrough.txt")
        fit = fits.fit_feedthrough(frequency, data)
        fitted = fits.feedthrough(frequency, fit["f"], fit["zero_hz"], fit["pole_hz"])
        title = (f"Supply feedthrough to output 1: f {fit['f'] * 1e9:.2f} nA/V, z_f {fit['zero_hz']:.0f} Hz, "
                 f"p_f {fit['pole_hz'] / 1e3:.1f} kHz")
        bode(output / "plot_feedthrough.png", frequency, data, fitted, title, "|F| (nA/V)", 1e9, footer)
    except MeasureError as error:
        print(f"fit plots not made: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
