import argparse
import math
import sys

import numpy as np

from . import loop, noise, response, spectrum
from .rawfile import RawFileError, read_raw
from .worst import worst


class FigureError(Exception):
    """A figure cannot be computed from the given files and options."""


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        lines = args.command(args)
    except (RawFileError, FigureError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.7g}")
    return 0


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m bomvey_measure",
        description="Print figures from ngspice raw files as 'name = number'.")
    commands = parser.add_subparsers(required=True, metavar="COMMAND")

    thd = commands.add_parser(
        "thd", help="THD of the last periods of a transient vector")
    thd.add_argument("rawfile")
    thd.add_argument("--vector", required=True, help="e.g. v(z)")
    thd.add_argument("--f0", type=float, required=True,
                     help="fundamental frequency in Hz")
    thd.add_argument("--periods", type=int, required=True,
                     help="whole periods at the end of the record to analyse")
    thd.add_argument("--harmonics", type=int, default=10,
                     help="harmonics counted from the 2nd (default 10)")
    thd.add_argument("--start", type=int, default=None,
                     help="index of the plot to use; needed when the file "
                          "holds several")
    thd.add_argument("--name", default="thd_dbc",
                     help="printed figure name (default thd_dbc)")
    thd.add_argument("--details", action="store_true",
                     help="also print NAME_fundamental (peak amplitude) and "
                          "NAME_h<k>_dbc for each harmonic")
    thd.set_defaults(command=_thd)

    lp = commands.add_parser(
        "loop", help="phase margin and crossover by Tian's method; the plots "
                     "of the files, in order, are run 1 and run 2 of each case",
        description="The deck breaks the loop with 'Vi x y 0' (AC 1 in run "
                    "1) and injects with 'Ii 0 x 0' (AC 1 in run 2); pass "
                    "--voltage v(x) --current i(vi).  Phase margin is 180 + "
                    "phase of T at the first fall of |T| through 1.")
    lp.add_argument("rawfiles", nargs="+", metavar="RAWFILE")
    lp.add_argument("--voltage", required=True,
                    help="voltage at the injection node, e.g. v(x)")
    lp.add_argument("--current", required=True,
                    help="current through the probe source, e.g. i(vi)")
    lp.add_argument("--at", type=float, default=None,
                    help="also print gain_db_at, |T| in dB at this frequency")
    lp.add_argument("--cases", default=None,
                    help="comma-separated case names used as suffixes when "
                         "there are several cases (default 1, 2, ...)")
    lp.add_argument("--prefix", default="",
                    help="text put before every printed name")
    lp.set_defaults(command=_loop)

    bw = commands.add_parser(
        "bandwidth", help="-3 dB bandwidth of output/input; with several "
                          "plots, the smallest")
    bw.add_argument("rawfile")
    bw.add_argument("--output", required=True, help="e.g. v(z)")
    bw.add_argument("--input", default=None,
                    help="divide by this vector, e.g. v(x)")
    bw.add_argument("--name", default="bandwidth_mhz",
                    help="printed figure name (default bandwidth_mhz)")
    bw.set_defaults(command=_bandwidth)

    nz = commands.add_parser(
        "noise", help="input-referred noise of a one-point .noise run written "
                      "with sqrnoise set, and each device group's share")
    nz.add_argument("rawfile")
    nz.add_argument("--group", action="append", default=[], metavar="NAME=TEXT",
                    help="devices whose name contains TEXT form group NAME; "
                         "the first match wins, the rest fall in 'other'")
    nz.add_argument("--require", action="append", default=[], metavar="NAME",
                    help="fail unless group NAME contributes noise")
    nz.add_argument("--scale", type=float, default=1e12,
                    help="factor on the root density (default 1e12, pA)")
    nz.add_argument("--name", default="current_parthz",
                    help="printed figure name (default current_parthz)")
    nz.set_defaults(command=_noise)
    return parser


def _thd(args):
    plots = read_raw(args.rawfile)
    if args.start is None and len(plots) > 1:
        raise FigureError(f"{args.rawfile} holds {len(plots)} plots; "
                          "choose one with --start")
    index = 0 if args.start is None else args.start
    if not 0 <= index < len(plots):
        raise FigureError(f"{args.rawfile} has no plot {index}")
    plot = plots[index]
    _require_scale(plot, "time", args.rawfile)
    result = spectrum.harmonic_analysis(
        plot.scale.real, plot.vector(args.vector).real, args.f0,
        args.periods, args.harmonics)
    lines = [(args.name, result.thd_dbc)]
    if args.details:
        lines.append((f"{args.name}_fundamental", result.fundamental))
        lines += [(f"{args.name}_h{k}_dbc", level)
                  for k, level in zip(result.orders, result.dbc)]
    return _finite(lines)


