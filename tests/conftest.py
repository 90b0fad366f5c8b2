import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def biser_netlist():
    """The extracted edk_biser, brought up to date by its make target."""
    done = subprocess.run(["make", "--no-print-directory", "build/extracted/edk_biser.spice"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ROOT / "build/extracted/edk_biser.spice"
