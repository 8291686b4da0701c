#!/usr/bin/env python3
"""Start-up of the whole filter from a supply ramp, with the FSM in d_cosim."""

import argparse
import os
import re

import numpy as np

from filterbench import BenchError, Setting, fail, run
from measure import MeasureError, raw
from whole import PERIOD, SINE_FROM, calibration_deck, compile_fsm, crossing

# Sequence, with time zero at the start of the 20 us supply ramp
RESET_RELEASE = 40e-6
FIRST_ENABLE = 50e-6
STEP_AT = 1.0e-3
STEP_RISE = 1e-6
ENABLE_LOW = 1.2e-3
SECOND_ENABLE = 1.505e-3
WINDOW = (4e-3, 5e-3)
LIMIT_MV = 30

# Largest step, and a longer one for the quiet tail of the drift run
MAX_STEP = 5e-6
DRIFT_MAX_STEP = 20e-6

# The clock reaches only the FSM, so it runs only while the FSM has work: from a few cycles
# before rst_n rises until the preset timer has ended, and around the second calibration. The
# first calibration, which cal_en asks for inside the preset timer, runs at once. While the FSM
# only counts the timer, the clock is a digital source; while a search runs or preset falls, a
# 1 MHz sine through the bridge, which costs about 23 time points a cycle. Each window starts
# and ends on a whole microsecond, where the sine is at its low peak, so no edge is cut.
FIRST_SEARCH_CLOCK = (38e-6, 300e-6)
TIMER_CLOCK = (300e-6, SINE_FROM)
FIRST_CLOCK_END = 560e-6
SECOND_CLOCK = (1.5e-3, 1.734e-3)

# Z nodes at vdd: each is tied to vdd through 100 kOhm once the supply is up, and let go while
# rst_n is still low. This run has no calibration, to keep it to the 512 cycles of preset.
PULL = (22e-6, 35e-6)
PULL_RESISTANCE = 100e3

# The floating gates, by their names in the drawn VDBAs' flat netlists
GATES = {
    "p1": "xcore.xv1.xu1_gp",
    "n1": "xcore.xv1.xu1_gn",
    "buffer1_in": "xcore.xv1.xb_xb_gi",
    "buffer1_fb": "xcore.xv1.xb_xb_gf",
    "p2a": "xcore.xv2.xu1_gp",
    "n2a": "xcore.xv2.xu1_gn",
    "p2b": "xcore.xv2.xu2_gp",
    "n2b": "xcore.xv2.xu2_gn",
    "buffer2_in": "xcore.xv2.xb_xb_gi",
    "buffer2_fb": "xcore.xv2.xb_xb_gf",
}
FSM_OUTPUTS = ["c0", "c1", "c2", "c3", "c4", "presetd", "azd", "rstd", "stepd", "strobed", "cal_pwrd", "doned"]
NODES = ["vout", "vcm", "vin", "vdd", "xcore.z1", "xcore.z2", "xcore.w1", "clka", "ena"]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def edge(time, low, high):
    return [(time, low), (time + 20e-9, high)]


def swap(deck, name, cards):
    """Put cards in place of the one card called name in the calibration deck of the whole bench."""
    pattern = re.compile(rf"(?m)^{re.escape(name)}\s.*$")
    count = len(pattern.findall(deck))
    if count != 1:
        raise BenchError(f"the calibration deck of the whole bench has {count} cards named {name}, not one")
    return pattern.sub(lambda _: cards, deck)


def deck(setting, z_high, stop, max_step=MAX_STEP):
    """The calibration deck of the whole bench with this bench's sources and run. The main run
    holds the whole sequence, and the z_high run starts with both Z nodes at vdd."""
    release = (SINE_FROM, FIRST_CLOCK_END)
    if z_high:
        digital, sine = (FIRST_SEARCH_CLOCK[0], SINE_FROM), [release]
    else:
        digital, sine = TIMER_CLOCK, [FIRST_SEARCH_CLOCK, release, SECOND_CLOCK]

    enable = [(0, 0)]
    source = [(0, 0)]
    if not z_high:
        enable += [*edge(FIRST_ENABLE, 0, "{vdd}"), *edge(ENABLE_LOW, "{vdd}", 0), *edge(SECOND_ENABLE, 0, "{vdd}")]
        source += [(STEP_AT, 0), (STEP_AT + STEP_RISE, 0.6)]

    text = calibration_deck(setting, digital, sine)
    title = "start-up from Z nodes at vdd" if z_high else "start-up from a supply ramp"
    text = f"* {title}\n" + text.split("\n", 1)[1]
    text = swap(text, "vin_src", f"vin_src src 0 {pwl(source)}")
    text = swap(text, "vrstn", f"vrstn rstns 0 {pwl([(0, 0), *edge(RESET_RELEASE, 0, '{vdd}')])}")
    text = swap(text, "ven", f"ven ens 0 {pwl(enable)}")
    circuit, found, _ = text.partition("\n.control\n")
    if not found:
        raise BenchError("the calibration deck of the whole bench has no .control section")

    pull = ""
    if z_high:
        tied = [(0, 0), *edge(PULL[0], 0, 1), *edge(PULL[1], 1, 0)]
        pull = f"\n* Z nodes tied to vdd\nvpull pull 0 {pwl(tied)}\n" + "".join(
            f"bpull{index} 0 {node} i = v(pull)*(v(vdd) - v({node}))/{PULL_RESISTANCE:g}\n"
            for index, node in enumerate(["xcore.z1", "xcore.z2"], start=1))

    saved = " ".join(f"v({node})" for node in [*NODES, *GATES.values(), *FSM_OUTPUTS])
    return circuit + f"""
{pull}
.save {saved}
.control
set filetype=binary
tran 1u {stop:.9g} 0 {max_step:.9g} uic
write {'z_high' if z_high else 'main'}.raw
.endc
.end
"""


