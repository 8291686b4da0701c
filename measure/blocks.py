"""Figures of single blocks for the real-number model, and the model's own printout."""

import math
import re

import numpy as np

from measure import MeasureError

PHASE_POINTS = 512
HALF_POWER = 1 / math.sqrt(2)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _series(name, values, size=None):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if size is not None and array.size != size:
        raise MeasureError(f"{name} has {array.size} points where {size} are expected")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _rising(name, values):
    array = _series(name, values).astype(float)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} does not rise at every point")
    return array


def compression(drive, current, amplitudes):
    """Transconductance at each sine amplitude, as the fundamental of the current over the
    amplitude, from a DC transfer curve. Returns the transconductances and their ratios to
    the first one."""
    drive = _rising("the drive", drive)
    current = _series("the current", current, drive.size).astype(float)
    amplitudes = _rising("the amplitudes", amplitudes)
    if amplitudes[0] <= 0:
        raise MeasureError(f"the amplitudes must be positive, not {amplitudes[0]:g}")
    reach = min(-drive[0], drive[-1])
    if amplitudes[-1] > reach:
        raise MeasureError(f"an amplitude of {amplitudes[-1]:g} V needs a sweep to +-{amplitudes[-1]:g} V, "
                           f"and this one reaches +-{reach:g} V")

    phase = 2 * math.pi * (np.arange(PHASE_POINTS) + 0.5) / PHASE_POINTS
    sine = np.sin(phase)
    fundamental = np.array([2 * np.mean(np.interp(amplitude * sine, drive, current) * sine)
                            for amplitude in amplitudes])
    transconductance = fundamental / amplitudes
    if transconductance[0] <= 0:
        raise MeasureError("the current falls as the drive rises, so the drive or the current has the wrong sign")
    return transconductance, transconductance / transconductance[0]


def _log_interp(freq, values, at_hz, what):
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{what} at {at_hz:g} Hz lies outside the sweep from {freq[0]:g} to {freq[-1]:g} Hz")
    log_freq = np.log(freq)
    return np.interp(math.log(at_hz), log_freq, values.real) + 1j * np.interp(math.log(at_hz), log_freq, values.imag)


def _sweep(freq, response):
    freq = _rising("the frequencies", freq)
    if freq[0] <= 0:
        raise MeasureError(f"the sweep starts at {freq[0]:g} Hz")
    return freq, _series("the response", response, freq.size).astype(complex)


def at(freq, response, at_hz):
    """A complex response at one frequency of its sweep, interpolated over log frequency."""
    freq, response = _sweep(freq, response)
    return complex(_log_interp(freq, response, at_hz, "the response"))


def gain_and_pole(freq, response, reference_hz=1e3):
    """|H| at the reference frequency, and the first frequency above it where |H| has
    fallen 3 dB below that."""
    freq, response = _sweep(freq, response)
    magnitude = np.abs(response)
    gain = abs(_log_interp(freq, magnitude.astype(complex), reference_hz, "the gain"))
    if gain == 0:
        raise MeasureError("the gain is zero at the reference frequency")
    above = freq > reference_hz
    log_freq = np.insert(np.log(freq[above]), 0, math.log(reference_hz))
    level = np.insert(magnitude[above], 0, gain) / gain
    falls = np.flatnonzero((level[:-1] > HALF_POWER) & (level[1:] <= HALF_POWER))
    if falls.size == 0:
        raise MeasureError(f"the gain does not fall by 3 dB between {reference_hz:g} and {freq[-1]:g} Hz")
    i = falls[0]
    # straight line in dB over log frequency between the two points
    low, high = 20 * np.log10(level[i:i + 2])
    fraction = (low - 20 * math.log10(HALF_POWER)) / (low - high)
    return gain, float(np.exp(log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i])))


def capacitance(freq, admittance, at_hz):
    """Capacitance of a node from its admittance, Im(Y)/omega."""
    freq, admittance = _sweep(freq, admittance)
    value = _log_interp(freq, admittance, at_hz, "the admittance").imag / (2 * math.pi * at_hz)
    if value <= 0:
        raise MeasureError(f"the admittance at {at_hz:g} Hz is not capacitive")
    return float(value)


def series_rc(freq, admittance, at_hz):
    """Resistance and capacitance of a series RC branch from its admittance."""
    freq, admittance = _sweep(freq, admittance)
    value = _log_interp(freq, admittance, at_hz, "the admittance")
    if value == 0:
        raise MeasureError(f"the admittance is zero at {at_hz:g} Hz")
    impedance = 1 / value
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasureError(f"the branch at {at_hz:g} Hz is no series RC (Z = {impedance:.4g} Ohm)")
    return float(impedance.real), float(-1 / (2 * math.pi * at_hz * impedance.imag))


def window_mean(time, wave, start, stop):
    """Time average of a transient waveform from start to stop, with the ends interpolated."""
    time = _rising("the time", time)
    wave = _series("the waveform", wave, time.size).astype(float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def threshold(levels, decisions):
    """Input level at which a comparator turns from low to high decisions: the middle between
    the highest level decided low and the lowest decided high."""
    levels = _series("the levels", levels).astype(float)
    decisions = _series("the decisions", decisions, levels.size)
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("every decision must be 0 or 1")
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("two trials have the same level")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError(f"the threshold lies outside the levels tried, {levels[0]:g} to {levels[-1]:g}")
    turn = int(np.argmax(decisions))
    if np.any(decisions[turn:] != 1):
        raise MeasureError("the decisions do not rise with the level, so the comparator is not settled")
    return float((levels[turn - 1] + levels[turn]) / 2), float(levels[turn] - levels[turn - 1])


def error_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
        raise MeasureError(f"no error can be taken of {value:g} against {reference:g}")
    return abs(value - reference) / reference * 100


def figures(text, names):
    """Values of a printout where every line reads 'name = number'. Each name asked for must
    be there exactly once, and any other line is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise MeasureError(f"line {number} is not 'name = number': {line.strip()!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"line {number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"line {number}: {name} is {word}")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not printed")
    return {name: found[name] for name in names}
