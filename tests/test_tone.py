"""Known-answer tests of the tone THD and gain."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.tone import analyse, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQ = 2e3
START = 5e-4
AMPLITUDE = 75e-3
GAIN_DB = -3.7

# Output harmonics in dBc with their phases in degrees. The 10th lies just
# outside the default 9 harmonics and is large, so it shows an off-by-one.
HARMONICS = {2: (-50, 40), 3: (-45, -30), 9: (-60, 10), 10: (-40, 75)}


def uneven_time(stop, largest_step=3e-6, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1 * largest_step, largest_step, int(2 * stop / largest_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def waveforms(time):
    omega = 2 * math.pi * FREQ
    source = 0.6 + AMPLITUDE * np.sin(omega * time) + 1e-3 * np.sin(2 * omega * time)
    amplitude = AMPLITUDE * 10 ** (GAIN_DB / 20)
    output = 0.55 + amplitude * np.sin(omega * time + 0.4)
    for order, (dbc, phase) in HARMONICS.items():
        output += amplitude * 10 ** (dbc / 20) * np.sin(order * omega * time + math.radians(phase))

    # A start-up burst that ends before the window
    output += np.where(time < 4e-4, 0.3 * np.sin(2 * math.pi * 7e3 * time), 0.0)
    return source, output


def expected_thd(highest):
    power = sum(10 ** (dbc / 10) for order, (dbc, _) in HARMONICS.items() if order <= highest)
    return 10 * math.log10(power)


def write_tran(path, time, *vectors):
    lines = [" ".join(["time", "v(src)", "v(out)", "v(extra)"][:len(vectors) + 1])]
    for row in zip(time, *vectors):
        lines.append("".join(f"{value: .10e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(path, *options):
    return subprocess.run([sys.executable, "-m", "measure.tone", str(path), *options],
                          cwd=ROOT, capture_output=True, text=True)


# Known tones

@pytest.mark.parametrize("harmonics", [9, 3, 10])
def test_known_harmonics_and_gain(harmonics):
    # 4.7 periods follow the start, of which 4 are used
    time = uneven_time(START + 4.7 / FREQ)
    figures = analyse(time, *waveforms(time), FREQ, START, harmonics)
    assert figures["thd_dbc"] == pytest.approx(expected_thd(harmonics), abs=0.2)
    assert figures["tone_gain_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(HARMONICS[2][0], abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(HARMONICS[3][0], abs=0.05)

    # output DC 0.55 V against the source's 0.6 V
    assert figures["offset_mv"] == pytest.approx(-50, abs=0.01)


def test_rlc_deck():
    inductance, capacitance, resistance, buffer = 25.33e-3, 10e-9, 2.25e3, 0.8
    harmonics = {1: 75e-3, 2: 0.23717e-3, 3: 0.42175e-3}

    def gain(f):
        s = 2j * math.pi * f
        return abs(buffer / (1 + s * resistance * capacitance + s * s * inductance * capacitance))

    output = {order: size * gain(order * FREQ) for order, size in harmonics.items()}
    thd = 20 * math.log10(math.hypot(output[2], output[3]) / output[1])

    figures = load(CASES / "rlc_lowpass_tone.txt", FREQ, START)
    assert figures["thd_dbc"] == pytest.approx(thd, abs=0.2)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(gain(FREQ)), abs=0.01)


def test_cli_prints_every_figure(tmp_path):
    time = uneven_time(START + 3 / FREQ)
    path = write_tran(tmp_path / "tone.txt", time, *waveforms(time))
    result = run_cli(path, "--freq", "2000", "--start", "5e-4")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["thd_dbc", "hd2_dbc", "hd3_dbc", "tone_gain_db", "offset_mv"]
    assert float(figures["thd_dbc"]) == pytest.approx(expected_thd(9), abs=0.2)
    assert float(figures["tone_gain_db"]) == pytest.approx(GAIN_DB, abs=0.01)


# Waveforms that must not give a figure

@pytest.mark.parametrize("first, stop, options, message", [
    (0.0, START + 1.9 / FREQ, [], "1.90 periods after"),
    (6e-4, START + 4 / FREQ, [], "after the window start"),
    (0.0, START + 4 / FREQ, ["--harmonics", "1"], "at least 2 harmonics"),
    (0.0, START + 4 / FREQ, ["--freq", "0"], "must be positive"),
])
def test_window_faults(tmp_path, first, stop, options, message):
    time = uneven_time(stop)
    time = time[time >= first]
    path = write_tran(tmp_path / "tone.txt", time, *waveforms(time))
    arguments = {"--freq": "2000", "--start": "5e-4", "--harmonics": "9"}
    arguments.update(zip(options[::2], options[1::2]))

    with pytest.raises(MeasureError, match=message):
        load(path, float(arguments["--freq"]), float(arguments["--start"]), int(arguments["--harmonics"]))
    result = run_cli(path, *[item for pair in arguments.items() for item in pair])
    assert result.returncode == 1
    assert result.stderr.startswith("error: ") and message in result.stderr
    assert result.stdout == ""


def test_coarse_time_step():
    time = uneven_time(START + 4 / FREQ, largest_step=8e-6)
    with pytest.raises(MeasureError, match="time step reaches"):
        analyse(time, *waveforms(time), FREQ, START)


def test_vector_count(tmp_path):
    time = uneven_time(START + 4 / FREQ)
    source, output = waveforms(time)
    path = write_tran(tmp_path / "three.txt", time, source, output, output)
    with pytest.raises(MeasureError, match="3 vectors"):
        load(path, FREQ, START)
    assert run_cli(path, "--freq", "2000", "--start", "5e-4").returncode == 1