# Events on the waveforms

def event(data, name, level, rising, start, stop=None, what=None):
    """Time of the first crossing of level after start, which must come before stop."""
    try:
        found = crossing(data.time, data[name], level, rising, start)
    except BenchError:
        found = None
    if found is None or (stop is not None and found > stop):
        sense = "rise" if rising else "fall"
        end = f" and {stop * 1e6:.0f} us" if stop is not None else ""
        raise BenchError(f"no {what or sense + ' of ' + name} between {start * 1e6:.0f} us{end}")
    return found


def code_at(data, time, half):
    return sum(int(data.at(f"c{bit}", time) > half) << bit for bit in range(5))


def check_stopped(data, half, windows):
    """While the clock is stopped it must show no edge, and no output of the FSM may move."""
    for start, stop in windows:
        try:
            edge_at = crossing(data.time, data["clka"], half, True, start)
        except BenchError:
            edge_at = None
        if edge_at is not None and edge_at < stop:
            raise BenchError(f"the clock has an edge at {edge_at * 1e6:.2f} us, while it is stopped")
        for name in FSM_OUTPUTS:
            _, wave = data.window(name, start, stop)
            if np.ptp(wave) > 0.2 * half:
                raise BenchError(f"the FSM output {name} moved by {np.ptp(wave):.3f} V while the clock was stopped")


def calibration(data, half, enable_at, stop):
    """Cycles from cal_en to cal_done and the code that the calibration started at enable_at leaves."""
    enable = event(data, "ena", half, True, enable_at - PERIOD, stop, "rise of cal_en")
    started = enable
    if data.at("doned", enable) > half:
        started = event(data, "doned", half, False, enable, stop, "fall of cal_done")
    done = event(data, "doned", half, True, started, stop, "rise of cal_done")
    return (done - enable) / PERIOD, code_at(data, done + 2 * PERIOD, half), done


def output_error(data, start, stop):
    return abs(data.worst_difference("vout", "vcm", start, stop)) * 1e3


def node_errors(data, start, stop):
    """Mean offset of each node of the loop from vcm over a window, to show where an error starts."""
    figures = {}
    for label, node in (("z1", "xcore.z1"), ("w1", "xcore.w1"), ("z2", "xcore.z2"), ("vout", "vout")):
        _, wave = data.window(node, start, stop)
        _, vcm = data.window("vcm", start, stop)
        figures[f"{label}_mean_mv"] = float(np.mean(wave - vcm)) * 1e3
    return figures


# Runs

def analyse_main(setting, data):
    half = setting.vdd / 2
    figures = {}
    cycles, code, done = calibration(data, half, FIRST_ENABLE, FIRST_SEARCH_CLOCK[1])
    # cal_en rose inside the preset timer, and its search ran at once; preset must hold from
    # reset until the timer ends, after that search.
    release = event(data, "presetd", half, False, RESET_RELEASE, FIRST_CLOCK_END, "fall of preset")
    if release < done - PERIOD:
        raise BenchError(f"preset fell at {release * 1e6:.1f} us, before the first calibration was done "
                         f"at {done * 1e6:.1f} us")
    figures["preset_cycles"] = (release - RESET_RELEASE) / PERIOD
    figures["cal_cycles_first"] = cycles
    figures["code_first"] = code

    # The second calibration holds preset again, and lets the gates go when it ends.
    event(data, "presetd", half, True, SECOND_ENABLE, SECOND_CLOCK[1], "preset during the second calibration")
    cycles, code, done = calibration(data, half, SECOND_ENABLE, SECOND_CLOCK[1])
    second_release = event(data, "presetd", half, False, done - PERIOD, SECOND_CLOCK[1], "fall of preset after the second calibration")
    figures["cal_cycles_second"] = cycles
    figures["code_second"] = code
    figures["second_release_us"] = second_release * 1e6
    check_stopped(data, half, [(FIRST_CLOCK_END + PERIOD, SECOND_CLOCK[0] - PERIOD),
                               (SECOND_CLOCK[1] + PERIOD, data.time[-1])])

    figures["vout_before_step_mv"] = output_error(data, STEP_AT - 100e-6, STEP_AT)
    figures["vout_after_step_mv"] = output_error(data, STEP_AT, SECOND_ENABLE)
    figures |= node_errors(data, *WINDOW)
    figures["vout_err_mv"] = output_error(data, *WINDOW)
    return figures, second_release


