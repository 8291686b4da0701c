"""Known-answer tests of the block figures that the model bench takes."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.blocks import (at, capacitance, compression, error_pct, figures, gain_and_pole, series_rc, threshold,
                            window_mean)

DRIVE = np.linspace(-0.3, 0.3, 301)
AMPLITUDES = [0.001, 0.01, 0.05, 0.1, 0.2]


def sweep(start=100.0, stop=1e8, per_decade=50):
    return np.geomspace(start, stop, int(round(math.log10(stop / start) * per_decade)) + 1)


def fundamental(curve, amplitude, points=200001):
    # reference without interpolation: the curve itself on a fine phase grid
    phase = np.linspace(0, 2 * math.pi, points)
    values = curve(amplitude * np.sin(phase)) * np.sin(phase)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(phase)) / 2 / math.pi)


# Transconductance and compression

def test_linear_source_gives_its_gm_at_every_amplitude():
    gm = 4.7e-7
    transconductance, ratio = compression(DRIVE, 2e-9 + gm * DRIVE, AMPLITUDES)
    assert transconductance == pytest.approx(gm, rel=1e-9)
    assert ratio == pytest.approx(1.0, rel=1e-9)


def test_tanh_compression():
    scale, peak = 0.06, 15e-9
    transconductance, ratio = compression(DRIVE, peak * np.tanh(DRIVE / scale), AMPLITUDES)
    expected = [fundamental(lambda v: peak * np.tanh(v / scale), amplitude) / amplitude for amplitude in AMPLITUDES]
    assert transconductance == pytest.approx(expected, rel=2e-3)
    assert ratio[0] == 1.0
    assert ratio[-1] == pytest.approx(expected[-1] / expected[0], rel=2e-3)
    assert ratio[-1] < 0.4


def test_cubic_compression_in_closed_form():
    gm, cubic = 5e-7, 4.0
    _, ratio = compression(DRIVE, gm * (DRIVE - cubic * DRIVE ** 3), [0.001, 0.1])
    assert ratio[1] == pytest.approx((1 - 0.75 * cubic * 0.1 ** 2) / (1 - 0.75 * cubic * 0.001 ** 2), rel=1e-3)


def test_falling_current_is_a_sign_error():
    with pytest.raises(MeasureError, match="wrong sign"):
        compression(DRIVE, -4.7e-7 * DRIVE, AMPLITUDES)


def test_reversed_sweep_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        compression(DRIVE[::-1], 4.7e-7 * DRIVE[::-1], AMPLITUDES)


def test_amplitude_beyond_the_sweep_fails():
    with pytest.raises(MeasureError, match="needs a sweep"):
        compression(DRIVE, 4.7e-7 * DRIVE, [0.01, 0.4])


@pytest.mark.parametrize("fault", ["nan", "short"])
def test_garbled_curve_fails(fault):
    current = 4.7e-7 * DRIVE
    if fault == "nan":
        current[100] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        compression(DRIVE, current, AMPLITUDES)


# Buffer gain and pole

@pytest.mark.parametrize("pole", [250e3, 500e3])
def test_single_pole_follower(pole):
    freq = sweep()
    gain, found = gain_and_pole(freq, 0.97 / (1 + 1j * freq / pole))
    reference = 0.97 / math.sqrt(1 + (1e3 / pole) ** 2)
    assert gain == pytest.approx(reference, rel=1e-6)
    # |H| = |H(1 kHz)| / sqrt(2) in closed form
    expected = pole * math.sqrt(2 * (1 + (1e3 / pole) ** 2) - 1)
    assert found == pytest.approx(expected, rel=2e-3)


def test_gain_that_never_falls_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="does not fall"):
        gain_and_pole(freq, np.ones(freq.size))


def test_reference_outside_the_sweep_fails():
    freq = sweep(start=2e3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        gain_and_pole(freq, 1 / (1 + 1j * freq / 3e5))


# Capacitance and the phase-lead branch

def test_node_capacitance():
    freq = sweep()
    admittance = 1e-10 + 2j * math.pi * freq * 0.68e-12
    assert capacitance(freq, admittance, 1e4) == pytest.approx(0.68e-12, rel=1e-3)
    assert at(freq, admittance, 1e4).real == pytest.approx(1e-10, rel=1e-6)


def test_series_rc():
    freq = sweep()
    admittance = 1 / (160e3 + 1 / (2j * math.pi * freq * 5.2e-12))
    resistance, capacity = series_rc(freq, admittance, 1e4)
    assert resistance == pytest.approx(160e3, rel=1e-3)
    assert capacity == pytest.approx(5.2e-12, rel=1e-3)


def test_inductive_or_resistive_branch_fails():
    freq = sweep()
    with pytest.raises(MeasureError, match="not capacitive"):
        capacitance(freq, 1e-6 / (2j * math.pi * freq), 1e4)
    with pytest.raises(MeasureError, match="no series RC"):
        series_rc(freq, np.full(freq.size, 1e-6 + 0j), 1e4)


# Window means and the comparator threshold

def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.concatenate(([0.0, 1e-5], np.random.default_rng(3).uniform(0, 1e-5, 200))))
    wave = 2.0 + 1e5 * time
    assert window_mean(time, wave, 2.05e-6, 3.95e-6) == pytest.approx(2.0 + 1e5 * 3e-6, rel=1e-12)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-5, 11)
    with pytest.raises(MeasureError, match="not inside the run"):
        window_mean(time, time, 5e-6, 2e-5)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 0, 4, 1, 3, 2]])
def test_threshold_in_any_order(order):
    levels = np.array([-2e-3, -1e-3, 0.0, 0.5e-3, 1e-3, 2e-3])
    decisions = np.array([0, 0, 0, 1, 1, 1])
    middle, step = threshold(levels[order], decisions[order])
    assert middle == pytest.approx(0.25e-3)
    assert step == pytest.approx(0.5e-3)


@pytest.mark.parametrize("decisions, message", [
    ([0, 1, 0, 1], "do not rise"),
    ([0, 0, 0, 0], "outside the levels"),
    ([1, 1, 1, 1], "outside the levels"),
    ([0, 2, 1, 1], "0 or 1"),
])
def test_bad_decisions_fail(decisions, message):
    with pytest.raises(MeasureError, match=message):
        threshold([-1e-3, 0.0, 1e-3, 2e-3], decisions)


# Model against transistors

@pytest.mark.parametrize("model, transistor, expected", [
    (10100.0, 10000.0, 1.0),
    (9900.0, 10000.0, 1.0),
    (10000.0, 9900.0, 100 / 99),
])
def test_error_percentage_both_ways(model, transistor, expected):
    assert error_pct(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("value, reference", [(1e4, 0.0), (math.nan, 1e4), (1e4, -1.0)])
def test_error_percentage_without_a_reference_fails(value, reference):
    with pytest.raises(MeasureError):
        error_pct(value, reference)


def test_printout_is_read():
    text = "code = 17\ncal_cycles = 226\nf0_hz = 9.87e3\n\nf3db_hz = 9.9e3\nq = 0.705\n"
    assert figures(text, ["code", "f0_hz", "q"]) == {"code": 17, "f0_hz": 9870.0, "q": 0.705}


@pytest.mark.parametrize("text, message", [
    ("code = 17\nf0_hz = 9.87e3\n", "q not printed"),
    ("code = 17\nf0_hz = 9.87e3\nq = 0.7\nsome note\n", "not 'name = number'"),
    ("code = 17\nf0_hz = nan\nq = 0.7\n", "f0_hz is nan"),
    ("code = 17\nf0_hz = 9.8x3\nq = 0.7\n", "not a number"),
    ("code = 17\ncode = 18\nf0_hz = 1e4\nq = 0.7\n", "printed twice"),
    ("", "not printed"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        figures(text, ["code", "f0_hz", "q"])
