"""Writes the datasheet curves into doc/ from the files that `make model-records` leaves.

Run by `make datasheet`. The transistor curves are from the model bench's own runs on the
extracted core at tt; the model curves are from the model fitted in the same run.
"""

import csv
import json
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bomvey_measure import ranges
from bomvey_measure.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RANGES = (("h", "range H"), ("m", "range M"), ("l", "range L"))
COLOURS = {"h": "tab:blue", "m": "tab:green", "l": "tab:orange"}


def axes(title, xlabel, ylabel):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def save(figure, axis, name):
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)


def plots(path, count):
    found = read_raw(path)
    if len(found) != count:
        raise SystemExit(f"{path}: expected {count} plots, found {len(found)}")
    return found


def transimpedance(run):
    figure, axis = axes("Transimpedance, tt", "frequency (Hz)", "|V(z)/I(mixer)| (dB Ohm)")
    measured = plots(run / "transistors" / "transfer.raw", len(RANGES))
    modelled = plots(run / "model" / "transfer.raw", len(RANGES))
    for (name, label), transistors, model in zip(RANGES, measured, modelled):
        for plot, style, view in ((transistors, "-", "extracted"), (model, "--", "model")):
            gain = np.abs(plot.vector("v(z)") - plot.vector("v(vmid)"))
            axis.semilogx(plot.scale.real, 20*np.log10(gain), style, color=COLOURS[name],
                          label=f"{label}, {view}")
    axis.set_ylim(40, 105)
    save(figure, axis, "transimpedance.png")


def sweep_points(records, corner):
    return list(csv.DictReader(open(records / f"sweep_{corner}.csv")))


def printed(path, name):
    match = re.search(rf"\b{name}\s*[=]\s*(-?[\d.eE+-]+)", path.read_text())
    if match is None:
        raise SystemExit(f"{path}: no {name}")
    return float(match.group(1))


def thd_frequency(records, corners):
    figure, axis = axes("THD at 80% of full scale", "frequency (Hz)", "THD (dBc)")
    for corner, style in zip(corners, ("-", "--")):
        points = sweep_points(records, corner)
        for name, label in RANGES:
            chosen = [p for p in points if p["sweep"] == "frequency" and p["range"] == name]
            axis.semilogx([float(p["frequency_hz"]) for p in chosen],
                          [float(p["thd_dbc"]) for p in chosen], style, color=COLOURS[name],
                          label=f"{label}, {corner}, model")
            transistors = [printed(records / f"thd_{name}_{corner}.txt", "thd_dbc"),
                           printed(records / corner / "command.log",
                                   f"thd_1mhz_{name}_transistors_dbc")]
            axis.semilogx([100e3, 1e6], transistors, "o" if style == "-" else "s",
                          color=COLOURS[name], fillstyle="full" if style == "-" else "none",
                          label=f"{label}, {corner}, extracted")
    axis.axhline(-40, color="grey", linewidth=0.8)
    save(figure, axis, "thd_frequency.png")


def thd_amplitude(records, corners):
    figure, axis = axes("Model THD at 100 kHz", "input, % of full scale", "THD (dBc)")
    for corner, style in zip(corners, ("-", "--")):
        points = sweep_points(records, corner)
        for name, label in RANGES:
            full = ranges.read()[name]["full_scale"]
            chosen = [p for p in points if p["sweep"] == "amplitude" and p["range"] == name]
            axis.plot([100*float(p["amplitude_a"])/full for p in chosen],
                      [float(p["thd_dbc"]) for p in chosen], style, marker=".",
                      color=COLOURS[name], label=f"{label}, {corner}")
    axis.axhline(-40, color="grey", linewidth=0.8)
    save(figure, axis, "thd_amplitude.png")


def noise(run):
    figure, axis = axes("Input-referred current noise, tt", "frequency (Hz)", "pA/rtHz")
    measured = plots(run / "transistors" / "noise.raw", 2*len(RANGES))[0::2]
    modelled = plots(run / "model" / "noise.raw", 2*len(RANGES))[0::2]
    for (name, label), transistors, model in zip(RANGES, measured, modelled):
        for plot, style, view in ((transistors, "-", "extracted"), (model, "--", "model")):
            axis.loglog(plot.scale.real, 1e12*plot.vector("inoise_spectrum").real, style,
                        color=COLOURS[name], label=f"{label}, {view}")
    axis.set_xlim(1e3, 1e7)
    save(figure, axis, "noise.png")


def y_port(run):
    figure, axis = axes("Y-port impedance, tt", "frequency (Hz)", "|Z_Y| (Ohm)")
    # six plots a range, of which the third is the y drive at zero bias shift
    measured = plots(run / "transistors" / "core_ac.raw", 6*len(RANGES))
    params = json.loads((run / "params.json").read_text())
    for (name, label), plot in zip(RANGES, measured[2::6]):
        frequency = plot.scale.real
        impedance = (plot.vector("v(port)") - plot.vector("v(vrefy)"))/plot.vector("i(vport)")
        axis.loglog(frequency, np.abs(impedance), color=COLOURS[name], label=f"{label}, extracted")

        s = 2j*math.pi*frequency
        gain = params[f"ay_{name}"]/(1 + s*params[f"ay_{name}"]/(2*math.pi*params[f"fy_{name}"]))
        model = 1/(params[f"gm_{name}"]*(1 + gain) + s*params[f"cy_{name}"])
        axis.loglog(frequency, np.abs(model), "--", color=COLOURS[name], label=f"{label}, model")
    axis.axvline(100e3, color="grey", linewidth=0.8)
    save(figure, axis, "zy.png")


def main():
    records = Path(sys.argv[1])
    corners = ["tt", "ss_hot"]
    run = records / "tt"
    transimpedance(run)
    thd_frequency(records, corners)
    thd_amplitude(records, corners)
    noise(run)
    y_port(run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
