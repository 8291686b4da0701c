"""Known-answer tests of the loop breaking and the double injection of the stability bench."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from filterbench import BenchError  # noqa: E402
from stability import Break, Loop, break_cell, crossings, injection, logical_lines, loop_gain, port_lists  # noqa: E402

# One inverting stage closed on itself: gm R1 = 100 with a pole at 1.59 kHz, then a driver of
# 5 kOhm into 6.8 nF, and 1 kOhm of input resistance as the load that the break must keep.
GM, R1, C1, RA, CA, RIN = 1e-3, 100e3, 1e-9, 5e3, 6.8e-9, 1e3
TOY = f"""* toy loop
.subckt stage in out
rin in 0 {RIN}
g1 n1 0 in 0 {GM}
r1 n1 0 {R1}
c1 n1 0 {C1}
e2 n2 0 n1 0 1
ra n2 out {RA}
ca out 0 {CA}
.ends stage
.subckt amp
xs node node
+ stage
.ends amp
xamp amp
"""


def expected(frequency):
    s = 2j * np.pi * frequency
    gain = GM * R1 / (1 + s * R1 * C1)
    source = gain / (1 + s * RA * CA)
    impedance = RA / (1 + s * RA * CA)
    return source * RIN / (impedance + RIN)


def simulate(folder, cut):
    lines = break_cell(logical_lines(TOY), cut, port_lists(logical_lines(TOY)))
    loop = Loop("toy", "toy loop", "xamp", (("", cut),), "", cut)
    deck = "\n".join(lines) + f"""
.control
set wr_singlescale
set wr_vecnames
{injection(loop)}
.endc
.end
"""
    (folder / "toy.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return loop_gain(folder, loop)


@pytest.mark.parametrize("cut", [Break("amp", ("xs",), ("in",), "forward"), Break("amp", ("xs",), ("out",), "return")])
def test_double_injection_matches_the_loop(tmp_path, cut):
    frequency, gain = simulate(tmp_path, cut)
    assert np.max(np.abs(gain / expected(frequency) - 1)) < 1e-3


def test_phase_margin_of_the_toy(tmp_path):
    frequency, gain = simulate(tmp_path, Break("amp", ("xs",), ("in",), "forward"))
    fine = np.geomspace(10, 1e9, 200001)
    exact = expected(fine)
    index = np.flatnonzero(np.abs(exact) < 1)[0]
    margin = 180 + np.degrees(np.angle(exact[index]))
    found = crossings(frequency, gain)
    assert len(found) == 1
    unity, pm, falling = found[0]
    assert falling
    assert unity == pytest.approx(fine[index], rel=2e-3)
    assert pm == pytest.approx(margin, abs=0.3)
    assert 40 < pm < 60


def test_no_crossing():
    frequency = np.geomspace(10, 1e9, 161)
    assert crossings(frequency, 0.5 / (1 + 1j * frequency / 1e3)) == []


def test_missing_device():
    lines = logical_lines(TOY)
    with pytest.raises(BenchError, match="0 of the devices xq"):
        break_cell(lines, Break("amp", ("xq",), ("in",), "forward"), port_lists(lines))


def test_unknown_terminal():
    lines = logical_lines(TOY)
    with pytest.raises(BenchError, match="no terminal gate"):
        break_cell(lines, Break("amp", ("xs",), ("gate",), "forward"), port_lists(lines))


def test_missing_cell():
    lines = logical_lines(TOY)
    with pytest.raises(BenchError, match="no buf_qfg"):
        break_cell(lines, Break("buf_qfg", ("xm2",), ("g",), "forward"), port_lists(lines))


FLAT = """.subckt flat in out vss
XM0 out xb_gf n1 vss sg13_lv_nmos w=2u l=2u ng=2
XM1 n1 xb_gi out vss sg13_lv_nmos w=2u l=2u ng=2
XM2 xb_gf vdd out out sg13_lv_pmos w=0.3u l=0.3u
XM3 out vdd xb_gi out sg13_lv_pmos w=0.3u l=0.3u
.ends flat
"""


def test_cut_by_net_in_a_flat_cell():
    lines = logical_lines(FLAT)
    out = break_cell(lines, Break("flat", (), ("g",), "forward", net="xb_gf", model="sg13_lv_nmos"),
                     port_lists(lines))
    assert "XM0 out loop n1 vss sg13_lv_nmos w=2u l=2u ng=2" in out
    assert "vloop loop xb_gf dc 0 ac 0" in out


def test_cut_by_net_takes_either_end():
    lines = logical_lines(FLAT)
    out = break_cell(lines, Break("flat", (), ("s", "b"), "forward", net="out", model="sg13_lv_pmos",
                                  length="0.3u"), port_lists(lines))
    assert "XM2 xb_gf vdd loop loop sg13_lv_pmos w=0.3u l=0.3u" in out
    assert "XM3 xb_gi vdd loop loop sg13_lv_pmos w=0.3u l=0.3u" in out
