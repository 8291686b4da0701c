"""The state that the whole bench hands on: the last point of a raw file, or the last one
before a time."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from filterbench import STATE, BenchError, last_point, with_state  # noqa: E402

TIMES = (0.0, 1e-6, 2e-6, 3e-6)
PRESET = (1.2, 1.2, 1.2, 0.0)
GATE = (0.5, 0.6, 0.7, 0.9)


def write_raw(path, binary, cut=False):
    header = ("Title: * toy\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: 3\nNo. Points: {len(TIMES)}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(preset)\tvoltage\n\t2\tv(gate)\tvoltage\n")
    rows = list(zip(TIMES, PRESET, GATE))
    if binary:
        data = np.array(rows, dtype="<f8").tobytes()
        if cut:
            data = data[:-8]
        path.write_bytes(header.encode() + b"Binary:\n" + data)
    else:
        text = "".join(f" {index}\t{t:.9e}\n\t{p:.9e}\n\t{g:.9e}\n" for index, (t, p, g) in enumerate(rows))
        if cut:
            text = text.rsplit("\n\t", 1)[0] + "\n"
        path.write_text(header + "Values:\n" + text)


@pytest.mark.parametrize("binary", [True, False])
def test_last_point_and_point_before(tmp_path, binary):
    raw = tmp_path / "toy.raw"
    write_raw(raw, binary)
    names, values = last_point(raw)
    assert [name for name, _ in names] == ["time", "v(preset)", "v(gate)"]
    assert values[1:] == pytest.approx([0.0, 0.9])
    _, values = last_point(raw, before=2.5e-6)
    assert values == pytest.approx([2e-6, 1.2, 0.7])
    _, values = last_point(raw, before=2e-6)
    assert values[0] == pytest.approx(1e-6)


def test_nothing_before_the_first_point_fails(tmp_path):
    raw = tmp_path / "toy.raw"
    write_raw(raw, True)
    with pytest.raises(BenchError, match="no point before"):
        last_point(raw, before=0.0)


@pytest.mark.parametrize("binary", [True, False])
def test_cut_raw_fails(tmp_path, binary):
    raw = tmp_path / "toy.raw"
    write_raw(raw, binary, cut=True)
    with pytest.raises(BenchError, match="cut off"):
        last_point(raw)


def test_state_before_release_keeps_preset_held(tmp_path):
    raw = tmp_path / "toy.raw"
    write_raw(raw, True)
    deck = "* toy\nvsup vdd 0 1.2\n" + STATE + ".end\n"
    held = with_state(deck, raw, before=3e-6)
    assert ".ic v(preset)=1.2\n" in held and ".ic v(gate)=0.7\n" in held
    released = with_state(deck, raw)
    assert ".ic v(preset)=0\n" in released and ".ic v(gate)=0.9\n" in released
