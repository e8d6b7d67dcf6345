import re
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    nf: int = 1
    m: int = 1

    @property
    def kind(self):
        """The model without the kit prefix, e.g. pfet_01v8_lvt."""
        return self.model.removeprefix("sky130_fd_pr__")

    def finger(self):
        """Keyword arguments of a Strip for one finger of this transistor."""
        return {"kind": self.kind, "w": self.w / self.nf, "l": self.l}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(path, subckt=None):
    """Kit devices instantiated in a subcircuit (the first one unless named),
    by instance name, with w and l in um."""
    result = {}
    inside = False
    for line in read_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = subckt is None or words[1] == subckt
            if inside and subckt is None:
                subckt = words[1]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside or head[0] != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if not model.startswith("sky130_fd_pr__"):
            continue
        result[words[0]] = Device(
            name=words[0],
            model=model,
            nets=positional[:-1],
            w=number(params.get("w", "0")),
            l=number(params.get("l", "0")),
            nf=int(number(params.get("nf", "1"))),
            m=int(number(params.get("m", "1"))),
        )
    return result


def ports(path, subckt):
    """Port names of a subcircuit, in order."""
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == subckt:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {subckt} in {path}")
