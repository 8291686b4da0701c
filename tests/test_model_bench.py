"""Tests of the model bench's own reading of its runs, its parameter file and the model's printout."""

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as model  # noqa: E402
from filterbench import CORE, BenchError, Setting  # noqa: E402
from measure import MeasureError  # noqa: E402

CONTRACT = {"corner", "clock_period_s", "divider", "unit_gm_s", "unit_compression", "unit_gout_s", "replica_gm_s",
            "c1_f", "c2_f", "cr_f", "lead_r_ohm", "buffer1", "buffer2", "step_v", "threshold_v",
            "comparator_offset_v", "ibias_a"}

# Stand-in for the model's command: the code whose ideal ramp lands nearest the threshold, and
# f0 of the biquad formula with the buffers' gains.
STAND_IN = """
import json, math, sys
p = json.load(open(sys.argv[1]))
ramps = [gm * p["step_v"] * 32 * p["clock_period_s"] / p["cr_f"] for gm in p["replica_gm_s"]]
code = min(range(32), key=lambda c: abs(ramps[c] - p["threshold_v"]))
gm1 = p["divider"] * p["unit_gm_s"][code]
gm2 = 2 * gm1
a1, a2 = p["buffer1"]["gain"], p["buffer2"]["gain"]
f0 = math.sqrt(a1 * a2 * gm1 * gm2 / (p["c1_f"] * p["c2_f"])) / (2 * math.pi)
q = math.sqrt(a1 * gm1 * p["c2_f"] / (a2 * gm2 * p["c1_f"]))
print(f"code = {code}\\ncal_cycles = 226\\nf0_hz = {f0:.6g}\\nf3db_hz = {f0:.6g}\\nq = {q:.6g}")
"""


def number(value):
    return f"{value: .10e}"


def write_wrdata(path, scale_name, scale, vectors):
    complex_data = scale_name == "frequency"
    names = [scale_name] + [name for name in vectors for _ in range(2 if complex_data else 1)]
    lines = [" ".join(names)]
    for row, point in enumerate(scale):
        fields = [number(point)]
        for values in vectors.values():
            value = values[row]
            fields += [number(value.real), number(value.imag)] if complex_data else [number(value)]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def unit_gm(code):
    return 3e-7 + 1e-8 * code


@pytest.fixture
def folder(tmp_path):
    return SimpleNamespace(folder=tmp_path, corner="tt", params={"ibias": "100n"}, vdd=1.2)


def loads_values():
    return {"divider": 0.48, "buffer1": {"gain": 0.999, "pole_hz": 5.9e5}, "buffer2": {"gain": 1.001, "pole_hz": 2.75e5},
            "buffer1_in_f": 53e-15, "buffer2_in_f": 116e-15, "lead_r_ohm": 156e3, "array1_f": 5.22e-12,
            "array2_f": 5.22e-12, "ramp_node_f": 0.678e-12}


def unit_values():
    gm = [unit_gm(code) for code in model.CODES]
    ratios = [[1.0] * len(model.AMPLITUDES) for _ in model.CODES]
    return gm, [1e-10] * 32, [7e-15] * 32, ratios


def replica_values():
    return {"replica_gm_s": [2.6e-7 + 1e-8 * code for code in model.CODES], "step_v": 0.0126, "threshold_v": 0.2474,
            "comparator_offset_v": 1e-4}


# Units and parameters

