r"""Read ngspice binary raw files.

Layout written by ngspice 45 (`write`), one plot after another when
`set appendwrite` is used:

    Title: <text>
    Date: <text>
    Command: <text>            (also Option:, Dimensions: lines; ignored)
    Plotname: <text>
    Flags: real | complex      (optionally followed by "unpadded")
    No. Variables: <n>
    No. Points: <m>            (padded with spaces by "ngspice -b -r")
    Variables:
    \t<i>\t<name>\t<type>[\t<extras such as grid=3>]   (n lines, i = 0..n-1)
    Binary:

Names are written in lower case: time, frequency, v(z), i(vprobe).

Binary body: point after point, each point holds every variable in the
order listed, as little-endian float64; a complex plot stores two float64
(real, imaginary) per variable, the scale included.  The next plot's
"Title:" follows the last byte directly.

Every deck writes binary files, so an ASCII body (Values:) is refused.
"""

from dataclasses import dataclass

import numpy as np


class RawFileError(Exception):
    """A raw file is missing, garbled, incomplete, or lacks a vector."""


@dataclass
class Plot:
    """One plot of a raw file.  `data` has one row per point and one column
    per variable, complex for a complex plot; column 0 is the scale."""

    title: str
    date: str
    plotname: str
    flags: str
    names: list
    types: list
    data: np.ndarray

    @property
    def is_complex(self):
        return np.iscomplexobj(self.data)

    @property
    def scale(self):
        return self.data[:, 0]

    def vector(self, name):
        """The vector called `name` (case-insensitive); raises RawFileError
        if the plot has none."""
        key = name.lower()
        if key not in self.names:
            raise RawFileError(
                f"no vector {name!r} in plot {self.plotname!r}; "
                f"it holds {', '.join(self.names)}")
        return self.data[:, self.names.index(key)]


def read_raw(path):
    """Every plot of the raw file at `path`, in file order."""
    try:
        with open(path, "rb") as f:
            blob = f.read()
    except OSError as err:
        raise RawFileError(f"cannot read raw file {path}: {err}") from err
    plots = []
    pos = _skip_blank(blob, 0)
    while pos < len(blob):
        plot, pos = _read_plot(blob, pos, path, len(plots))
        plots.append(plot)
        pos = _skip_blank(blob, pos)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _skip_blank(blob, pos):
    while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
        pos += 1
    return pos


def _next_line(blob, pos, where):
    end = blob.find(b"\n", pos)
    if end < 0:
        raise RawFileError(f"{where}: header ends before Binary:")
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(header, key, where):
    if key not in header:
        raise RawFileError(f"{where}: header has no {key!r} line")
    text = header[key].strip()
    if not text.isdigit():
        raise RawFileError(f"{where}: {key!r} is not a count: {text!r}")
    return int(text)


def _read_plot(blob, pos, path, index):
    where = f"{path}, plot {index}"
    header = {}
    names, types = [], []
    while True:
        line, pos = _next_line(blob, pos, where)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{where}: garbled header line {line!r}")
        if key == "variables":
            nvars = _count(header, "no. variables", where)
            for i in range(nvars):
                if i or not value.strip():
                    value, pos = _next_line(blob, pos, where)
                fields = value.split()
                if len(fields) < 3 or fields[0] != str(i):
                    raise RawFileError(
                        f"{where}: garbled variable line {value!r}")
                names.append(fields[1].lower())
                types.append(fields[2].lower())
        elif key == "binary":
            break
        elif key == "values":
            raise RawFileError(f"{where}: ASCII body; only binary raw files are read")
        else:
            header[key] = value.strip()
    if not names:
        raise RawFileError(f"{where}: header has no Variables: section")
    nvars = _count(header, "no. variables", where)
    npoints = _count(header, "no. points", where)
    if nvars < 1:
        raise RawFileError(f"{where}: no variables")
    flags = header.get("flags", "").lower().split()
    if not flags or flags[0] not in ("real", "complex") or any(
            f not in ("padded", "unpadded") for f in flags[1:]):
        raise RawFileError(f"{where}: unknown Flags {header.get('flags')!r}")
    is_complex = flags[0] == "complex"
    data, pos = _binary_body(blob, pos, nvars, npoints, is_complex, where)
    bad = ~np.isfinite(data)
    if bad.any():
        point, var = np.argwhere(bad)[0]
        raise RawFileError(
            f"{where}: non-finite value in {names[var]} at point {point}")
    plot = Plot(title=header.get("title", ""), date=header.get("date", ""),
                plotname=header.get("plotname", ""), flags=" ".join(flags),
                names=names, types=types, data=data)
    return plot, pos


def _binary_body(blob, pos, nvars, npoints, is_complex, where):
    per_value = 2 if is_complex else 1
    count = npoints * nvars * per_value
    if len(blob) - pos < 8 * count:
        raise RawFileError(
            f"{where}: truncated body, {len(blob) - pos} bytes for "
            f"{npoints} points of {nvars} variables ({8 * count} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=pos)
    values = values.reshape(npoints, nvars, per_value)
    if is_complex:
        data = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        data = values[:, :, 0].copy()
    return data, pos + 8 * count
