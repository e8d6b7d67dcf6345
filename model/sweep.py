import argparse
import csv
import json
import sys
from pathlib import Path

from bomvey_measure import fit, ranges
from bomvey_measure.rawfile import RawFileError
from model import bench

FREQUENCIES = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
FRACTIONS = (0.1, 0.2, 0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2)


def supply(run_folder):
    for line in (run_folder / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise bench.BenchError(f"no .param vdd= in {run_folder}/header.spice")


def sweep(run_folder, vdd):
    """Model THD, HD2 and HD3 against frequency at 80% of full scale, and against
    input amplitude at 100 kHz, in every range, from the parameters fitted in
    run_folder."""
    params = json.loads((run_folder / "params.json").read_text())
    table = bench.table()
    folder = run_folder / "sweep"
    folder.mkdir(exist_ok=True)
    bench.model_dut(folder, params)
    supply = {"vdd": vdd}
    rows = []
    for name in bench.RANGES:
        full = table[name]["full_scale"]
        for f0 in FREQUENCIES:
            harmonics = bench.thd_run(folder, (), f"{name}_{f0:.0f}", name, f0, 0.8*full, supply)
            rows.append(("frequency", name, f0, 0.8*full, *figures(harmonics)))
        for fraction in FRACTIONS:
            harmonics = bench.thd_run(folder, (), f"{name}_{fraction:.1f}fs", name, 100e3,
                                      fraction*full, supply)
            rows.append(("amplitude", name, 100e3, fraction*full, *figures(harmonics)))
    return rows


def figures(harmonics):
    return harmonics.thd_dbc, harmonics.dbc[0], harmonics.dbc[1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.sweep",
        description="THD sweeps of the fitted model, written as CSV.")
    parser.add_argument("run_folder", type=Path,
                        help="run folder of the model bench, holding params.json")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        rows = sweep(args.run_folder, supply(args.run_folder))
    except (bench.BenchError, RawFileError, ranges.RangeTableError, fit.FitError, ValueError,
            OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    with open(args.output, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["sweep", "range", "frequency_hz", "amplitude_a", "thd_dbc",
                         "hd2_dbc", "hd3_dbc"])
        writer.writerows(rows)
    for kind, name, f0, amplitude, thd, hd2, hd3 in rows:
        print(f"{kind:9s} range {name}  {f0/1e3:7.0f} kHz  {amplitude*1e6:5.1f} uA  "
              f"{thd:7.2f} dBc  HD2 {hd2:7.2f}  HD3 {hd3:7.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
