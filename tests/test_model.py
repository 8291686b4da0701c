"""Known-answer tests of the real-number model, its parameter file and its measurements."""

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import parameters as model_parameters
from model.parameters import ParameterError, Parameters, describing_function, static_curve
from model.simulation import (OUTPUT_DELAY_STEPS, ModelError, calibrate_and_measure, filter_figures,
                              frequency_response, read_tones, sweep)

ROOT = Path(__file__).resolve().parents[1]
HAND_MADE = ROOT / "tests" / "cases" / "model_params_tt.json"


def hand_made():
    return json.loads(HAND_MADE.read_text())


def analytic_response(params, code, freq):
    """The model's equations in the Laplace domain: each Z node is R + 1/sC against the units'
    output conductance, each buffer a gain behind one pole."""
    s = 2j * math.pi * np.asarray(freq)

    def node(capacitance, conductance):
        impedance = params.lead_r_ohm + 1 / (s * capacitance)
        return impedance / (1 + conductance * impedance)

    def buffer(settings):
        return settings["gain"] / (1 + s / (2 * math.pi * settings["pole_hz"]))

    gm = params.unit_gm_s[code]
    gout = params.unit_gout_s[code]
    first = buffer(params.buffer1) * node(params.c1_f, gout) * params.divider * gm
    second = buffer(params.buffer2) * node(params.c2_f, 2 * gout) * params.divider * 2 * gm
    return first * second / (1 + second + first * second)


# Model runs

def test_ideal_filter_meets_the_formula(tmp_path):
    data = hand_made()
    data["lead_r_ohm"] = 0.0
    data["unit_gout_s"] = [0.0] * 32
    # buffers fast against f0 but slow against the 50 MHz step rate
    data["buffer1"] = data["buffer2"] = {"gain": 1.0, "pole_hz": 10e6}
    params = Parameters(data)
    figures = calibrate_and_measure(params, tmp_path)

    code = figures["code"]
    assert code == params.nearest_code()[0] == 11
    gm1 = params.unit_gm_s[code]
    gm2 = 2 * gm1
    a = params.divider
    f0 = math.sqrt(a * a * gm1 * gm2 / (params.c1_f * params.c2_f)) / (2 * math.pi)
    q = math.sqrt(gm1 * params.c2_f / (gm2 * params.c1_f))
    assert figures["f0_hz"] == pytest.approx(f0, rel=3e-3)
    assert figures["q"] == pytest.approx(q, rel=1e-2)
    assert 225 < figures["cal_cycles"] < 228


