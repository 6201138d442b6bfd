"""One RTL module and its testbench from tests/logic, built and run in Icarus, for tests that compare the RTL."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_testbench(module, top, plusarg, folder):
    """The testbench top's printed output on rtl/module.sv, with one plusarg."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so {module} cannot be compared")
    image = Path(folder) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top,
                    str(ROOT / "rtl" / f"{module}.sv"), str(ROOT / "tests" / "logic" / f"{top}.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image), plusarg], check=True, capture_output=True, text=True).stdout
