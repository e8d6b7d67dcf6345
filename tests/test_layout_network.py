import json
import os
import subprocess
from pathlib import Path

from layout.spice import devices

ROOT = Path(__file__).resolve().parents[1]

# the layout scripts import klayout.db, which only the kit's python carries
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

DRAWN = """
import json
from layout.devices import Mim, ResistorRow
from layout.network import floorplan
segments, capacitors = [], []
for row in floorplan().rows:
    for item in row.items:
        if isinstance(item, ResistorRow):
            segments += [[item.w, item.l, bottom, top] for bottom, top in item.segments]
        elif isinstance(item, Mim):
            capacitors.append([item.w, item.l, item.top, item.bottom])
print(json.dumps({"segments": segments, "capacitors": capacitors}))
"""

SHORT = """
import layout.network as network
del network.device["XRA8"]
try:
    network.floorplan()
except ValueError as error:
    print(error)
"""


def run(script):
    result = subprocess.run([PYTHON, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_every_device_drawn():
    device = devices(ROOT / "cells/network.spice", "network")
    drawn = json.loads(run(DRAWN))

    resistors = [item for item in device.values() if item.kind == "res_high_po"]
    segments = [segment for segment in drawn["segments"] if segment[2:] != ["vss", "vss"]]
    assert resistors
    assert len(segments) == len(resistors)
    assert {(w / 1000, l / 1000) for w, l, _, _ in segments} == {(item.w, item.l) for item in resistors}

    capacitors = [item for item in device.values() if item.kind == "cap_mim_m3_1"]
    assert sorted((w / 1000, l / 1000, top, bottom) for w, l, top, bottom in drawn["capacitors"]) == \
        sorted((item.w, item.l, *item.nets) for item in capacitors)


def test_missing_segment_stops_the_build():
    assert "XRA: 7 segments in the netlist, 8 drawn" in run(SHORT)
