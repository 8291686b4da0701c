"""Block parameters of the real-number model: reading, checking and the SystemVerilog package."""

import json
import math
from copy import deepcopy
from pathlib import Path

import numpy as np

CODES = 32
TABLES = ("unit_gm_s", "unit_gout_s", "replica_gm_s")
SCALARS = ("clock_period_s", "divider", "c1_f", "c2_f", "cr_f", "lead_r_ohm", "step_v",
           "threshold_v", "comparator_offset_v", "ibias_a")
POSITIVE = ("clock_period_s", "divider", "c1_f", "c2_f", "cr_f", "step_v", "threshold_v", "ibias_a")
BUFFERS = ("buffer1", "buffer2")

# Steps of the model's time base in one clock period
STEPS_PER_CLOCK = 50

# Grid of the describing-function integral, in quarter-period angle
ANGLE_POINTS = 4096


class ParameterError(Exception):
    """A parameter file that is missing, garbled or out of range."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value!r})")
    return float(value)


def _numbers(value, name, length=None):
    if not isinstance(value, list):
        raise ParameterError(f"{name} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name} holds {len(value)} values, where {length} are needed")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def _field(table, key, where):
    if key not in table:
        raise ParameterError(f"{where} has no key {key!r}")
    return table[key]


class Parameters:
    """Checked contents of one parameter file, in SI units."""

    def __init__(self, data, source="parameters"):
        if not isinstance(data, dict):
            raise ParameterError(f"{source}: the file must hold one JSON object")
        self.source = source
        corner = _field(data, "corner", source)
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"{source}: corner must be a non-empty name")
        self.corner = corner

        for key in SCALARS:
            setattr(self, key, _number(_field(data, key, source), key))
        for key in POSITIVE:
            if getattr(self, key) <= 0:
                raise ParameterError(f"{key} must be positive, not {getattr(self, key):g}")
        if self.lead_r_ohm < 0:
            raise ParameterError(f"lead_r_ohm must not be negative, not {self.lead_r_ohm:g}")
        if not 0 < self.divider <= 1:
            raise ParameterError(f"divider must lie in (0, 1], not {self.divider:g}")
        if not 1e-7 <= self.clock_period_s <= 1e-5:
            raise ParameterError(f"clock_period_s of {self.clock_period_s:g} s is outside 0.1 to 10 us")

        for key in TABLES:
            values = _numbers(_field(data, key, source), key, CODES)
            if key == "unit_gout_s":
                if min(values) < 0:
                    raise ParameterError(f"{key} holds a negative conductance")
            elif min(values) <= 0:
                raise ParameterError(f"{key} holds a transconductance that is not positive")
            setattr(self, key, values)

        for key in BUFFERS:
            buffer = _field(data, key, source)
            if not isinstance(buffer, dict):
                raise ParameterError(f"{key} must be an object with gain and pole_hz")
            gain = _number(_field(buffer, "gain", key), f"{key}.gain")
            pole = _number(_field(buffer, "pole_hz", key), f"{key}.pole_hz")
            if gain <= 0 or pole <= 0:
                raise ParameterError(f"{key} needs a positive gain and pole_hz")
            setattr(self, key, {"gain": gain, "pole_hz": pole})

        self._read_compression(_field(data, "unit_compression", source))

    def _read_compression(self, table):
        if not isinstance(table, dict):
            raise ParameterError("unit_compression must be an object with amplitudes_v, codes and ratio")
        amplitudes = _numbers(_field(table, "amplitudes_v", "unit_compression"), "unit_compression.amplitudes_v")
        if len(amplitudes) < 2:
            raise ParameterError("unit_compression.amplitudes_v needs at least two amplitudes")
        if amplitudes[0] <= 0 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
            raise ParameterError("unit_compression.amplitudes_v must be positive and rising")

        codes = _field(table, "codes", "unit_compression")
        if not isinstance(codes, list) or not codes:
            raise ParameterError("unit_compression.codes must be a non-empty list of codes")
        for index, code in enumerate(codes):
            if (isinstance(code, bool) or not isinstance(code, (int, float)) or not math.isfinite(code)
                    or code != int(code) or not 0 <= code < CODES):
                raise ParameterError(f"unit_compression.codes[{index}] must be a code from 0 to 31, not {code!r}")
        codes = [int(code) for code in codes]
        if any(b <= a for a, b in zip(codes, codes[1:])):
            raise ParameterError("unit_compression.codes must be rising")

        ratio = _field(table, "ratio", "unit_compression")
        if not isinstance(ratio, list) or len(ratio) != len(codes):
            raise ParameterError(f"unit_compression.ratio needs one list for each of the {len(codes)} codes")
        rows = [_numbers(row, f"unit_compression.ratio[{index}]", len(amplitudes)) for index, row in enumerate(ratio)]
        for index, row in enumerate(rows):
            if min(row) <= 0:
                raise ParameterError(f"unit_compression.ratio[{index}] holds a ratio that is not positive")
            # The first amplitude is the small-signal reference, so its ratio is 1.
            if abs(row[0] - 1) > 0.01:
                raise ParameterError(f"unit_compression.ratio[{index}] starts at {row[0]:g}, where 1.0 is expected "
                                     "at the smallest amplitude")

        self.compression_amplitudes = amplitudes
        self.compression_codes = codes
        self.compression_ratio = rows

    def scaled(self, factor):
        """The same blocks with every tail and bias current multiplied by factor.

        Weak inversion makes gm, output conductance and the buffers' bandwidth proportional to
        current, so all of them scale; compression, divider, gains and capacitances stay."""
        if not (math.isfinite(factor) and factor > 0):
            raise ParameterError(f"a current scale must be positive, not {factor!r}")
        copy = deepcopy(self)
        for key in TABLES:
            setattr(copy, key, [value * factor for value in getattr(self, key)])
        for key in BUFFERS:
            getattr(copy, key)["pole_hz"] *= factor
        copy.ibias_a = self.ibias_a * factor
        return copy

    @property
    def time_step(self):
        return self.clock_period_s / STEPS_PER_CLOCK

    def ramp(self, code):
        """Replica ramp above vrefl after 32 clock periods at a trial code."""
        return self.replica_gm_s[code] * self.step_v * 32 * self.clock_period_s / self.cr_f

    def nearest_code(self):
        """The code that an exact rounding search ends at, and the filter code that it aims at.

        The replica's tail is half an LSB below the filter's, so the ramp of trial code c stands
        for the filter at c - 1/2. The crossing is where the ramp, interpolated between codes,
        meets the threshold and offset; half an LSB lower it is the filter code that the
        calibration aims at, and the nearest code is that rounded and held to 0 to 31."""
        level = self.threshold_v + self.comparator_offset_v
        ramps = [self.ramp(code) for code in range(CODES)]
        if any(b <= a for a, b in zip(ramps, ramps[1:])):
            raise ParameterError("replica_gm_s must rise with the code")
        if level <= ramps[0]:
            crossing = (level - ramps[0]) / (ramps[1] - ramps[0])
        elif level >= ramps[-1]:
            crossing = CODES - 1 + (level - ramps[-1]) / (ramps[-1] - ramps[-2])
        else:
            crossing = float(np.interp(level, ramps, np.arange(CODES)))
        target = crossing - 0.5
        return min(max(math.floor(target + 0.5), 0), CODES - 1), target

    def unit_curves(self):
        """Nodes and gains of one unit's static curve at every code.

        The gains are linearly interpolated between the measured codes and held beyond them."""
        curves = [static_curve(self.compression_amplitudes, row) for row in self.compression_ratio]
        nodes = curves[0][0]
        stack = np.array([gains for _, gains in curves])
        gains = [[float(np.interp(code, self.compression_codes, stack[:, point])) for point in range(len(nodes))]
                 for code in range(CODES)]
        return nodes, gains


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON ({error.msg} at line {error.lineno}, column {error.colno})") from None
    return Parameters(data, str(path))


def _curve_gain(nodes, gains, magnitude):
    """Gain s(|v|) = g(v)/v, linear in v squared between the nodes; g is flat past the last."""
    squares = np.asarray(nodes) ** 2
    inside = np.interp(magnitude ** 2, squares, gains)
    last = nodes[-1] * gains[-1]
    return np.where(magnitude > nodes[-1], last / np.maximum(magnitude, nodes[-1]), inside)


def describing_function(nodes, gains, amplitude):
    """Fundamental gain of the odd curve g(v) = v s(|v|) for a sine of the given amplitude."""
    angle = (np.arange(ANGLE_POINTS) + 0.5) * (math.pi / 2) / ANGLE_POINTS
    sine = np.sin(angle)
    # (4/pi) times the integral of s(A sin t) sin^2 t over a quarter period
    return float(2 * np.mean(_curve_gain(nodes, gains, amplitude * sine) * sine ** 2))


def static_curve(amplitudes, ratio):
    """Gain of the unit's static curve, g(v)/v, at v = 0 and at each measured amplitude, with
    g'(0) = 1, such that the fundamental at each amplitude falls as the measured ratio does.

    The ratio is a describing function, so it cannot serve as an instantaneous gain: a sine
    spends most of its time below its peak and compresses less than the curve at the peak.
    The gain is linear in v squared between the points, which gives a pair's cubic bend at
    small inputs, and it runs without a kink through the first point, which fixes the one
    value more than the ratios give. The fundamental is linear in the gains, so they are
    solved together and then scaled to unit slope at the origin, where the small-signal gm
    holds; the fundamental then falls below 1 even at the first amplitude, as it does."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    ratio = np.asarray(ratio, dtype=float) / ratio[0]
    nodes = np.concatenate(([0.0], amplitudes))
    size = nodes.size
    matrix = np.zeros((size, size))
    for column in range(size):
        basis = np.zeros(size)
        basis[column] = 1.0
        for row, amplitude in enumerate(amplitudes):
            matrix[row, column] = describing_function(nodes, basis, amplitude)

    # no kink at the first amplitude: s(A0) on the line through s(0) and s(A1), or with
    # one amplitude alone a flat gain up to it
    constraint = np.zeros(size)
    if size > 2:
        weight = amplitudes[0] ** 2 / amplitudes[1] ** 2
        constraint[[0, 1, 2]] = [1.0 - weight, -1.0, weight]
    else:
        constraint[[0, 1]] = [1.0, -1.0]
    matrix[size - 1] = constraint
    target = np.append(ratio, 0.0)
    try:
        gains = np.linalg.solve(matrix, target)
    except np.linalg.LinAlgError:
        raise ParameterError("unit_compression gives no static curve (a singular system)") from None
    if not np.all(np.isfinite(gains)) or gains[0] <= 0:
        raise ParameterError("unit_compression gives no static curve with a positive slope at the origin")
    return nodes.tolist(), (gains / gains[0]).tolist()


