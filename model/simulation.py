"""Icarus runs of the real-number model and the figures taken from them."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError, acresp, tone  # noqa: E402
from model import parameters as model_parameters  # noqa: E402

SOURCES = ["model/transconductor.sv", "model/integrating_node.sv", "model/buffer.sv", "model/filter.sv",
           "model/replica.sv", "model/comparator.sv", "model/mellow_quad_model.sv",
           "model/mellow_quad_bench.sv", "rtl/cal_fsm.sv"]

# The step is small enough that the units stay on the linear part of their curve.
STEP_AMPLITUDE = 1e-3
RESPONSE_STEPS = 50_000

# The buffers update half a step after the nodes, on values held over that half step, so vout
# lags the circuit by half a step. The measurement takes it out, which leaves the model within
# 0.01% of its analytic response at 10 kHz.
OUTPUT_DELAY_STEPS = 0.5

# Frequencies of the response, 100 points a decade: twice what acresp asks for
SWEEP_START = 100.0
SWEEP_STOP = 200e3
SWEEP_POINTS_PER_DECADE = 100

# Compilation and one run are bounded by a count of steps; this only catches a hung tool.
TOOL_LIMIT_S = 1800


class ModelError(Exception):
    """A model run that could not be done or gave no figure."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} not found; the model needs Icarus Verilog")
    return path