@pytest.mark.parametrize("text, value", [("100n", 1e-7), ("1.5meg", 1.5e6), ("2.2e-3", 2.2e-3), ("80N", 8e-8)])
def test_spice_numbers(text, value):
    assert model.spice_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["100nA", "n100", "", "1e"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(BenchError):
        model.spice_value(text)


def test_parameter_file_holds_every_key(folder):
    params = model.parameters(folder, loads_values(), unit_values(), replica_values())
    assert set(params) - {"note"} == CONTRACT
    assert len(params["unit_gm_s"]) == len(params["replica_gm_s"]) == len(params["unit_gout_s"]) == 32
    assert params["c1_f"] == pytest.approx(5.22e-12 + 53e-15 + 7e-15)
    assert params["c2_f"] == pytest.approx(5.22e-12 + 116e-15 + 14e-15)
    assert params["ibias_a"] == pytest.approx(1e-7)
    assert params["unit_compression"]["amplitudes_v"][0] == min(params["unit_compression"]["amplitudes_v"])


def test_non_finite_parameter_fails(folder):
    loads = loads_values()
    loads["buffer2"]["pole_hz"] = math.inf
    with pytest.raises(BenchError, match="buffer2.pole_hz"):
        model.parameters(folder, loads, unit_values(), replica_values())


# Unit, replica, loads and comparator runs

def unit_log(skip=None):
    lines = []
    for code in model.CODES:
        for what, value in (("gm", unit_gm(code)), ("gout", 1e-10), ("cout", 7e-15)):
            if (what, code) != skip:
                lines.append(f"unit_{what}_{code} = {value:.10e}")
    return "\n".join(lines) + "\n"


def write_unit_sweeps(folder, curve):
    drive = np.arange(-0.35, 0.35 + 1e-9, 0.002)
    for code in model.CODES:
        write_wrdata(folder / f"unit_dc_{code}.txt", "v-sweep", drive, {"i(vout)": curve(code, drive)})


def test_unit_gm_and_tanh_compression(folder):
    scale = 0.065

    def curve(code, drive):
        return unit_gm(code) * scale * np.tanh(drive / scale)

    write_unit_sweeps(folder.folder, curve)
    gm, gout, cout, ratios = model.unit_figures(folder, unit_log(), 0.48)
    assert gm[31] == pytest.approx(unit_gm(31))
    assert gout == [1e-10] * 32 and cout == [7e-15] * 32
    # ratio at 0.3 V on the pins, 0.144 V on the gates
    phase = np.linspace(0, 2 * math.pi, 100001)
    gate = 0.48 * 0.3
    values = scale * np.tanh(gate * np.sin(phase) / scale) * np.sin(phase)
    expected = float(np.sum((values[1:] + values[:-1]) * np.diff(phase)) / 2 / math.pi) / gate
    assert ratios[5][model.AMPLITUDES.index(0.3)] == pytest.approx(expected, rel=2e-3)


def test_unit_sweep_that_disagrees_with_the_ac_fails(folder):
    write_unit_sweeps(folder.folder, lambda code, drive: 2 * unit_gm(code) * drive)
    with pytest.raises(BenchError, match="DC sweep gives"):
        model.unit_figures(folder, unit_log(), 0.48)


def test_unit_log_missing_a_value_fails(folder):
    write_unit_sweeps(folder.folder, lambda code, drive: unit_gm(code) * drive)
    with pytest.raises(BenchError, match="unit_gout_7"):
        model.unit_figures(folder, unit_log(skip=("gout", 7)), 0.48)


def test_missing_unit_sweep_fails(folder):
    write_unit_sweeps(folder.folder, lambda code, drive: unit_gm(code) * drive)
    (folder.folder / "unit_dc_12.txt").unlink()
    with pytest.raises(MeasureError, match="unit_dc_12"):
        model.unit_figures(folder, unit_log(), 0.48)


def test_replica_gate_gm_is_read():
    log = "".join(f"replica_gate_gm_{code} = {1e-7 * (1 + code / 16):.10e}\n" for code in model.CODES)
    gm = model.replica_gate_gm(log)
    assert gm[0] == pytest.approx(1e-7)
    assert gm[31] == pytest.approx(1e-7 * (1 + 31 / 16))


def test_replica_log_cut_short_fails():
    log = "".join(f"replica_gate_gm_{code} = 1e-7\n" for code in range(30))
    with pytest.raises(BenchError, match="replica_gate_gm_30"):
        model.replica_gate_gm(log)


def test_replica_gm_from_ramps_and_the_pairs_shape():
    gate = [1e-7 * (1 + code / 16) for code in model.CODES]
    step, capacity = 0.0125, 0.68e-12

    def ramp_of(gm):
        return gm * step * 32e-6 / capacity

    # 0.48 of the gate's gm at code 0 and 0.46 at code 31, so the scale falls over the codes
    ramp = {16: ramp_of(0.47 * gate[16]), 0: ramp_of(0.48 * gate[0]), 31: ramp_of(0.46 * gate[31])}
    gm = model.replica_gm(gate, ramp, step, capacity)
    assert gm[0] == pytest.approx(0.48 * gate[0])
    assert gm[16] == pytest.approx(0.47 * gate[16])
    assert gm[31] == pytest.approx(0.46 * gate[31])
    assert gm[8] == pytest.approx(0.475 * gate[8])
    assert gm[24] == pytest.approx((0.47 - 0.01 * 8 / 15) * gate[24])


def write_ramp(folder, slopes, cut=False):
    az_end = model.RAMP_START + 32e-6
    time = np.arange(0, az_end + len(model.RAMP_CODES) * 38e-6 + 1e-9, 0.1e-6)
    ramp = np.full(time.size, 0.6)
    for index, code in enumerate(model.RAMP_CODES):
        start = az_end + index * 38e-6
        rising = (time >= start + 4e-6) & (time < start + 38e-6)
        ramp[(time >= start) & (time < start + 38e-6)] = 0.45
        ramp[rising] = 0.45 + slopes[code] * (time[rising] - start - 4e-6)
    write_wrdata(folder / "ramp.txt", "time", time,
                 {"v(cr)": ramp, "v(vrefl)": np.full(time.size, 0.45), "v(t1)": np.full(time.size, 0.4625)})
    if cut:
        text = (folder / "ramp.txt").read_text()
        (folder / "ramp.txt").write_text(text[:len(text) - 40])


def test_ramps_at_the_strobe(folder):
    slopes = {16: 7.8e3, 0: 4.7e3, 31: 1.05e4}
    write_ramp(folder.folder, slopes)
    found = model.ramps(folder)
    for code, slope in slopes.items():
        assert found[code] == pytest.approx(slope * 31.945e-6, rel=1e-3)


def test_cut_ramp_file_fails(folder):
    write_ramp(folder.folder, {16: 7.8e3, 0: 4.7e3, 31: 1.05e4}, cut=True)
    with pytest.raises(MeasureError):
        model.ramps(folder)


def write_loads(folder, cut=False):
    freq = np.geomspace(100, 1e8, 301)
    omega = 2j * math.pi * freq
    vectors = {
        "buffer1": 0.999 / (1 + omega / (2 * math.pi * 6e5)),
        "buffer2": 1.001 / (1 + omega / (2 * math.pi * 2.7e5)),
        "buffer1_in": omega * 53e-15,
        "buffer2_in": omega * 116e-15,
        "lead1": 1 / (156e3 + 1 / (omega * 5.2e-12)),
        "lead2": 1 / (158e3 + 1 / (omega * 5.3e-12)),
        "ramp_node": 1e-10 + omega * 0.68e-12,
        "divider": np.full(freq.size, 0.48 + 1e-5j),
    }
    write_wrdata(folder / "loads.txt", "frequency", freq, vectors)
    if cut:
        text = (folder / "loads.txt").read_text()
        (folder / "loads.txt").write_text(text[:len(text) // 2])


def test_loads_figures(folder):
    write_loads(folder.folder)
    found = model.loads_figures(folder)
    assert found["buffer1"]["gain"] == pytest.approx(0.999, rel=1e-5)
    assert found["buffer1"]["pole_hz"] == pytest.approx(6e5, rel=5e-3)
    assert found["buffer2"]["pole_hz"] == pytest.approx(2.7e5, rel=5e-3)
    assert found["buffer1_in_f"] == pytest.approx(53e-15, rel=1e-3)
    assert found["buffer2_in_f"] == pytest.approx(116e-15, rel=1e-3)
    assert found["lead_r_ohm"] == pytest.approx(157e3, rel=1e-3)
    assert found["array1_f"] == pytest.approx(5.2e-12, rel=1e-3)
    assert found["array2_f"] == pytest.approx(5.3e-12, rel=1e-3)
    assert found["ramp_node_f"] == pytest.approx(0.68e-12, rel=1e-3)
    assert found["divider"] == pytest.approx(0.48, rel=1e-6)


def test_cut_loads_file_fails(folder):
    write_loads(folder.folder, cut=True)
    with pytest.raises(MeasureError):
        model.loads_figures(folder)


def write_comparator(folder, offset):
    time = np.arange(0, model.TRIAL_START + len(model.TRIAL_LEVELS) * model.TRIAL_PERIOD + 1e-9, 0.05e-6)
    ramp = np.full(time.size, 0.6)
    decision = np.zeros(time.size)
    for index, level in enumerate(model.TRIAL_LEVELS):
        start = model.TRIAL_START + index * model.TRIAL_PERIOD
        inside = (time >= start) & (time < start + model.TRIAL_PERIOD)
        ramp[inside] = 0.7 + level
        after = inside & (time >= start + 1.6e-6)
        decision[after] = 1.2 if level > offset else 0.0
    write_wrdata(folder / "comparator.txt", "time", time,
                 {"v(cr)": ramp, "v(th)": np.full(time.size, 0.7), "v(q)": decision})


@pytest.mark.parametrize("offset, expected", [(0.3e-3, 0.375e-3), (-0.3e-3, -0.375e-3)])
def test_comparator_offset_keeps_its_sign(folder, offset, expected):
    write_comparator(folder.folder, offset)
    found, resolution = model.comparator_offset(folder)
    assert found == pytest.approx(expected, abs=1e-6)
    assert resolution == pytest.approx(0.25e-3, abs=1e-6)


def test_comparator_offset_beyond_the_levels_fails(folder):
    write_comparator(folder.folder, 5e-3)
    with pytest.raises(MeasureError, match="outside the levels"):
        model.comparator_offset(folder)


# The model's command

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def install(source):
        script = tmp_path / "run.py"
        script.write_text(source)
        monkeypatch.setattr(model, "MODEL", script)
        return script
    return install


def params_file(folder):
    path = folder.folder / "params.json"
    path.write_text(json.dumps(model.parameters(folder, loads_values(), unit_values(), replica_values())))
    return path


def test_model_f0_against_the_formula(folder, stand_in):
    stand_in(STAND_IN)
    path = params_file(folder)
    found = model.run_model(folder, path)
    params = json.loads(path.read_text())
    ramps = [gm * 0.0126 * 32e-6 / params["cr_f"] for gm in params["replica_gm_s"]]
    code = int(np.argmin(np.abs(np.array(ramps) - 0.2474)))
    gm1 = 0.48 * unit_gm(code)
    f0 = math.sqrt(0.999 * 1.001 * 2 * gm1 ** 2 / (params["c1_f"] * params["c2_f"])) / (2 * math.pi)
    assert found["code"] == code
    assert found["f0_hz"] == pytest.approx(f0, rel=1e-5)
    assert 9e3 < f0 < 11e3
    assert model.blocks.error_pct(found["f0_hz"], 1.01 * f0) == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-4)


def test_failing_model_fails(folder, stand_in):
    stand_in("import sys\nsys.exit('error: the parameter file has no c1_f')\n")
    with pytest.raises(BenchError, match="no c1_f"):
        model.run_model(folder, params_file(folder))


@pytest.mark.parametrize("printout", ["code = 17\nf0_hz = 9.9e3\n", "code = 17\ncal_cycles = 226\nf0_hz = 1e4\n"
                                      "f3db_hz = 1e4\nq = 0.7\ncalibrated\n"])
def test_garbled_model_printout_fails(folder, stand_in, printout):
    stand_in(f"print({printout!r}, end='')\n")
    with pytest.raises(BenchError, match="printout"):
        model.run_model(folder, params_file(folder))


def test_missing_model_fails(folder, monkeypatch, tmp_path):
    monkeypatch.setattr(model, "MODEL", tmp_path / "model" / "run.py")
    with pytest.raises(BenchError, match="does not exist"):
        model.run_model(folder, params_file(folder))


# The calibration deck

def test_calibration_deck_holds_the_calibration_blocks_alone(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* replica, extracted by Magic\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    deck = model.calibration_deck(Setting())
    assert CORE not in deck
    assert CORE.replace("mellow_quad_core", "calibration_core") in deck
    assert ".subckt calibration_core" in deck and "vdba" not in deck.split(".subckt calibration_core")[1]
    assert "write calibration.raw" not in deck
    assert "save v(ena) v(doned)" in deck