def _real(value):
    return repr(float(value))


def package(parameters):
    """SystemVerilog package model_parameters holding the parameter file."""
    p = parameters
    nodes, gains = p.unit_curves()
    lines = ["// Written by model/parameters.py from " + str(p.source).replace("\n", " "),
             "package model_parameters;", ""]
    constants = {
        "CLOCK_PERIOD": p.clock_period_s,
        "TIME_STEP": p.time_step,
        "DIVIDER": p.divider,
        "C1": p.c1_f,
        "C2": p.c2_f,
        "CR": p.cr_f,
        "LEAD_RESISTANCE": p.lead_r_ohm,
        "BUFFER1_GAIN": p.buffer1["gain"],
        "BUFFER1_POLE": p.buffer1["pole_hz"],
        "BUFFER2_GAIN": p.buffer2["gain"],
        "BUFFER2_POLE": p.buffer2["pole_hz"],
        "STEP_VOLTAGE": p.step_v,
        "THRESHOLD": p.threshold_v,
        "COMPARATOR_OFFSET": p.comparator_offset_v,
    }
    for name, value in constants.items():
        lines.append(f"    localparam real {name} = {_real(value)};")
    lines.append(f"    localparam int STEPS_PER_CLOCK = {STEPS_PER_CLOCK};")
    lines.append(f"    localparam int CURVE_POINTS = {len(nodes)};")
    lines.append("")

    def table(name, argument, entries):
        lines.append(f"    function automatic real {name}(input int {argument});")
        lines.append(f"        case ({argument})")
        for index, value in enumerate(entries[:-1]):
            lines.append(f"            {index}: return {_real(value)};")
        lines.append(f"            default: return {_real(entries[-1])};")
        lines.append("        endcase")
        lines.append("    endfunction")
        lines.append("")

    table("unit_transconductance", "code", p.unit_gm_s)
    table("unit_conductance", "code", p.unit_gout_s)
    table("replica_transconductance", "code", p.replica_gm_s)
    table("curve_input", "point", nodes)
    table("curve_gain", "entry", [gain for row in gains for gain in row])
    lines.append("endpackage")
    return "\n".join(lines) + "\n"
