"""Tests of the wrdata reader on ngspice output and on damaged copies of it."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import WrdataError, read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
AC_FILE = CASES / "rlc_lowpass_ac.txt"
TONE_FILE = CASES / "rlc_lowpass_tone.txt"
COMMANDS = {
    "ac": ["measure.acresp"],
    "tran": ["measure.tone", "--freq", "2000", "--start", "5e-4"],
}


def run_cli(kind, path):
    return subprocess.run([sys.executable, "-m", COMMANDS[kind][0], str(path), *COMMANDS[kind][1:]],
                          cwd=ROOT, capture_output=True, text=True)


# Good files

def test_ac_pairs_become_complex_vectors():
    data = read(AC_FILE, "ac")
    assert data.scale_name == "frequency"
    assert data.names == ["v(src)", "v(coupled)"]
    assert data.scale.size == 301
    assert data.scale[0] == pytest.approx(1.3)
    assert np.all(data.vectors[0] == 1)
    assert data.vectors[1][0] == pytest.approx(1.3288642017e-02 + 1.0217290883e-01j)


def test_transient_columns_stay_real():
    data = read(TONE_FILE, "tran")
    assert data.scale_name == "time"
    assert data.names == ["v(src)", "v(lp)"]
    assert data.scale.size == 814
    assert data.vectors[1].dtype == float
    assert data.vectors[0][0] == pytest.approx(5.9994157494e-01)


def test_dc_sweep_columns_stay_real(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep           i(vout)          \n"
                    "-1.0000000000e-02 -4.6800000000e-09 \n"
                    " 1.0000000000e-02  4.6900000000e-09 \n")
    data = read(path, "dc")
    assert data.scale_name == "v-sweep"
    assert list(data.scale) == [-0.01, 0.01]
    assert data.vectors[0][1] == pytest.approx(4.69e-9)
    with pytest.raises(WrdataError, match="must start with 'time'"):
        read(path, "tran")


def test_both_commands_accept_the_good_files():
    for kind, path in (("ac", AC_FILE), ("tran", TONE_FILE)):
        result = run_cli(kind, path)
        assert result.returncode == 0, result.stderr
        assert result.stderr == ""


# Layouts that ngspice writes with other settings

@pytest.mark.parametrize("name, kind, message", [
    ("rc_ac_no_names.txt", "ac", "not column names"),
    ("rc_ac_repeated_scale.txt", "ac", "wr_singlescale"),
    ("rc_tran_repeated_scale.txt", "tran", "wr_singlescale"),
    ("rc_ac_real_vector.txt", "ac", "not pairs of real and imaginary"),
    ("rlc_lowpass_tone.txt", "ac", "scale is 'time'"),
    ("rlc_lowpass_ac.txt", "tran", "scale is 'frequency'"),
])
def test_other_layouts_are_refused(name, kind, message):
    with pytest.raises(WrdataError, match=message):
        read(CASES / name, kind)
    result = run_cli(kind, CASES / name)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert result.stdout == ""


# Damaged copies of the good files

def swap_rows(lines):
    lines[100], lines[101] = lines[101], lines[100]
    return "\n".join(lines) + "\n"


def reverse_rows(lines):
    return "\n".join(lines[:1] + lines[:0:-1]) + "\n"


def repeat_row(lines):
    return "\n".join(lines[:50] + lines[49:]) + "\n"


def cut_mid_row(lines):
    text = "\n".join(lines[:60]) + "\n"
    return text + lines[60][:30]


def drop_value(lines):
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    return "\n".join(lines) + "\n"


def replace_value(value):
    def damage(lines):
        fields = lines[40].split()
        fields[-1] = value
        lines[40] = " ".join(fields)
        return "\n".join(lines) + "\n"
    return damage


DAMAGE = {
    "two rows exchanged": (swap_rows, "not strictly increasing"),
    "rows reversed": (reverse_rows, "not strictly increasing"),
    "row repeated": (repeat_row, "not strictly increasing"),
    "cut mid-row": (cut_mid_row, "cut short"),
    "value missing": (drop_value, "values where the header names"),
    "not a number": (replace_value("6.2584778271e-O2"), "not a number"),
    "truncated number": (replace_value("6.25847"), "not a number"),
    "nan": (replace_value("nan"), "non-finite"),
    "inf": (replace_value("-inf"), "non-finite"),
    "overflow": (replace_value("1.0e+999"), "overflows"),
    "blank line": (lambda lines: "\n".join(lines[:30] + [""] + lines[30:]) + "\n", "blank"),
    "header only": (lambda lines: lines[0] + "\n", "at least 2"),
    "one row": (lambda lines: "\n".join(lines[:2]) + "\n", "at least 2"),
    "empty": (lambda lines: "", "empty"),
}


@pytest.mark.parametrize("kind, source", [("ac", AC_FILE), ("tran", TONE_FILE)])
@pytest.mark.parametrize("fault", DAMAGE)
def test_damaged_file_fails(tmp_path, kind, source, fault):
    damage, message = DAMAGE[fault]
    path = tmp_path / "damaged.txt"
    path.write_text(damage(source.read_text().splitlines()))

    with pytest.raises(WrdataError, match=message):
        read(path, kind)
    result = run_cli(kind, path)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("kind", COMMANDS)
def test_missing_and_binary_files_fail(tmp_path, kind):
    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"Title: rlc\x00\xff\xfe\x01")
    for path in (tmp_path / "absent.txt", binary, tmp_path):
        with pytest.raises(WrdataError, match="cannot read"):
            read(path, kind)
        result = run_cli(kind, path)
        assert result.returncode == 1
        assert result.stderr.startswith("error: cannot read")
