#!/usr/bin/env python3
"""Long records of the real-number model: THD against amplitude and frequency, and the
calibration over ibias and over the code range.

    python3 model/records.py PARAMS.json --out DIR [--only thd_amplitude,...]"""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from model.parameters import CODES, ParameterError, load  # noqa: E402
from model.simulation import ModelError, calibrate_and_measure, run_tones, tone_figures  # noqa: E402

RECORDS = ("thd_amplitude", "thd_frequency", "calibration_ibias", "calibration_codes")
F0_TARGET_HZ = 10e3

# THD against amplitude at 2 kHz
TONE_HZ = 2e3
AMPLITUDES_MVPP = (25, 50, 75, 100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600)
THD_LEVELS_DBC = (-40.0, -46.0)

# THD against frequency at 150 mVpp
SWEEP_MVPP = 150
FREQUENCIES_HZ = (250, 500, 1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 14e3, 20e3)

# Each tone settles for 0.5 ms, 22 time constants of the loop at 10 kHz, and is recorded over
# two whole periods or 0.5 ms, whichever is longer, at 100 ns.
SETTLE_S = 0.5e-3
RECORD_S = 0.5e-3
RECORD_PERIODS = 2
DECIMATION = 5

# Calibration over ibias, 60 to 140 nA
IBIAS_NA = tuple(range(60, 145, 5))

# Calibration over the code range: aims a quarter code either side of every code, and one
# beyond each end of the range
AIMS = tuple(np.arange(-0.75, 32.0, 0.5))

# The response of a calibration record is shorter than run.py's, since 0.6 ms is still
# 20 time constants at the lowest f0 of the sweep.
RECORD_RESPONSE_STEPS = 30_000


def crossing(amplitudes, thd, level):
    """Smallest amplitude at which THD rises through level, interpolated in dB against log
    amplitude, or None when it stays below level."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if amplitudes.size < 2 or amplitudes.size != thd.size:
        raise MeasureError("a crossing needs at least two amplitudes, each with its THD")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("the amplitudes must rise")
    if thd[0] >= level:
        raise MeasureError(f"THD is {thd[0]:.1f} dBc at the smallest amplitude, already above {level:g} dBc")
    above = np.flatnonzero(thd >= level)
    if above.size == 0:
        return None
    i = above[0] - 1
    fraction = (level - thd[i]) / (thd[i + 1] - thd[i])
    log_amplitude = math.log(amplitudes[i]) + fraction * (math.log(amplitudes[i + 1]) - math.log(amplitudes[i]))
    return math.exp(log_amplitude)


def tone_plan(amplitude_v, frequency_hz, time_step):
    period = 1 / frequency_hz
    record = max(RECORD_PERIODS * period, math.ceil(RECORD_S / period) * period)
    return (amplitude_v, frequency_hz, round(SETTLE_S / time_step), round(record / time_step) + DECIMATION,
            DECIMATION)


def scale_for_aim(params, aim):
    """Current scale that puts the calibration's aim (filter code) at aim.

    Every gm scales with the current, so the ramp does too; the aim is half an LSB below the
    replica's crossing, which is interpolated between codes and extended beyond them."""
    ramps = [params.ramp(code) for code in range(CODES)]
    crossing_code = aim + 0.5
    if crossing_code <= 0:
        ramp = ramps[0] + crossing_code * (ramps[1] - ramps[0])
    elif crossing_code >= CODES - 1:
        ramp = ramps[-1] + (crossing_code - CODES + 1) * (ramps[-1] - ramps[-2])
    else:
        ramp = float(np.interp(crossing_code, np.arange(CODES), ramps))
    if ramp <= 0:
        raise ModelError(f"no current scale puts the aim at code {aim:g}")
    return (params.threshold_v + params.comparator_offset_v) / ramp


class Writer:
    def __init__(self, out, params_path, corner):
        self.out = Path(out)
        self.header = f"# parameters: {params_path} (corner {corner}), real-number model"

    def write(self, name, notes, columns, rows):
        path = self.out / f"{name}.csv"
        with path.open("w", newline="") as handle:
            handle.write(self.header + "\n")
            for note in notes:
                handle.write(f"# {note}\n")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(columns)
            for row in rows:
                writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
        return path


