"""Writes the results table of README.md from the values.csv of a sign-off run on the extracted
core and of a signoff sim run of the same benches with --schematic, between the two marker lines,
and the table of the drawn macros from the values.csv of their own sign-off runs.

    python3 doc/results.py CONFIG EXTRACTED_CSV SCHEMATIC_CSV README.md [MACRO_CONFIG=EXTRACTED_CSV ...]
"""

import csv
import math
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results, written by doc/results.py -->"
END = "<!-- end of results -->"
MACROS_BEGIN = "<!-- macro results, written by doc/results.py -->"
MACROS_END = "<!-- end of macro results -->"
HEADER = ["row", "where", "value", "unit", "netlist"]


class ResultsError(Exception):
    """A values file or the page to write is missing or garbled."""


def rows(config):
    """The [[spec]] rows of a configuration, its included files first, in file order; paths are
    relative to the project's root, as signoff takes them."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ResultsError(f"cannot read {config}: {err}") from err
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def values(path):
    """Every printed value of a values.csv, as {row: [(corner, value), ...]}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as err:
        raise ResultsError(f"cannot read {path}: {err}") from err
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: the header is not {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise ResultsError(f"{path}, line {number}: {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise ResultsError(f"{path}, line {number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}, line {number}: {line[2]} is not finite")
        corner = line[1].replace(",", " ").split()[0]
        found.setdefault(line[0], []).append((corner, value))
    return found


def distance(spec, value):
    """How far a value lies inside its limits; the smallest is the worst."""
    inside = [math.inf]
    if "min" in spec:
        inside.append(value - spec["min"])
    if "max" in spec:
        inside.append(spec["max"] - value)
    return min(inside)


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def figure(spec, found):
    """(typical, worst) text of one row: a spread where the row has samples, else one value,
    and the worst corner with its name where the row runs at more than the typical corner."""
    if not found:
        return "", ""
    unit = spec.get("unit", "")
    corners = {}
    for corner, value in found:
        corners.setdefault(corner, []).append(value)

    def text(numbers):
        if "samples" in spec:
            return f"{number(min(numbers))} to {number(max(numbers))} {unit}".strip()
        worst = min(numbers, key=lambda v: (distance(spec, v), v))
        return f"{number(worst)} {unit}".strip()

    typical = text(corners["tt"]) if "tt" in corners else ""
    if set(corners) == {"tt"}:
        return typical, ""
    corner = min(corners, key=lambda c: (min(distance(spec, v) for v in corners[c]), c))
    return typical, f"{text(corners[corner])} ({corner})"


def limit(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])} {unit}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])} {unit}"
    else:
        text = f"at least {number(spec['min'])} {unit}"
    text = text.strip()
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def table(specs, extracted, schematic):
    lines = ["| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst |",
             "|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        if name not in extracted:
            raise ResultsError(f"the extracted run has no value of row {name}")
        cells = [spec.get("about", name).replace("|", "\\|"), limit(spec),
                 *figure(spec, schematic.get(name, [])), *figure(spec, extracted[name])]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def macro_table(runs):
    """Rows of each macro's configuration, named by its file in signoff/ without .toml, extracted only,
    from (config, specs, values) in order."""
    lines = ["| Configuration | Row | Limit | Extracted, tt | Extracted, worst |", "|---|---|---|---|---|"]
    for config, specs, extracted in runs:
        macro = Path(config).stem
        for spec in specs:
            name = spec["name"]
            if name not in extracted:
                raise ResultsError(f"the run of {config} has no value of row {name}")
            cells = [macro, spec.get("about", name).replace("|", "\\|"), limit(spec),
                     *figure(spec, extracted[name])]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write(page, text, begin=BEGIN, end=END):
    path = Path(page)
    try:
        old = path.read_text()
    except OSError as err:
        raise ResultsError(f"cannot read {page}: {err}") from err
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise ResultsError(f"{page} needs one '{begin}' line followed by one '{end}' line")
    head, rest = old.split(begin)
    _, tail = rest.split(end)
    path.write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def main(argv):
    if len(argv) < 4 or any("=" not in pair for pair in argv[4:]):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    config, extracted, schematic, page = argv[:4]
    try:
        write(page, table(rows(config), values(extracted), values(schematic)))
        if argv[4:]:
            runs = [(macro, rows(macro), values(csv_path))
                    for macro, csv_path in (pair.split("=", 1) for pair in argv[4:])]
            write(page, macro_table(runs), MACROS_BEGIN, MACROS_END)
    except ResultsError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
