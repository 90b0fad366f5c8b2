import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def extracted(cell):
    """The extracted slice, brought up to date by its make target."""
    done = subprocess.run(["make", "--no-print-directory", f"build/extracted/{cell}.spice"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ROOT / f"build/extracted/{cell}.spice"


@pytest.fixture(scope="session")
def biser_netlist():
    return extracted("edk_biser")


@pytest.fixture(scope="session")
def mbiser_netlist():
    return extracted("edk_mbiser")
