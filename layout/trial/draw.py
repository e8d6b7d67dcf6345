import sys
from pathlib import Path

from layout.devices import Mim, Resistor, Strip
from layout.floorplan import Floorplan, Row
from layout.spice import devices

HERE = Path(__file__).parent
device = devices(HERE / "layout_trial.spice")

bias_p = Strip(**device["XMP2"].finger(), columns=["vdd", "bias"], gates=["bias"])
bias_n = Strip(**device["XMN3"].finger(), columns=["vss", "nbias", "vss"], gates=["nbias", "nbias"])

# tail with rail dummies at both ends, then the lvt pair interdigitated
# around the shared tail, its end dummies shorted to out_a
tail = Strip(**device["XMP1"].finger(), columns=["vdd", "vdd", "tail", "vdd", "vdd"],
             gates=["vdd", "bias", "bias", "vdd"])
pair = Strip(**device["XMA"].finger(), columns=["out_a", "out_a", "tail", "out_b", "tail", "out_a", "out_a"],
             gates=["out_a", "in_a", "in_b", "in_b", "in_a", "out_a"])

load_a = Strip(**device["XMN1"].finger(), columns=["out_a", "vss", "out_a"], gates=["nbias", "nbias"])
load_b = Strip(**device["XMN2"].finger(), columns=["out_b", "vss"], gates=["nbias"])
r1 = Resistor(w=device["XR1"].w, l=device["XR1"].l, a="out_a", b="vr1")
r2 = Resistor(w=device["XR2"].w, l=device["XR2"].l, a="out_b", b="vr2", segments=2)
c1 = Mim(w=device["XC1"].w, l=device["XC1"].l, top="cap_top", bottom="out_b")
c2 = Mim(w=device["XC2"].w, l=device["XC2"].l, top="cap_top", bottom="vss")

plan = Floorplan(
    "layout_trial",
    rows=[Row([bias_p, tail, pair]), Row([bias_n, load_a, load_b, r1]), Row([r2, c1, c2])],
    ports=["vdd", "vss", "bias", "nbias", "in_a", "in_b", "out_a", "out_b", "vr1", "vr2", "cap_top"],
)

if __name__ == "__main__":
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/layout_trial.gds")
    output.parent.mkdir(parents=True, exist_ok=True)
    plan.draw(output)