def analyse_z_high(setting, data):
    half = setting.vdd / 2
    vdd = data.at("vdd", PULL[1])
    z1, z2 = data.at("xcore.z1", PULL[1]), data.at("xcore.z2", PULL[1])
    if min(z1, z2) < vdd - 0.05:
        raise BenchError(f"the pull left the Z nodes at {z1:.3f} and {z2:.3f} V, not at vdd ({vdd:.3f} V)")
    release = event(data, "presetd", half, False, RESET_RELEASE, FIRST_CLOCK_END, "fall of preset")
    check_stopped(data, half, [(FIRST_CLOCK_END + PERIOD, data.time[-1])])

    # Both Z nodes must have come down to vcm while preset still held the gates.
    left = max(event(data, "xcore.z1", data.at("vcm", release) + 0.05, False, PULL[1], release, "fall of Z1 to vcm"),
               event(data, "xcore.z2", data.at("vcm", release) + 0.05, False, PULL[1], release, "fall of Z2 to vcm"))
    return {
        "z_high_left_us": (left - PULL[1]) * 1e6,
        "z_high_vout_err_mv": output_error(data, *WINDOW),
    }


def analyse_drift(data, release):
    """How far the gates and vout move from the start of the window to the end of a long run."""
    start, stop = WINDOW[0], data.time[-1]
    if stop - start < 4 * (WINDOW[1] - WINDOW[0]):
        raise BenchError(f"the drift run ends at {stop * 1e3:.1f} ms, too soon to show a drift")
    moves = [data.at(node, stop) - data.at(node, start) for node in GATES.values()]
    time, vout = data.window("vout", (start + stop) / 2, stop)
    _, vcm = data.window("vcm", (start + stop) / 2, stop)
    figures = {
        "drift_span_ms": (stop - release) * 1e3,
        "drift_gate_worst_mv": max(moves, key=abs) * 1e3,
        "drift_vout_err_mv": output_error(data, start, stop),
        "drift_vout_uv_per_ms": float(np.polyfit(time * 1e3, (vout - vcm) * 1e6, 1)[0]),
    }

    # when the error first passes the limit, if it does
    time, vout = data.window("vout", start, stop)
    _, vcm = data.window("vcm", start, stop)
    over = np.flatnonzero(np.abs(vout - vcm) * 1e3 > LIMIT_MV)
    if over.size:
        figures["drift_over_limit_ms"] = (time[over[0]] - release) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser(description="start-up of the whole filter from a supply ramp")
    parser.add_argument("--drift-ms", type=float, default=0.0,
                        help="run the main sequence this many ms past the window and fit the drift of the "
                             "floating gates, without the run from Z nodes at vdd; this long run is made by hand "
                             "at ff_hot (70 C), in the environment that signoff sim gives the bench there")
    arguments = parser.parse_args()
    if not 0 <= arguments.drift_ms <= 1000:
        raise BenchError(f"--drift-ms must be from 0 to 1000, not {arguments.drift_ms:g}")

    setting = Setting()
    compile_fsm(setting)
    clock = " and ".join(f"{start * 1e6:.0f} to {end * 1e6:.0f} us"
                         for start, end in ((FIRST_SEARCH_CLOCK[0], FIRST_CLOCK_END), SECOND_CLOCK))
    print(f"note: the clock runs from {clock} only, because it reaches only the FSM, which is idle in between; "
          f"from {TIMER_CLOCK[0] * 1e6:.0f} to {TIMER_CLOCK[1] * 1e6:.0f} us, while the FSM only counts its "
          f"preset timer, it is a digital source")

    stop = WINDOW[1] + arguments.drift_ms * 1e-3
    run(setting, "main", deck(setting, False, stop, DRIFT_MAX_STEP if arguments.drift_ms else MAX_STEP))
    data = raw.read(setting.folder / "main.raw")
    figures, release = analyse_main(setting, data)
    if arguments.drift_ms:
        print(f"note: drift run of {arguments.drift_ms:g} ms more at {os.environ.get('SIGNOFF_TEMP', '?')} C")
        figures |= analyse_drift(data, release)
    else:
        run(setting, "z_high", deck(setting, True, WINDOW[1]))
        figures |= analyse_z_high(setting, raw.read(setting.folder / "z_high.raw"))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