def _loop(args):
    plots = [p for path in args.rawfiles for p in read_raw(path)]
    if len(plots) % 2:
        raise FigureError(f"{len(plots)} plots cannot pair into run 1 and "
                          "run 2 of each case")
    count = len(plots) // 2
    if args.cases is None:
        names = [str(k + 1) for k in range(count)]
    else:
        names = args.cases.split(",")
        if len(names) != count:
            raise FigureError(f"{len(names)} case names for {count} cases")
    p = args.prefix
    lines, margins = [], []
    for k, name in enumerate(names):
        run1, run2 = plots[2 * k], plots[2 * k + 1]
        for plot in (run1, run2):
            _require_scale(plot, "frequency", ", ".join(args.rawfiles))
        freq = run1.scale.real
        if freq.shape != run2.scale.shape or not np.allclose(
                freq, run2.scale.real, rtol=1e-9, atol=0):
            raise FigureError(f"case {name}: run 1 and run 2 sweep "
                              "different frequencies")
        t = loop.tian_loop_gain(run1.vector(args.voltage),
                                run1.vector(args.current),
                                run2.vector(args.voltage),
                                run2.vector(args.current))
        try:
            figures = loop.crossover(freq, t)
            gain = None if args.at is None else loop.gain_db_at(freq, t,
                                                                args.at)
        except ValueError as err:
            raise FigureError(f"case {name}: {err}") from err
        margins.append(figures.phase_margin_deg)
        suffix = f"_{name}" if count > 1 else ""
        lines.append((f"{p}phase_margin_deg{suffix}",
                      figures.phase_margin_deg))
        lines.append((f"{p}crossover_mhz{suffix}", figures.crossover_hz / 1e6))
        if gain is not None:
            lines.append((f"{p}gain_db_at{suffix}", gain))
    if count > 1:
        lines.insert(0, (f"{p}phase_margin_deg", worst(margins, "min")))
    return _finite(lines)


def _bandwidth(args):
    widths = []
    for k, plot in enumerate(read_raw(args.rawfile)):
        _require_scale(plot, "frequency", args.rawfile)
        h = plot.vector(args.output)
        if args.input is not None:
            h = h / plot.vector(args.input)
        try:
            widths.append(response.bandwidth(plot.scale.real, h))
        except ValueError as err:
            raise FigureError(f"plot {k}: {err}") from err
    return _finite([(args.name, worst(widths, "min") / 1e6)])


def _noise(args):
    plot = _noise_plot(read_raw(args.rawfile), args.rawfile)
    groups = []
    for text in args.group:
        name, sep, pattern = text.partition("=")
        if not sep or not name or not pattern:
            raise FigureError(f"--group {text!r} is not NAME=TEXT")
        groups.append((name, pattern.lower()))
    shares = noise.group_shares(plot.names, plot.data[0].real, groups)
    known = {name for name, _ in groups}
    for name in args.require:
        if name not in known:
            raise FigureError(f"--require names no group {name!r}")
        if name not in shares:
            raise FigureError(f"no device of group {name} is in the plot")
        if not shares[name] > 0:
            raise FigureError(f"group {name} contributes no noise")
    density = float(plot.vector("inoise_spectrum").real[0])
    lines = [(args.name, math.sqrt(density) * args.scale)]
    lines += [(f"share_{name}_pct", 100 * value) for name, value in shares.items()]
    return _finite(lines)


def _noise_plot(plots, where):
    found = [p for p in plots if "inoise_spectrum" in p.names]
    if len(found) != 1 or len(found[0].data) != 1:
        raise FigureError(f"{where}: expected one noise spectrum plot of one "
                          "frequency")
    return found[0]


def _require_scale(plot, name, where):
    if not plot.names or plot.names[0] != name:
        raise FigureError(f"{where}: plot {plot.plotname!r} has scale "
                          f"{plot.names[0]!r}, not {name!r}")


def _finite(lines):
    for name, value in lines:
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite ({value})")
    return lines
