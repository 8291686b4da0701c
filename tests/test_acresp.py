"""Known-answer tests of the low-pass figures."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.acresp import Response, load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
F0 = 1e4


def sweep(points_per_decade=50, start=1.3, stop=1.3e6):
    decades = math.log10(stop / start)
    return np.geomspace(start, stop, math.ceil(decades * points_per_decade - 1e-9) + 1)


def biquad(freq, q, fl=None, feedthrough=0.0):
    s = 1j * freq / F0
    h = 1 / (1 + s / q + s * s) + feedthrough
    if fl is not None:
        h = h * (1j * freq / fl) / (1 + 1j * freq / fl)
    return h


def write_ac(path, freq, *vectors, names=("v(src)", "v(out)")):
    names = names[:len(vectors)]
    lines = [" ".join(["frequency"] + [name for name in names for _ in (0, 1)])]
    for i, f in enumerate(freq):
        values = [f]
        for vector in vectors:
            values += [vector[i].real, vector[i].imag]
        lines.append("".join(f"{value: .10e} " for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.acresp", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def expected(q, fl=None, feedthrough=0.0, freq=None):
    def gain(f):
        return abs(biquad(np.array(f), q, fl, feedthrough))

    reference = gain(1e3)
    figures = {"f0_hz": F0, "q": gain(F0) / reference,
               "stop_db": 20 * math.log10(gain(1e5) / reference)}

    # Half-power points in closed form, each ignoring the other section
    power = reference ** 2
    b, c = 1 / q ** 2 - 2, 1 - 2 / power
    figures["f3db_hz"] = F0 * math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    if fl is not None:
        figures["fl_hz"] = fl * math.sqrt(power / (2 - power))
    return figures


# Known biquads

@pytest.mark.parametrize("q, fl", [(0.7071, None), (0.7071, 10.0), (2.0, None), (2.0, 15.0)])
def test_biquad_figures(tmp_path, q, fl):
    freq = sweep()
    source = 0.5 * np.exp(0.3j) * np.ones(freq.size)
    response = load(write_ac(tmp_path / "ac.txt", freq, source, source * biquad(freq, q, fl)))

    for name, value in expected(q, fl).items():
        measured = getattr(response, name)()
        if name == "stop_db":
            assert measured == pytest.approx(value, abs=0.1)
        else:
            assert measured == pytest.approx(value, rel=0.005), name
    if fl is None:
        with pytest.raises(MeasureError, match="does not fall by 3 dB between 1.3 and 1000 Hz"):
            response.fl_hz()


def test_one_vector_is_the_response(tmp_path):
    freq = sweep()
    h = biquad(freq, 0.7071, 10.0)
    one = load(write_ac(tmp_path / "one.txt", freq, h, names=("h",)))
    two = load(write_ac(tmp_path / "two.txt", freq, np.ones(freq.size), h))
    for name in ("f0_hz", "f3db_hz", "fl_hz", "stop_db", "q"):
        assert getattr(one, name)() == pytest.approx(getattr(two, name)(), rel=1e-9)


def test_rlc_deck():
    inductance, capacitance, resistance = 25.33e-3, 10e-9, 2.25e3
    coupling, bias = 1e-6, 15.9e3
    f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    q = math.sqrt(inductance / capacitance) / resistance
    fl = 1 / (2 * math.pi * bias * coupling)

    response = load(CASES / "rlc_lowpass_ac.txt")
    figures = expected(q, fl)
    assert response.f0_hz() == pytest.approx(f0, rel=0.005)
    assert response.f3db_hz() == pytest.approx(figures["f3db_hz"] * f0 / F0, rel=0.005)
    assert response.fl_hz() == pytest.approx(fl, rel=0.005)
    assert response.q() == pytest.approx(figures["q"], rel=0.005)
    assert response.stop_db() == pytest.approx(figures["stop_db"], abs=0.1)


def test_phase_anchored_at_1khz():
    # Three coupling poles lead by more than 180 deg at the sweep start, so the
    # unwrapped phase begins a turn away from the pass band.
    freq = sweep()
    coupling = ((1j * freq / 5.0) / (1 + 1j * freq / 5.0)) ** 3
    response = Response(freq, biquad(freq, 0.7071) * coupling)
    assert response.f0_hz() == pytest.approx(F0, rel=0.005)


def test_first_crossing_counts():
    # A resonance at 2 MHz brings the response back to 0 dB and 0 deg, and it
    # falls through -3 dB and -90 deg a second time above that.
    freq = sweep(stop=2e7)
    x = freq / 2e6
    resonance = (1j * x / 5) / (1 - x * x + 1j * x / 5)
    response = Response(freq, biquad(freq, 0.7071) + resonance)
    assert response.f0_hz() == pytest.approx(F0, rel=0.005)
    assert response.f3db_hz() == pytest.approx(expected(0.7071)["f3db_hz"], rel=0.005)


# Worst stopband point in both orders

def test_stopband_highest_at_its_start():
    freq = sweep()
    response = Response(freq, biquad(freq, 0.7071))
    assert response.gain_db[-1] < response.stop_db() - 10
    assert response.stop_db() == pytest.approx(expected(0.7071)["stop_db"], abs=0.1)


def test_stopband_highest_at_its_end():
    # Feedthrough of -34 dB cancels the filter's -(f0/f)^2 near 70 kHz, and above
    # that the response climbs back toward the feedthrough.
    freq = sweep()
    response = Response(freq, biquad(freq, 0.7071, feedthrough=0.02))
    highest = 20 * math.log10(abs(biquad(freq[-1], 0.7071, feedthrough=0.02))
                              / abs(biquad(1e3, 0.7071, feedthrough=0.02)))
    assert highest > expected(0.7071, feedthrough=0.02)["stop_db"] + 3
    assert response.stop_db() == pytest.approx(highest, abs=0.1)


# Responses that must not give a figure

def test_source_and_output_swapped(tmp_path):
    freq = sweep()
    path = write_ac(tmp_path / "swapped.txt", freq, biquad(freq, 0.7071), np.ones(freq.size))
    with pytest.raises(MeasureError, match="does not reach -90 deg"):
        load(path).f0_hz()
    with pytest.raises(MeasureError, match="does not fall by 3 dB"):
        load(path).f3db_hz()
    result = run_cli(path)
    assert result.returncode == 1 and result.stderr.startswith("error: ")
    assert result.stdout == ""


def test_inverted_output():
    freq = sweep()
    with pytest.raises(MeasureError, match="phase at 1 kHz is 17"):
        Response(freq, -biquad(freq, 0.7071)).f0_hz()


@pytest.mark.parametrize("start, stop, figure, message", [
    (2e3, 1e6, "f0_hz", "does not contain 1 kHz"),
    (1.3, 500.0, "stop_db", "does not contain 1 kHz"),
    (1.3, 5e3, "f0_hz", "does not reach -90 deg between 1000 and 5000 Hz"),
    (1.3, 5e3, "f3db_hz", "does not fall by 3 dB"),
    (1.3, 5e4, "stop_db", "below 100 kHz"),
    (1.3, 5e3, "q", "does not reach -90 deg"),
])
def test_sweep_too_short(start, stop, figure, message):
    freq = sweep(start=start, stop=stop)
    with pytest.raises(MeasureError, match=message):
        getattr(Response(freq, biquad(freq, 0.7071, 10.0)), figure)()


def test_coarse_sweep_refused():
    freq = sweep(points_per_decade=20)
    with pytest.raises(MeasureError, match="points per decade"):
        Response(freq, biquad(freq, 2.0))


# Command line

def test_cli_prints_chosen_figures():
    result = run_cli(CASES / "rlc_lowpass_ac.txt", "--figures", "stop_db,f0_hz")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["stop_db", "f0_hz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-40.0, abs=0.1)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(1e4, rel=0.005)


def test_cli_unknown_figure():
    result = run_cli(CASES / "rlc_lowpass_ac.txt", "--figures", "f0_hz,gain")
    assert result.returncode == 1
    assert "error: unknown figure 'gain'" in result.stderr
