import importlib
import sys
from pathlib import Path

from layout.floorplan import Floorplan, Row
from layout.spice import ports


def standalone(name):
    """One block drawn alone in its own arrangement, with the ports of its subcircuit."""
    module = importlib.import_module(f"layout.{name}")
    groups = module.groups(lambda net: net)
    rows = [Row([item for group in row for item in groups[group]]) for row in module.ROWS]
    return Floorplan(name, rows, ports(f"cells/{name}.spice", name))


if __name__ == "__main__":
    name, output = sys.argv[1], Path(sys.argv[2])
    output.parent.mkdir(parents=True, exist_ok=True)
    standalone(name).draw(output)