def thd_amplitude(params, work, writer):
    plan = [tone_plan(mvpp * 1e-3 / 2, TONE_HZ, params.time_step) for mvpp in AMPLITUDES_MVPP]
    figures, tones = run_tones(params, work, "thd_amplitude", plan)
    rows = []
    for mvpp, entry in zip(AMPLITUDES_MVPP, tones):
        result = tone_figures(entry)
        rows.append([float(mvpp), result["thd_dbc"], result["hd2_dbc"], result["hd3_dbc"], result["tone_gain_db"],
                     entry["beyond_curve_steps"]])
    thd = [row[1] for row in rows]
    crossings = {level: crossing(AMPLITUDES_MVPP, thd, level) for level in THD_LEVELS_DBC}
    notes = [f"tone {TONE_HZ:g} Hz at the calibrated code {int(figures['code'])}; only the units compress in "
             "the model, so buffer and output-conductance distortion is not in these figures",
             "beyond_curve_steps counts time steps at which a unit's input passed the last measured amplitude"]
    for level, value in crossings.items():
        notes.append(f"THD reaches {level:g} dBc at " +
                     (f"{value:.1f} mVpp" if value else f"no amplitude up to {AMPLITUDES_MVPP[-1]} mVpp"))
    writer.write("thd_amplitude", notes,
                 ["amplitude_mvpp", "thd_dbc", "hd2_dbc", "hd3_dbc", "gain_db", "beyond_curve_steps"], rows)
    return rows, crossings


def thd_frequency(params, work, writer):
    plan = [tone_plan(SWEEP_MVPP * 1e-3 / 2, freq, params.time_step) for freq in FREQUENCIES_HZ]
    figures, tones = run_tones(params, work, "thd_frequency", plan)
    rows = []
    for freq, entry in zip(FREQUENCIES_HZ, tones):
        result = tone_figures(entry)
        rows.append([float(freq), result["thd_dbc"], result["hd2_dbc"], result["hd3_dbc"], result["tone_gain_db"],
                     entry["beyond_curve_steps"]])
    notes = [f"{SWEEP_MVPP} mVpp at the calibrated code {int(figures['code'])}; harmonics up to the 9th, "
             "at the output, so those above f0 are filtered"]
    writer.write("thd_frequency", notes,
                 ["frequency_hz", "thd_dbc", "hd2_dbc", "hd3_dbc", "gain_db", "beyond_curve_steps"], rows)
    return rows


def calibration_point(params, work, name):
    expected, aim = params.nearest_code()
    figures = calibrate_and_measure(params, work, name, RECORD_RESPONSE_STEPS)
    return [figures["code"], expected, aim, int(figures["code"] == expected), figures["cal_cycles"],
            figures["f0_hz"], 100 * (figures["f0_hz"] / F0_TARGET_HZ - 1), figures["q"]]


CALIBRATION_COLUMNS = ["code", "nearest_code", "aim", "match", "cal_cycles", "f0_hz", "f0_error_pct", "q"]


def calibration_ibias(params, work, writer):
    rows = []
    for ibias in IBIAS_NA:
        scale = ibias * 1e-9 / params.ibias_a
        rows.append([float(ibias), scale] + calibration_point(params.scaled(scale), work, f"ibias_{ibias}"))
    notes = [f"every gm, the output conductance and the buffers' poles scale with ibias / {params.ibias_a * 1e9:g} nA, "
             "as weak inversion gives; compression, divider and capacitances stay",
             "nearest_code is the code that an exact rounding search ends at (aim rounded, held to 0 to 31); "
             f"f0_error_pct is taken from {F0_TARGET_HZ:g} Hz"]
    writer.write("calibration_ibias", notes, ["ibias_na", "current_scale"] + CALIBRATION_COLUMNS, rows)
    return rows


def calibration_codes(params, work, writer):
    rows = []
    for index, aim in enumerate(AIMS):
        scale = scale_for_aim(params, float(aim))
        rows.append([float(aim), scale] + calibration_point(params.scaled(scale), work, f"aim_{index}"))
    notes = ["every gm, the output conductance and the buffers' poles scale together, as a shift of bias or "
             "process would, so that the aim runs a quarter code either side of every code",
             "nearest_code is the aim rounded and held to 0 to 31"]
    writer.write("calibration_codes", notes, ["set_aim", "current_scale"] + CALIBRATION_COLUMNS, rows)
    return rows


