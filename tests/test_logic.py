"""Sequence check of the calibration FSM in Icarus: every output bit, every cycle, against a
cycle-indexed reference, for calibrations with targets across the code range."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_sequence_matches_reference(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path / "sequence.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/cal_fsm.sv"),
                    str(ROOT / "tests/logic/cal_fsm_sequence_tb.sv")], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = re.search(r"sequence check: (\d+) calibrations, (\d+) failed, (\d+) cycles compared, (\d+) mismatching",
                        done.stdout)
    assert summary, done.stdout
    calibrations, failed, cycles, mismatching = map(int, summary.groups())
    assert calibrations >= 10 and cycles > 3000
    assert failed == 0 and mismatching == 0, done.stdout
