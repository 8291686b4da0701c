"""Failures of the start-up bench that come before any simulation."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench(*arguments, environment=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(ROOT / "benches/startup.py"), *arguments], cwd=ROOT,
                          env=clean | (environment or {}), capture_output=True, text=True)


def test_outside_signoff_fails():
    done = bench()
    assert done.returncode == 1
    assert done.stderr.startswith("error: ") and "SIGNOFF_HEADER is not set" in done.stderr
    assert done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = bench(environment={"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert done.returncode == 1
    assert "cells.spice does not exist" in done.stderr


@pytest.mark.parametrize("value", ["-1", "5000"])
def test_drift_length_out_of_range_fails(value):
    done = bench("--drift-ms", value)
    assert done.returncode == 1
    assert "--drift-ms must be from 0 to 1000" in done.stderr