def test_model_matches_its_equations(tmp_path):
    params = Parameters(hand_made())
    figures = calibrate_and_measure(params, tmp_path)
    from measure import acresp

    freq = sweep()
    expected = acresp.Response(freq, analytic_response(params, figures["code"], freq))
    assert figures["f0_hz"] == pytest.approx(expected.f0_hz(), rel=1e-3)
    assert figures["f3db_hz"] == pytest.approx(expected.f3db_hz(), rel=1e-3)
    assert figures["q"] == pytest.approx(expected.q(), rel=2e-3)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "run.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_run_prints_its_figures(tmp_path):
    done = run_cli(HAND_MADE, "--work", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["code", "cal_cycles", "f0_hz", "f3db_hz", "q"]
    assert figures["code"] == "11"
    assert 9000 < float(figures["f0_hz"]) < 9500


def broken_files():
    good = hand_made()
    cases = {}

    def variant(name, change):
        data = copy.deepcopy(good)
        change(data)
        cases[name] = json.dumps(data)

    variant("missing key", lambda data: data.pop("c2_f"))
    variant("short table", lambda data: data["unit_gm_s"].pop())
    variant("text value", lambda data: data.__setitem__("divider", "0.49"))
    variant("negative capacitor", lambda data: data.__setitem__("c1_f", -5e-12))
    variant("falling amplitudes", lambda data: data["unit_compression"]["amplitudes_v"].reverse())
    variant("ratio not 1 at the start", lambda data: data["unit_compression"]["ratio"][0].__setitem__(0, 0.8))
    variant("buffer without pole", lambda data: data["buffer2"].pop("pole_hz"))
    text = HAND_MADE.read_text()
    cases["not a number"] = text.replace('"step_v": ', '"step_v": NaN, "x": ', 1)
    cases["truncated"] = text[:len(text) // 2]
    cases["garbled"] = text.replace(":", ";", 3)
    cases["empty"] = ""
    return cases


def test_bad_parameter_files_fail(tmp_path):
    for name, text in broken_files().items():
        path = tmp_path / f"{name.replace(' ', '_')}.json"
        path.write_text(text)
        with pytest.raises(ParameterError):
            model_parameters.load(path)

    done = run_cli(tmp_path / "truncated.json")
    assert done.returncode != 0
    assert "error:" in done.stderr and "not valid JSON" in done.stderr
    assert "f0_hz" not in done.stdout

    done = run_cli(tmp_path / "missing_key.json")
    assert done.returncode != 0 and "c2_f" in done.stderr

    done = run_cli(tmp_path / "no_such_file.json")
    assert done.returncode != 0 and "no such parameter file" in done.stderr


# Compression

TANH_KNEE_V = 0.1276
AMPLITUDES = [0.005, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3]


def tanh_ratio(amplitude):
    angle = (np.arange(20000) + 0.5) * (math.pi / 2) / 20000
    curve = TANH_KNEE_V * np.tanh(amplitude * np.sin(angle) / TANH_KNEE_V)
    return float(2 * np.mean(curve * np.sin(angle)) / amplitude)


def test_static_curve_of_a_pair_is_tanh():
    ratio = [tanh_ratio(amplitude) for amplitude in AMPLITUDES]
    nodes, gains = static_curve(AMPLITUDES, ratio)
    assert nodes[0] == 0.0 and gains[0] == 1.0
    levels = np.array(nodes[1:]) * np.array(gains[1:])
    expected = TANH_KNEE_V * np.tanh(np.array(AMPLITUDES) / TANH_KNEE_V)
    assert np.allclose(levels, expected, rtol=1e-2)
    assert np.allclose(levels[:5], expected[:5], rtol=1e-3)

    # the curve gives back the measured compression, relative to its first amplitude
    for amplitude, value in zip(AMPLITUDES, ratio):
        got = describing_function(nodes, gains, amplitude) / describing_function(nodes, gains, AMPLITUDES[0])
        assert got == pytest.approx(value / ratio[0], abs=2e-4)


def test_flat_ratio_is_a_straight_line():
    nodes, gains = static_curve([0.01, 0.1, 0.5], [1.0, 1.0, 1.0])
    assert gains == pytest.approx([1.0] * 4)


# Response measurement

def second_order_step(f0, q, time_step, count, delay_steps=0):
    """Exact step response of 1 / (s^2/w0^2 + s/(w0 q) + 1), sampled and delayed by whole steps."""
    w0 = 2 * math.pi * f0
    alpha = w0 / (2 * q)
    wd = math.sqrt(w0 * w0 - alpha * alpha)
    t = (np.arange(count) - delay_steps) * time_step
    y = 1 - np.exp(-alpha * t) * (np.cos(wd * t) + alpha / wd * np.sin(wd * t))
    return np.where(t >= 0, y, 0.0)


def test_frequency_response_of_a_first_order_step():
    tau = 16e-6
    time_step = 20e-9
    samples = 1 - np.exp(-np.arange(1, 40000) * time_step / tau)
    samples = np.concatenate(([0.0], samples))
    corner = 1 / (2 * math.pi * tau)
    h = frequency_response(samples * 2e-3, 2e-3, time_step, [corner, 10 * corner])
    assert abs(h[0]) == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert math.degrees(np.angle(h[0])) == pytest.approx(-45, abs=0.05)
    assert math.degrees(np.angle(h[1])) == pytest.approx(-math.degrees(math.atan(10)), abs=0.05)


def test_filter_figures_of_a_known_biquad():
    time_step = 20e-9
    for f0, q in ((10e3, 1 / math.sqrt(2)), (7e3, 0.9)):
        samples = second_order_step(f0, q, time_step, 60000, OUTPUT_DELAY_STEPS)
        figures = filter_figures(1e-3 * samples, 1e-3, time_step)
        assert figures["f0_hz"] == pytest.approx(f0, rel=1e-3)
        # Q and the -3 dB point are read against the gain at 1 kHz
        reference = 1e3 / f0
        passband = 1 / abs(1 - reference ** 2 + 1j * reference / q)
        assert figures["q"] == pytest.approx(q / passband, rel=2e-3)
        w = np.linspace(0.5, 2, 200001)
        gain = 1 / np.abs(1 - w * w + 1j * w / q) / passband
        assert figures["f3db_hz"] == pytest.approx(f0 * w[np.argmin(np.abs(gain - 1 / math.sqrt(2)))], rel=2e-3)

    # an inverted step is no low-pass, and a response cut before it settles has no spectrum
    with pytest.raises(MeasureError):
        filter_figures(-second_order_step(10e3, 0.7, time_step, 60000), 1e-3, time_step)
    with pytest.raises(MeasureError):
        filter_figures(second_order_step(10e3, 0.7, time_step, 3000), 1.0, time_step)
    with pytest.raises(MeasureError):
        frequency_response([0.0, np.nan, 1.0], 1.0, time_step, [1e3])


# Tone files

def tone_text(rows=4):
    lines = ["tone 0 amplitude_v 7.5e-02 frequency_hz 2.0e+03"]
    lines += [f"{i * 1e-7:.9e} {0.01 * i:.12e} {0.02 * i:.12e}" for i in range(rows)]
    lines.append("end 0 beyond_curve_steps 3")
    return "\n".join(lines) + "\n"


def test_tone_file_is_read_strictly(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text(tone_text())
    tones = read_tones(path)
    assert len(tones) == 1 and tones[0]["rows"].shape == (4, 3) and tones[0]["beyond_curve_steps"] == 3

    path.write_text(tone_text().rsplit("end", 1)[0])
    with pytest.raises(ModelError, match="cut"):
        read_tones(path)
    path.write_text(tone_text().replace("2.000000000000e-02", "2.0e-02 oops"))
    with pytest.raises(ModelError):
        read_tones(path)
