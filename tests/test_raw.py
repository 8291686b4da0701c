"""Tests of the binary raw reader on ngspice output, on damaged copies of it, and on small
files written here in ngspice's layout."""

import math
from pathlib import Path

import numpy as np
import pytest

from measure.raw import RawError, read

import shutil
import subprocess

CASES = Path(__file__).resolve().parent / "cases"

# rc_step.sp: 1 kOhm and 1 uF, the input ramps from 0 to 1 V between 1 and 1.001 ms
TAU = 1e-3
STEP_MIDDLE = 1.0005e-3


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The raw files that rc_step.sp writes, made here because waveforms are not committed."""
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    done = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def raw_file(path, names, table, flags="real", points=None, plots=1):
    """A binary raw file in the layout of ngspice's `write` after a transient."""
    listing = "".join(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}\n"
                      for index, name in enumerate(names))
    header = "".join("Title: test\nDate: today\nPlotname: Transient Analysis\n" for _ in range(plots))
    header += (f"Flags: {flags}\nNo. Variables: {len(names)}\n"
               f"No. Points: {len(table) if points is None else points}\nVariables:\n{listing}Binary:\n")
    path.write_bytes(header.encode("ascii") + np.asarray(table, dtype="<f8").tobytes())
    return path


TIME = np.linspace(0, 1e-3, 11)
TABLE = np.column_stack([TIME, 0.6 + 1e3 * TIME, np.full(11, 0.6)])
NAMES = ["time", "v(vout)", "v(xcore.z1)"]


# ngspice output

def test_step_response_of_the_rc(written):
    data = read((written / "rc_step.raw"))
    assert data.time[0] == 0 and data.time[-1] == pytest.approx(5e-3)
    assert data.at("in", 0.5e-3) == 0 and data.at("in", 3e-3) == pytest.approx(1)
    for delay in (TAU, 2 * TAU):
        assert data.at("out", STEP_MIDDLE + delay) == pytest.approx(1 - math.exp(-delay / TAU), abs=2e-3)


def test_worst_difference_keeps_its_sign(written):
    data = read((written / "rc_step.raw"))
    start = 1.5e-3
    first = data.time[data.time >= start][0]
    lag = math.exp(-(first - STEP_MIDDLE) / TAU)
    assert data.worst_difference("out", "in", start, 3e-3) == pytest.approx(-lag, rel=5e-3)
    assert data.worst_difference("in", "out", start, 3e-3) == pytest.approx(lag, rel=5e-3)


def test_ac_and_ascii_files_are_refused(written):
    with pytest.raises(RawError, match="no real data"):
        read(written / "rc_ac.raw")
    with pytest.raises(RawError, match="no binary"):
        read(written / "rc_ac_ascii.raw")


# Damaged copies of the ngspice output

def test_cut_file_fails(written, tmp_path):
    blob = (written / "rc_step.raw").read_bytes()
    for cut in (8, 24, len(blob) // 2):
        path = tmp_path / f"cut{cut}.raw"
        path.write_bytes(blob[:-cut])
        with pytest.raises(RawError, match="cut short"):
            read(path)


def test_cut_header_fails(written, tmp_path):
    path = tmp_path / "header.raw"
    path.write_bytes((written / "rc_step.raw").read_bytes()[:200])
    with pytest.raises(RawError, match="no binary"):
        read(path)


def test_two_plots_fail(written, tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes((written / "rc_step.raw").read_bytes() * 2)
    with pytest.raises(RawError, match="more than one plot"):
        read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read(tmp_path / "none.raw")


# Files written here

def test_vectors_by_node(tmp_path):
    data = read(raw_file(tmp_path / "a.raw", NAMES, TABLE))
    assert data.time[-1] == pytest.approx(1e-3)
    assert data["vout"][3] == pytest.approx(0.9)
    assert np.all(data["xcore.z1"] == 0.6)


def test_interpolation_and_window(tmp_path):
    data = read(raw_file(tmp_path / "a.raw", NAMES, TABLE))
    assert data.at("vout", 0.25e-3) == pytest.approx(0.85)
    time, wave = data.window("vout", 0.2e-3, 0.5e-3)
    assert time[0] == pytest.approx(0.2e-3) and time[-1] == pytest.approx(0.5e-3)
    assert wave.size == 4


@pytest.mark.parametrize("high, low", [(0.5, -0.3), (0.3, -0.5)])
def test_worst_difference_takes_the_larger_side(tmp_path, high, low):
    wave = np.full(11, 0.6)
    wave[3], wave[7] = 0.6 + high, 0.6 + low
    data = read(raw_file(tmp_path / "a.raw", NAMES, np.column_stack([TIME, wave, np.full(11, 0.6)])))
    worst = high if abs(high) > abs(low) else low
    assert data.worst_difference("vout", "xcore.z1", 0, 1e-3) == pytest.approx(worst)
    assert data.worst_difference("xcore.z1", "vout", 0, 1e-3) == pytest.approx(-worst)
    assert data.worst_difference("vout", "xcore.z1", 0.4e-3, 1e-3) == pytest.approx(low)


def test_unknown_vector_fails(tmp_path):
    data = read(raw_file(tmp_path / "a.raw", NAMES, TABLE))
    with pytest.raises(RawError, match="no vector"):
        data["w1"]


def test_time_outside_run_fails(tmp_path):
    data = read(raw_file(tmp_path / "a.raw", NAMES, TABLE))
    with pytest.raises(RawError, match="outside"):
        data.at("vout", 2e-3)
    with pytest.raises(RawError, match="not inside"):
        data.window("vout", 0.5e-3, 1.5e-3)
    with pytest.raises(RawError, match="not inside"):
        data.worst_difference("vout", "xcore.z1", 0.5e-3, 1.5e-3)


def test_point_count_must_fit(tmp_path):
    with pytest.raises(RawError, match="cut short"):
        read(raw_file(tmp_path / "a.raw", NAMES, TABLE, points=12))


def test_time_out_of_order_fails(tmp_path):
    table = TABLE.copy()
    table[[4, 5]] = table[[5, 4]]
    with pytest.raises(RawError, match="does not rise"):
        read(raw_file(tmp_path / "a.raw", NAMES, table))


def test_non_finite_value_fails(tmp_path):
    table = TABLE.copy()
    table[6, 1] = np.nan
    with pytest.raises(RawError, match="non-finite"):
        read(raw_file(tmp_path / "a.raw", NAMES, table))