def plot(out, results, crossings):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    if "thd_amplitude" in results:
        rows = np.array(results["thd_amplitude"], dtype=float)
        axes[0, 0].plot(rows[:, 0], rows[:, 1], "o-")
        for level in THD_LEVELS_DBC:
            axes[0, 0].axhline(level, color="grey", linestyle=":")
        axes[0, 0].set(xlabel="input amplitude (mVpp)", ylabel="THD (dBc)", title=f"THD at {TONE_HZ / 1e3:g} kHz")
    if "thd_frequency" in results:
        rows = np.array(results["thd_frequency"], dtype=float)
        axes[0, 1].semilogx(rows[:, 0], rows[:, 1], "o-")
        axes[0, 1].set(xlabel="tone frequency (Hz)", ylabel="THD (dBc)", title=f"THD at {SWEEP_MVPP} mVpp")
    if "calibration_ibias" in results:
        rows = np.array(results["calibration_ibias"], dtype=float)
        axes[1, 0].plot(rows[:, 0], rows[:, 2], "o", label="code found")
        axes[1, 0].plot(rows[:, 0], rows[:, 3], "x", label="nearest code")
        twin = axes[1, 0].twinx()
        twin.plot(rows[:, 0], rows[:, 8], "s-", color="tab:green", markersize=3)
        twin.set_ylabel("f0 after trim, error (%)", color="tab:green")
        axes[1, 0].set(xlabel="ibias (nA)", ylabel="code", title="calibration over ibias")
        axes[1, 0].legend(loc="upper right", fontsize=7)
    if "calibration_codes" in results:
        rows = np.array(results["calibration_codes"], dtype=float)
        axes[1, 1].plot(rows[:, 0], rows[:, 2] - rows[:, 3], "o", label="code found - nearest")
        twin = axes[1, 1].twinx()
        twin.plot(rows[:, 0], rows[:, 8], "s-", color="tab:green", markersize=3)
        twin.set_ylabel("f0 after trim, error (%)", color="tab:green")
        axes[1, 1].set(xlabel="aim (filter code)", ylabel="codes", title="calibration over the code range",
                       ylim=(-1.5, 1.5), yticks=(-1, 0, 1))
        axes[1, 1].legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    path = Path(out) / "records.png"
    figure.savefig(path)
    plt.close(figure)
    return path


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.exit(f"error: {message}")


def main(argv=None):
    parser = Parser(prog="python3 model/records.py", description="Long records of the real-number model.")
    parser.add_argument("params", help="parameter file (JSON) from the block simulations")
    parser.add_argument("--out", required=True, help="folder for the CSV records, the plot and the model runs")
    parser.add_argument("--only", default=",".join(RECORDS), help=f"comma-separated, from {','.join(RECORDS)}")
    args = parser.parse_args(argv)

    names = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in names if name not in RECORDS]
    if unknown or not names:
        parser.error(f"unknown record {unknown[0]!r}" if unknown else "no record chosen")

    try:
        params = load(args.params)
        out = Path(args.out)
        work = out / "runs"
        work.mkdir(parents=True, exist_ok=True)
        writer = Writer(out, args.params, params.corner)
        results, crossings, timing = {}, {}, {}
        for name in names:
            started = time.process_time(), time.monotonic()
            before = _children_cpu()
            if name == "thd_amplitude":
                results[name], crossings = thd_amplitude(params, work, writer)
            elif name == "thd_frequency":
                results[name] = thd_frequency(params, work, writer)
            elif name == "calibration_ibias":
                results[name] = calibration_ibias(params, work, writer)
            else:
                results[name] = calibration_codes(params, work, writer)
            cpu = time.process_time() - started[0] + _children_cpu() - before
            timing[name] = cpu
            print(f"{name}: {out / (name + '.csv')}, {cpu:.0f} s of CPU")
        for level, value in crossings.items():
            print(f"thd {level:g} dBc at " + (f"{value:.1f} mVpp" if value else "no amplitude in the sweep"))
        print(f"plot: {plot(out, results, crossings)}")
    except (ParameterError, ModelError, MeasureError) as error:
        sys.exit(f"error: {error}")


def _children_cpu():
    import os

    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    main()
