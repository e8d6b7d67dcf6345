"""Writes the datasheet plots doc/transimpedance.png and doc/thd_spectrum.png.

Run by `make plots`, which first simulates the pole and thd_h benches at tt on the extracted core.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bomvey_measure import spectrum
from bomvey_measure.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def transimpedance(path, out):
    plots = read_raw(path)
    if len(plots) != 2:
        raise SystemExit(f"{path}: expected range H and range L, found {len(plots)} plots")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for plot, label in zip(plots, ("range H, 80 kOhm", "range L, 20 kOhm")):
        frequency = plot.scale.real
        gain = np.abs(plot.vector("v(z)"))
        axis.semilogx(frequency, 20 * np.log10(gain), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|V(z)/I(y)| (dB Ohm)")
    axis.set_title("Transimpedance, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out)


def thd_spectrum(path, out):
    plot = read_raw(path)[0]
    result = spectrum.harmonic_analysis(plot.scale.real, plot.vector("vout").real, 100e3, 10)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.bar(result.orders, np.asarray(result.dbc) + 120, bottom=-120, width=0.6)
    axis.set_xticks(result.orders)
    axis.set_xlabel("harmonic order")
    axis.set_ylabel("level (dBc)")
    axis.set_ylim(-120, -30)
    axis.set_title(f"Range H, 100 kHz, 80 % FS, tt, extracted: THD {result.thd_dbc:.1f} dBc")
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main():
    transimpedance(RUNS / "bomvey.sim.pole" / "spec" / "pole" / "tt" / "pole.raw",
                   ROOT / "doc" / "transimpedance.png")
    thd_spectrum(RUNS / "bomvey.sim.thd_h" / "spec" / "thd_h" / "tt" / "thd.raw",
                 ROOT / "doc" / "thd_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
