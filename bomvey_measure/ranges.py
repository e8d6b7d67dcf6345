import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "benches" / "ranges.spice"
FIELDS = ("range_h", "range_m", "resistance", "capacitance", "bias", "full_scale")
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RangeTableError(Exception):
    """The range table is missing, garbled or incomplete."""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf])?", text.lower())
    if not match:
        raise RangeTableError(f"not a number: {text}")
    return float(match.group(1))*SUFFIXES.get(match.group(2), 1.0)


def read(path=TABLE):
    """Each range's row of the table, by range name."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise RangeTableError(f"cannot read {path}: {err}") from err
    rows = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for key, number in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            name, _, field = key.partition("_")
            if name == "pick":
                continue
            if field not in FIELDS:
                raise RangeTableError(f"unknown field {key}")
            rows.setdefault(name, {})[field] = value(number)
    if not rows:
        raise RangeTableError(f"no ranges in {path}")
    for name, row in rows.items():
        missing = [field for field in FIELDS if field not in row]
        if missing:
            raise RangeTableError(f"range {name} lacks {' '.join(missing)}")
    return rows
