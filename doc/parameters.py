"""Writes the model-parameter table of doc/datasheet.md from the model bench's runs that
`make model-records` keeps, between the two marker lines of that section."""

import re
import sys
from pathlib import Path

BEGIN = "<!-- model parameters, written by doc/parameters.py -->"
END = "<!-- end of model parameters -->"

QUOTED = [
    ("beta_{}", "beta0", "", "{:.4f}"),
    ("k2_{}", "k2, quadratic term of beta", "", "{:.2e}"),
    ("k3_{}", "k3, cubic term of beta", "", "{:.2e}"),
    ("mirror_pole_{}_mhz", "mirror pole", "MHz", "{:.2f}"),
    ("mirror_pole_shift_{}", "k_m, mirror pole shift per i/IB", "", "{:.3f}"),
    ("y_resistance_{}_ohm", "R_Y", "Ohm", "{:.2f}"),
    ("y_inductance_{}_uh", "L_Y", "uH", "{:.1f}"),
    ("y_cg_resistance_{}_ohm", "1/gm1", "Ohm", "{:.0f}"),
    ("y_capacitance_{}_pf", "C_Y", "pF", "{:.3f}"),
    ("y_gm_exponent_{}", "exponent of gm1 on the M1 current", "", "{:.3f}"),
    ("x_resistance_{}_mohm", "r_X", "MOhm", "{:.2f}"),
    ("x_capacitance_{}_pf", "C_X", "pF", "{:.3f}"),
    ("network_resistance_{}_kohm", "gain resistance", "kOhm", "{:.2f}"),
    ("network_capacitance_{}_pf", "network capacitance", "pF", "{:.3f}"),
    ("buffer_gain_{}", "alpha", "", "{:.5f}"),
    ("z_resistance_{}_ohm", "R_Z", "Ohm", "{:.0f}"),
    ("z_inductance_{}_uh", "L_Z", "uH", "{:.1f}"),
    ("z_loss_{}_ohm", "R_Z loss above the loop's crossover", "Ohm", "{:.0f}"),
    ("noise_white_{}_parthz", "white input noise", "pA/rtHz", "{:.2f}"),
    ("noise_corner_{}_khz", "flicker corner", "kHz", "{:.1f}"),
    ("quiescent_{}_ua", "quiescent current", "uA", "{:.1f}"),
]


def figures(path):
    text = path.read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def main():
    records, corners, datasheet = Path(sys.argv[1]), sys.argv[2:-1], Path(sys.argv[-1])
    runs = {corner: figures(records / corner / "command.log") for corner in corners}
    lines = [BEGIN, "", "| Parameter | Range | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|"*len(corners)]
    for key, label, unit, form in QUOTED:
        for name, title in (("h", "H"), ("m", "M"), ("l", "L")):
            values = [form.format(runs[corner][key.format(name)]) for corner in corners]
            lines.append(f"| {label} | {title} | {unit} | " + " | ".join(values) + " |")
    lines += ["", END]
    text = datasheet.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"error: {datasheet} has no model-parameter markers")
    datasheet.write_text(pattern.sub(lambda match: "\n".join(lines), text))


if __name__ == "__main__":
    main()
