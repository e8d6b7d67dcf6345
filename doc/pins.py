# writes the pin tables of the macros into doc/datasheet.md from their LEF abstracts:
# pins.py LEF ... DATASHEET
import re
import sys
from pathlib import Path


def read(path):
    text = Path(path).read_text()
    macro = re.search(r"^MACRO (\S+)", text, re.MULTILINE).group(1)
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins = []
    for match in re.finditer(r"PIN (\S+)\n(.*?)END \1\n", text, re.DOTALL):
        body = match.group(2)
        direction = re.search(r"DIRECTION (\S+) ;", body).group(1)
        use = re.search(r"USE (\S+) ;", body).group(1)
        layer = re.search(r"LAYER (\S+) ;", body).group(1)
        x1, y1, x2, y2 = map(float, re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", body).groups())
        edge = {x1 == 0: "left", x2 == width: "right", y2 == height: "top", y1 == 0: "bottom"}.get(True)
        if edge is None:
            raise ValueError(f"{path}: pin {match.group(1)} is not on an edge")
        pins.append((match.group(1), direction.lower(), use.lower(), layer, edge, (x1 + x2) / 2, (y1 + y2) / 2))
    if not pins:
        raise ValueError(f"{path}: no pins")
    return macro, width, height, pins


def table(path):
    macro, width, height, pins = read(path)
    lines = [f"`{macro}`, {width:.2f} um by {height:.2f} um ({width * height * 1e-6:.3f} mm2), from build/lef/{macro}.lef:", "",
             "| Pin | Direction | Use | Layer | Edge | Centre x, y (um) |", "|---|---|---|---|---|---|"]
    for name, direction, use, layer, edge, x, y in pins:
        lines.append(f"| {name} | {direction} | {use} | {layer} | {edge} | {x:.2f}, {y:.2f} |")
    return macro, lines


def main():
    *lefs, datasheet = sys.argv[1:]
    text = Path(datasheet).read_text()
    for lef in lefs:
        macro, lines = table(lef)
        start = f"<!-- pins of {macro}, written by doc/pins.py -->"
        end = f"<!-- end of pins of {macro} -->"
        pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.DOTALL)
        if not pattern.search(text):
            raise SystemExit(f"{datasheet} has no place for the pins of {macro}")
        text = pattern.sub(lambda _: "\n".join([start, *lines, end]), text)
    Path(datasheet).write_text(text)


if __name__ == "__main__":
    main()
