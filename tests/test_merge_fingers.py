"""Tests of the finger merge of extracted netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import MergeError, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    merged = devices(merge(CASE.read_text().splitlines(keepends=True)))
    assert len(merged) == 3
    first = merged[0]
    params = dict(word.split("=") for word in first[6:])
    assert first[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "2" and params["l"] == "10u"
    assert float(params["w"]) == pytest.approx(0.6e-6)
    assert float(params["as"]) == pytest.approx(57e-15)


def test_other_lengths_models_and_lines_stay():
    lines = merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(lines)
    assert "X5 a g vss cap_cmim" in text and "Cw0 a vss" in text
    assert sum(1 for device in devices(lines) if device[5] == "sg13_lv_pmos") == 1
    assert text.rstrip().endswith(".ends fingers")


def test_shorted_dummy_is_dropped():
    merged = devices(merge(CASE.read_text().splitlines(keepends=True)))
    assert not any(device[1:5] == ["vss"] * 4 for device in merged)


def test_garbled_value_fails():
    with pytest.raises(MergeError, match="cannot read"):
        merge([".subckt x a\n", "X0 a b a a sg13_lv_nmos w=0.3q l=1u\n", ".ends x\n"])


@pytest.mark.parametrize("content", [None, "* no devices\n.subckt x a\n.ends x\n"])
def test_missing_or_empty_netlist_fails(tmp_path, content):
    source = tmp_path / "in.spice"
    if content is not None:
        source.write_text(content)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "merge_fingers:" in done.stderr
    assert not (tmp_path / "out.spice").exists()