def build(params, work, name="model"):
    """Writes the parameter package into work and compiles the model; returns the image."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    package = work / f"{name}_parameters.sv"
    package.write_text(model_parameters.package(params))
    image = work / f"{name}.vvp"
    command = [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", "mellow_quad_bench",
               "-o", str(image), str(package)] + [str(ROOT / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_LIMIT_S)
    (work / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog could not compile the model: {(done.stdout + done.stderr).strip()}")
    return image


def simulate(image, work, name, plusargs):
    """Runs the bench; returns its printed figures and the path of its output file."""
    work = Path(work)
    out = work / f"{name}.txt"
    command = [_tool("vvp"), "-n", str(image), f"+out={out}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=work, timeout=TOOL_LIMIT_S)
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    fatal = re.search(r"(?m)^(FATAL|ERROR|.*\$fatal).*$", log)
    if done.returncode != 0 or fatal or "finished" not in log:
        reason = fatal.group(0) if fatal else log.strip().splitlines()[-1:] or ["no output"]
        raise ModelError(f"the model run {name} failed: {reason if isinstance(reason, str) else reason[0]}")
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    for key in ("code", "cal_cycles"):
        if key not in figures:
            raise ModelError(f"the model run {name} printed no {key}")
    return figures, out


def read_response(path):
    """Step response file: the header line, then vout at every time step from the step on."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    header = re.fullmatch(r"step_amplitude_v (\S+) time_step_s (\S+)", lines[0])
    if not header:
        raise ModelError(f"{path}: the first line is no step response header")
    try:
        amplitude, time_step = float(header.group(1)), float(header.group(2))
        samples = np.array([float(line) for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    return amplitude, time_step, samples


def frequency_response(samples, amplitude, time_step, freq, delay_steps=0):
    """H(f) of a sampled system from its response to a step held from sample 0, with a delay of
    delay_steps taken out.

    The differences of the step response are its impulse response, whose transform at each
    frequency is a direct sum. The response must have settled, so that the sum converges."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise MeasureError("a step response needs at least two samples")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the step response holds a value that is not finite")
    if amplitude == 0 or not math.isfinite(amplitude):
        raise MeasureError(f"the step amplitude must be a non-zero number, not {amplitude!r}")
    impulse = np.diff(samples, prepend=0.0) / amplitude
    tail = impulse[-max(samples.size // 10, 1):]
    final = samples[-1] / amplitude
    if final == 0 or np.max(np.abs(tail)) * tail.size > 1e-4 * abs(final):
        raise MeasureError("the step response has not settled by its last sample")
    # each difference spans one step, so it stands at the middle of that step
    index = np.arange(samples.size) - 0.5 - delay_steps
    # an elementwise sum, because a BLAS dot product here spreads over every core
    return np.array([np.sum(impulse * np.exp(-2j * math.pi * f * time_step * index)) for f in np.atleast_1d(freq)])


def sweep():
    decades = math.log10(SWEEP_STOP / SWEEP_START)
    return SWEEP_START * 10 ** (np.arange(round(decades * SWEEP_POINTS_PER_DECADE) + 1) / SWEEP_POINTS_PER_DECADE)


def filter_figures(samples, amplitude, time_step):
    """f0 at -90 degrees, the -3 dB point and Q, read as the transistor benches read an .ac sweep."""
    freq = sweep()
    response = acresp.Response(freq, frequency_response(samples, amplitude, time_step, freq, OUTPUT_DELAY_STEPS))
    return {"f0_hz": response.f0_hz(), "f3db_hz": response.f3db_hz(), "q": response.q()}


def calibrate_and_measure(params, work, name="model", response_steps=RESPONSE_STEPS, image=None):
    """One calibration from reset, then the calibrated filter's response."""
    image = image or build(params, work, name)
    figures, out = simulate(image, work, name, {"mode": "response", "response_steps": response_steps,
                                                "step_amplitude": STEP_AMPLITUDE})
    amplitude, time_step, samples = read_response(out)
    if samples.size != response_steps:
        raise ModelError(f"{out} holds {samples.size} samples, where {response_steps} were asked for")
    try:
        figures |= filter_figures(samples, amplitude, time_step)
    except MeasureError as error:
        raise ModelError(f"the calibrated filter's response: {error}") from None
    figures["code"] = int(figures["code"])
    return figures


def read_tones(path):
    """Tone file: for each tone a header, its samples (time, vin, vout) and an end line."""
    tones = []
    current = None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("tone "):
            match = re.fullmatch(r"tone (\d+) amplitude_v (\S+) frequency_hz (\S+)", line)
            if not match or current is not None:
                raise ModelError(f"{path}:{number}: a tone header out of place")
            current = {"amplitude": float(match.group(2)), "frequency": float(match.group(3)), "rows": []}
        elif line.startswith("end "):
            match = re.fullmatch(r"end (\d+) beyond_curve_steps (\d+)", line)
            if not match or current is None:
                raise ModelError(f"{path}:{number}: an end line out of place")
            current["beyond_curve_steps"] = int(match.group(2))
            current["rows"] = np.array(current["rows"], dtype=float).reshape(-1, 3)
            tones.append(current)
            current = None
        else:
            if current is None:
                raise ModelError(f"{path}:{number}: a sample outside a tone")
            try:
                current["rows"].append([float(value) for value in line.split()])
            except ValueError:
                raise ModelError(f"{path}:{number}: not three numbers") from None
            if len(current["rows"][-1]) != 3:
                raise ModelError(f"{path}:{number}: not three numbers")
    if current is not None:
        raise ModelError(f"{path}: the last tone has no end line, so the file is cut")
    return tones


def run_tones(params, work, name, plan, image=None):
    """Calibrates, then runs each (amplitude, frequency, settle, record, decimation) of plan."""
    work = Path(work)
    image = image or build(params, work, name)
    plan_path = work / f"{name}.plan"
    plan_path.write_text("".join(f"{a!r} {f!r} {int(s)} {int(r)} {int(d)}\n" for a, f, s, r, d in plan))
    figures, out = simulate(image, work, name, {"mode": "tones", "plan": plan_path})
    tones = read_tones(out)
    if len(tones) != len(plan):
        raise ModelError(f"{out} holds {len(tones)} tones, where {len(plan)} were asked for")
    return figures, tones


def tone_figures(entry, harmonics=9):
    rows = entry["rows"]
    return tone.analyse(rows[:, 0], rows[:, 1], rows[:, 2], entry["frequency"], 0.0, harmonics)
