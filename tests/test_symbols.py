import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SYMBOLS = ROOT / "symbols"

RESISTANCE_H = 80e3
TOLERANCE = 0.03
CHANNELS = {"bomvey": [""], "bomvey_iq": ["_i", "_q"]}


def executable(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    tech = Path(root) / "sky130A" / "libs.tech"
    for needed in (tech / "xschem" / "xschemrc", tech / "combined" / "sky130.lib.spice"):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing")
    return tech


def ports(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        pytest.fail(f"no .subckt {cell} in cells/{cell}.spice")
    return match.group(1).split()


def netlist(cell, folder):
    # xschemrc resets the library path, so the project's symbols are appended after it is read;
    # the kit's rc file also opens a TCP port for bespice, which a batch run has no use for
    setup = f"append XSCHEM_LIBRARY_PATH :{SYMBOLS}; unset bespice_listen_port"
    done = subprocess.run(
        [executable("xschem"), "-n", "-s", "-q", "-x",
         "--rcfile", str(kit() / "xschem" / "xschemrc"), "--tcl", setup,
         "-o", str(folder), str(CASES / f"symbol_{cell}.sch")],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    output = folder / f"symbol_{cell}.spice"
    if done.returncode != 0 or not output.is_file():
        pytest.fail(f"xschem failed on symbol_{cell}.sch (exit {done.returncode}):\n"
                    f"{done.stdout}{done.stderr}")
    text = output.read_text()
    if "IS MISSING" in text:
        pytest.fail(f"a symbol is missing in the netlist of symbol_{cell}.sch:\n{text}")

    instances = [line.split() for line in text.splitlines()
                 if line[:1].lower() == "x" and line.split()[-1] == cell]
    if len(instances) != 1:
        pytest.fail(f"{len(instances)} instances of {cell} in the netlist:\n{text}")
    assert instances[0][1:-1] == ports(cell), "symbol pins out of the subcircuit's port order"


def simulate(cell, folder):
    # the deck finds the project's files and the kit's .lib through sourcepath, as signoff's runs do
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' '{kit() / 'combined'}' )\n")
    deck = CASES / f"symbol_{cell}.sp"
    done = subprocess.run([executable("ngspice"), "-b", str(deck)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {deck.name}:\n{done.stdout}{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pytest.fail(f"unreadable figure in {deck.name}: {line}")
    return figures


@pytest.mark.parametrize("cell", sorted(CHANNELS))
def test_symbol_netlists_and_simulates(cell, tmp_path):
    netlist(cell, tmp_path)
    figures = simulate(cell, tmp_path)

    for channel in CHANNELS[cell]:
        names = [f"{quantity}{channel}" for quantity in ("y_a", "z_v", "x_v")]
        missing = [name for name in names if name not in figures]
        if missing:
            pytest.fail(f"symbol_{cell}.sp printed no {', '.join(missing)}")
        current, z, x = (figures[name] for name in names)

        assert abs(current) > 1e-6, f"no current reached y{channel}"
        expected = -RESISTANCE_H * current
        assert z == pytest.approx(expected, rel=TOLERANCE), f"z{channel} - vmid"
        assert x == pytest.approx(expected, rel=TOLERANCE), f"x{channel} - vmid"
        assert abs(x - z) <= TOLERANCE * abs(expected), f"x{channel} against z{channel}"
