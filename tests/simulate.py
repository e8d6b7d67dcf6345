import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck, cwd):
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run([exe, "-b", str(CASES / deck)], cwd=cwd,
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{done.stdout}{done.stderr}")
