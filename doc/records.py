"""Writes doc/model_records.rst from the files that `make model-records` leaves."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bomvey_measure import ranges  # noqa: E402

FULL_SCALE = {name: row["full_scale"] for name, row in ranges.read().items()}
RANGES = ("h", "m", "l")


def figures(path):
    text = path.read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def summary(path, name):
    match = re.search(rf"\b{name}=(-?[\d.eE+-]+)", path.read_text())
    if match is None:
        sys.exit(f"error: no {name} in {path}")
    return float(match.group(1))


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. table:: {title}", "", "   " + rule,
             "   " + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)),
             "   " + rule]
    lines += ["   " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths))
              for row in rows]
    return lines + ["   " + rule, ""]


def main():
    records = Path(sys.argv[1])
    corners = sys.argv[2:]
    out = ["Model records",
           "=============",
           "",
           "This page is written by ``doc/records.py`` from the files that ``make model-records``",
           "leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A",
           "model to the extracted core and network, and ``model/sweep.py`` runs",
           "the fitted model at 80% of full scale from 10 kHz to 1 MHz and at 100 kHz from 10% to",
           "120% of full scale, in ranges H, M and L. The transistor figures are from the extracted",
           "core: the thd_h, thd_m and thd_l benches at 100 kHz and the model bench's own",
           "transistor run at 1 MHz.",
           "The model leaves out the follower's distortion and the swing limits at x and z, which",
           "matter most at 100 kHz and at the slow, hot corner, so the tables give both views there.",
           "The own rows compare the two at 1 MHz, where the mirror and the Y port dominate.",
           ""]
    for corner in corners:
        model = figures(records / corner / "command.log")
        points = list(csv.DictReader(open(records / f"sweep_{corner}.csv")))
        out += [corner, "-" * len(corner), ""]
        rows = []
        frequencies = sorted({float(p["frequency_hz"]) for p in points if p["sweep"] == "frequency"})
        for f0 in frequencies:
            row = [f"{f0/1e3:g}"]
            for name in RANGES:
                thd = next(float(p["thd_dbc"]) for p in points if p["sweep"] == "frequency"
                           and p["range"] == name and float(p["frequency_hz"]) == f0)
                row.append(f"{thd:.1f}")
                if f0 == 100e3:
                    row.append(f"{summary(records / f'thd_{name}_{corner}.txt', 'thd_dbc'):.1f}")
                elif f0 == 1e6:
                    row.append(f"{model[f'thd_1mhz_{name}_transistors_dbc']:.1f}")
                else:
                    row.append("")
            rows.append(row)
        header = ["kHz"] + [f"{name.upper()} {view}" for name in RANGES
                            for view in ("model", "transistors")]
        out += table(f"THD in dBc at 80% of full scale, {corner}", header, rows)
        rows = []
        amplitudes = [p for p in points if p["sweep"] == "amplitude"]
        for fraction in sorted({round(float(p["amplitude_a"])/FULL_SCALE[p["range"]], 6)
                                for p in amplitudes}):
            row = [f"{100*fraction:.0f}"]
            for name in RANGES:
                full = FULL_SCALE[name]
                thd = next(float(p["thd_dbc"]) for p in amplitudes if p["range"] == name
                           and abs(float(p["amplitude_a"]) - fraction*full) < 1e-3*full)
                row.append(f"{thd:.1f}")
            rows.append(row)
        out += table(f"Model THD in dBc at 100 kHz against amplitude, {corner}",
                     ["% of full scale"] + [f"range {name.upper()}" for name in RANGES], rows)
        out += [f"The model's dynamic range at {corner} is {model['dynamic_range_db']:.1f} dB, "
                f"with {model['dynamic_range_input_ua']:.2g} uA peak as the largest input within "
                f"-40 dBc and {model['noise_10k_1m_na']:.2f} nA rms of input noise from 10 kHz to "
                "1 MHz.", ""]
    print("\n".join(out).rstrip())


if __name__ == "__main__":
    main()
