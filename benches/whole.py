#!/usr/bin/env python3
"""Whole filter on transistors: calibration with the FSM in d_cosim and the 2 kHz tone at the
input, .ac and .noise at the code that it left, then the release of the gates with the tone
still running, a hold of a second with the clock stopped, and from the hold's end the tone,
f0 from three small tones, and an overload.

The floating gates make a plain operating point unsolvable for the whole core (its calibration
blocks powered down hold nodes of their own), so every run starts from the state that the
calibration left (.ic) one cycle before cal_done, while preset still ties every gate. The .ac
deck takes its operating point from the end of a fixed-step transient (OPTRAN) in which preset
falls slowly and the bias block's release of the filter lines has ended. Runs from the hold's
end take that state without uic: under uic ngspice starts the compact models' charges from
zero, and the first step kicks every floating gate by tens of millivolts, which the gates then
keep."""

import re
import subprocess
import sys

import numpy as np

from filterbench import (CORE, ROOT, SLOW_STEPS, SLOW_STOP, BenchError, Setting, concurrently, fail, run, small_signal,
                         static_controls, supplies, values, with_state, STATE)
from measure import MeasureError, acresp, tone, wrdata

PERIOD = 1e-6
# cal_en rises after the 512 cycles of the preset timer, which end 553 us in, and the
# calibration starts on its edge. An edge inside the timer starts its search on the edge too;
# the start-up bench runs that case, 10 us after rst_n.
RESET_RELEASE = 40e-6
CAL_EN_RISE = 560e-6
CAL_END = 790e-6
# The digital clock hands over to the sine before the preset timer ends.
SINE_FROM = 545e-6
TONE_HZ = 2e3
TONE_START = 100e-6
TONE_SETTLE = 500e-6
TONE_PERIODS = 2

# The tone runs through the calibration with its peak on the release edge. cal_done rises 226
# cycles after the enable edge, at 786.3 us, whatever the code.
RELEASE_EXPECTED = 786.3e-6
TONE_PHASE_DEG = (90 - 360 * TONE_HZ * RELEASE_EXPECTED) % 360
RELEASE_WINDOW = (4e-3, 5e-3)

# The hold lasts ten times the slowest gate's time constant: a pseudo-resistor is 34 GOhm at its
# reference at tt and ss_cold (15 GOhm at ff_hot) and a unit's gate about 1.1 pF, so 37 ms. It
# runs at the deck's own current tolerance, 1e-14 A, which across a pseudo-resistor moves a gate
# by at most 0.34 mV; the hold's figure moved 0.02 mV when the tolerance was made ten times
# tighter by hand, and the whole core at 1e-16 A did not finish (see doc/failures.md). gmin at
# its default would put picoamperes on every gate, and Newton needs more than the default ten
# iterations at some time points: without itl4 the step is cut instead until the run crawls.
HOLD_S = 0.4
HOLD_OPTIONS = ".option gmin=1e-18 itl4=200"

# The tones after the hold last about a millisecond, too short for the gates to move, but gmin at
# its default (1e-12 S, thirty times a pseudo-resistor's conductance) would still pull on them.
TONE_OPTIONS = ".option gmin=1e-18"

# f0 after the hold from three tones of 10 mV, 9, 10 and 11 kHz, over 1 ms: whole periods of each
PROBE_HZ = (9e3, 10e3, 11e3)
PROBE_V = 10e-3
PROBE_SETTLE = 200e-6
PROBE_WINDOW = 1e-3

# The sensor rails the input to 1.2 V for 10 ms from the held state.
OVERLOAD_AT = 1e-3
OVERLOAD_S = 10e-3
RECOVERY_WINDOW = (20e-3, 25e-3)


def clock_cards(setting, digital, sine):
    """The FSM's 1 MHz clock, rising 0.25 us into each period: from the digital source in the
    window digital, and from the sine through the bridge in each window of sine, and still
    between them. Writes the digital source's file into the bench's folder."""
    windows = [digital, *sine]
    for start, end in windows:
        if start >= end or any(abs(time / PERIOD - round(time / PERIOD)) > 1e-6 for time in (start, end)):
            raise BenchError(f"the clock window {start * 1e6:g} to {end * 1e6:g} us must be one or more whole periods")
    ordered = sorted(windows)
    if any(later[0] < earlier[1] for earlier, later in zip(ordered, ordered[1:])):
        raise BenchError("the clock windows overlap")
    first, last = round(digital[0] / PERIOD), round(digital[1] / PERIOD)
    lines = ["0 0s"] + [f"{(cycle + 0.25 + half / 2) * PERIOD:.9e} {'0s' if half else '1s'}"
                        for cycle in range(first, last) for half in (0, 1)]
    (setting.folder / "clock.txt").write_text("\n".join(lines) + "\n")
    gate = "0 0" + "".join(f" {start:.9g} 0 {start + 20e-9:.9g} 1 {end:.9g} 1 {end + 20e-9:.9g} 0" for start, end in sine)
    return f"""* The FSM's clock. While the FSM only counts its preset timer, none of its outputs moves,
* and a digital source clocks it at no cost in time points. Once a search can start, the clock is a
* 1 MHz sine whose mid-supply crossings the bridge turns into edges: the digital source there
* made Icarus report time reversals (the solver rejects steps that the FSM has already taken)
* and stopped the run, and a pulse source would put four breakpoints in every cycle. Each
* window starts and ends on a whole period, where the sine is at its low peak.
aclkd [d_clkd] clock_file
.model clock_file d_source(input_file="clock.txt")
vgate clkgate 0 pwl({gate})
bclk clks 0 v = v(clkgate)*{{vdd}}*0.5*(1 + sin(6.283185307e6*(time - 0.25u)))
rclk clks clka 1k
xcp1 clka 0 cparasitic c=5f
aclk [d_clkd d_clks] d_clk clock_or
.model clock_or d_or
"""


def tone_source(phase_deg):
    return f"vin_src src 0 sin(0.6 75m {TONE_HZ:g} 0 0 {phase_deg:.6f})\nrsrc src vin 10k\n"


def calibration_deck(setting, digital=(0.0, SINE_FROM), sine=((SINE_FROM, CAL_END),), step="1u"):
    return setting.preamble("calibration with the FSM in d_cosim") + supplies(setting) + f"""
{tone_source(TONE_PHASE_DEG)}

* The digital timing needs no finer tolerance than the default.
.option reltol=1e-3

{clock_cards(setting, digital, sine)}
vrstn rstns 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 20e-9} {{vdd}})
ven ens 0 pwl(0 0 {CAL_EN_RISE} 0 {CAL_EN_RISE + 20e-9} {{vdd}})
rrstn rstns rstna 1k
ren ens ena 1k
xcp2 rstna 0 cparasitic c=5f
xcp3 ena 0 cparasitic c=5f
ain [clka rstna ena cmp] [d_clks d_rst_n d_cal_en d_cmp] in_bridge
.model in_bridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}

* the FSM; the first node of each list is the vector's top bit. Digital nodes carry d_ in
* front, because a digital node that shares an analog net's name corrupts both.
afsm [d_cmp d_cal_en d_rst_n d_clk] [d_cal_done d_cal_pwr d_strobe d_step d_rst d_az d_preset d_code4 d_code3 d_code2 d_code1 d_code0] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["cal_fsm_cosim.vvp"]
aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_preset d_az d_rst d_step d_strobe d_cal_pwr d_cal_done]
+ [c0 c1 c2 c3 c4 presetd azd rstd stepd strobed cal_pwrd doned] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=20n t_fall=20n

* the FSM's outputs drive the core's entry inverters through 1 kOhm
rb0 c0 code0 1k
rb1 c1 code1 1k
rb2 c2 code2 1k
rb3 c3 code3 1k
rb4 c4 code4 1k
rbp presetd preset 1k
rba azd az 1k
rbr rstd rst 1k
rbs stepd step 1k
rbt strobed strobe 1k
rbc cal_pwrd cal_pwr 1k
xdone doned doneb vdd 0 inv_lv

{CORE}
.control
set wr_singlescale
set wr_vecnames
set filetype=binary
tran {step} {CAL_END} uic
write calibration.raw
wrdata calibration.txt v(ena) v(doned) v(src) v(azd) v(c0) v(c1) v(c2) v(c3) v(c4) v(xcore.cr){tail_probe(setting)}
.endc
.end
"""


AC_CARDS = """ac dec 50 1 10meg
let h = v(vout)/v(src)
wrdata ac.txt h
"""
NOISE_CARDS = """noise v(vout) vin_src dec 20 100 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
"""


def small_signal_deck(setting, code, title, cards):
    """One small-signal analysis at the calibrated code. Each analysis takes its own operating
    point from OPTRAN's transient, so .ac and .noise are decks of their own that run together."""
    return setting.preamble(title) + supplies(setting, ramp=False) + f"""
vin_src src 0 dc 0.6 ac 1
rsrc src vin 10k
{static_controls(code, "slow")}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
OPTRAN
{cards}.endc
.end
"""


def tone_deck(setting, code):
    stop = TONE_START + TONE_SETTLE + TONE_PERIODS / TONE_HZ
    return setting.preamble("2 kHz tone after the hold") + supplies(setting, ramp=False) + f"""
vin_src src 0 sin(0.6 75m {TONE_HZ:g} {TONE_START})
rsrc src vin 10k
{static_controls(code, "released")}
{TONE_OPTIONS}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {stop} 0 0.5u
wrdata tone.txt v(src) v(vout)
let supply = -i(vdd)
meas tran isupply avg supply from={TONE_START + TONE_SETTLE} to={stop}
.endc
.end
"""


def three_tone_deck(setting, code):
    tones = "".join(f"vt{index} t{index} t{index + 1} sin(0 {PROBE_V:g} {freq:g})\n" for index, freq in enumerate(PROBE_HZ))
    return setting.preamble("three small tones round f0 after the hold") + supplies(setting, ramp=False) + f"""
vin_dc t{len(PROBE_HZ)} 0 0.6
{tones}rsrc t0 vin 10k
{static_controls(code, "released")}
{TONE_OPTIONS}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {PROBE_SETTLE + PROBE_WINDOW:g} 0 0.5u
wrdata probe.txt v(t0) v(vout)
.endc
.end
"""


def probe_f0(path):
    """f0 after the hold: the output's phase against the source at each probe tone, over a
    window of whole periods of all three, and the -90 degree crossing between them in log f."""
    data = wrdata.read(path, "tran")
    wave = dict(zip(data.names, data.vectors))
    grid = PROBE_SETTLE + np.arange(4000) * PROBE_WINDOW / 4000
    phases = []
    for freq in PROBE_HZ:
        turn = np.exp(-2j * np.pi * freq * grid)
        source = np.sum(np.interp(grid, data.scale, wave["v(t0)"]) * turn)
        output = np.sum(np.interp(grid, data.scale, wave["v(vout)"]) * turn)
        phases.append(np.degrees(np.angle(output / source)))
    phases = np.unwrap(np.radians(phases))
    phases = np.degrees(phases - 2 * np.pi * np.round(phases[0] / (2 * np.pi)))
    for (f_low, p_low), (f_high, p_high) in zip(zip(PROBE_HZ, phases), zip(PROBE_HZ[1:], phases[1:])):
        if p_low >= -90 >= p_high:
            share = (p_low + 90) / (p_low - p_high)
            return float(np.exp(np.log(f_low) + share * np.log(f_high / f_low)))
    raise BenchError(f"the phase at {', '.join(f'{f:g}' for f in PROBE_HZ)} Hz is "
                     f"{', '.join(f'{p:.1f}' for p in phases)} deg and does not cross -90 deg")


def release_deck(setting, code, phase_deg):
    stop = RELEASE_WINDOW[1] + 10e-6
    return setting.preamble("release at cal_done with the tone present") + supplies(setting, ramp=False) + f"""
{tone_source(phase_deg)}
{static_controls(code, "edge")}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
tran 0.5u {stop:.6g} 0 1u
wrdata release.txt v(preset) v(src) v(vout) v(vcm)
.endc
.end
"""


def hold_deck(setting, code):
    return setting.preamble("hold from the calibration's state, clock stopped") + supplies(setting, ramp=False) + f"""
vin_src src 0 0.6
rsrc src vin 10k
{static_controls(code, "edge")}
{HOLD_OPTIONS}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
set filetype=binary
tran {HOLD_S / 1000:g} {HOLD_S:g} 0 {HOLD_S / 40:g}
write hold.raw
wrdata hold.txt v(vout) v(vcm)
.endc
.end
"""


def overload_deck(setting, code):
    back = OVERLOAD_AT + OVERLOAD_S
    stop = back + RECOVERY_WINDOW[1] + 20e-6
    return setting.preamble("input railed to 1.2 V for 10 ms after the hold") + supplies(setting, ramp=False) + f"""
vin_src src 0 pwl(0 0.6 {OVERLOAD_AT:.6g} 0.6 {OVERLOAD_AT + 10e-6:.6g} 1.2 {back:.6g} 1.2 {back + 10e-6:.6g} 0.6)
rsrc src vin 10k
{static_controls(code, "released")}
{HOLD_OPTIONS}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
tran 10u {stop:.6g} 0 50u
wrdata overload.txt v(src) v(vout) v(vcm)
.endc
.end
"""


def window_mean(path, start, end, names=("v(vout)", "v(vcm)")):
    """Mean of the difference of two traces over a window, in mV, from a wrdata file."""
    data = wrdata.read(path, "tran")
    wave = dict(zip(data.names, data.vectors))
    time = data.scale
    if time[-1] < end or time[0] > start:
        raise BenchError(f"{path.name} covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {end:g} s")
    grid = np.linspace(start, end, 2001)
    difference = np.interp(grid, time, wave[names[0]]) - np.interp(grid, time, wave[names[1]])
    return 1e3 * float(np.mean(difference))


def compile_fsm(setting):
    done = subprocess.run(["iverilog", "-g2012", "-s", "cal_fsm_cosim", "-o", "cal_fsm_cosim.vvp",
                           str(ROOT / "rtl/cal_fsm.sv"), str(ROOT / "rtl/cal_fsm_cosim.sv")],
                          cwd=setting.folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog could not compile the FSM: {done.stderr.strip()}")


def crossing(time, wave, level, rising=True, after=0.0):
    """First time after `after` that wave crosses level in the given sense."""
    above = wave > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    edges = edges[time[edges] >= after]
    if edges.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V after {after:g} s")
    i = edges[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


# The replica's tail node has a name only in its schematic. Magic's netlist of the drawn
# replica keeps the names of the cell's own nets, not those inside its units.
TAIL = "v(xcore.xrep.xu1.xu.tail)"


def replica_drawn(setting):
    return re.search(r"(?m)^\* replica, extracted", setting.netlist.read_text()) is not None


def tail_probe(setting):
    return "" if replica_drawn(setting) else " " + TAIL


def calibration_figures(setting):
    data = wrdata.read(setting.folder / "calibration.txt", "tran")
    wave = dict(zip(data.names, data.vectors))
    time = data.scale
    half = setting.vdd / 2
    enable = crossing(time, wave["v(ena)"], half)
    done = crossing(time, wave["v(doned)"], half, after=enable)
    az_end = crossing(time, wave["v(azd)"], half, rising=False, after=enable)

    final = time[-1]
    bits = [int(np.interp(final, time, wave[f"v(c{bit})"]) > half) for bit in range(5)]
    code = sum(bit << index for index, bit in enumerate(bits))

    # How far the replica output still moved in the last two cycles of auto-zero
    ramp = wave["v(xcore.cr)"]
    residual = abs(np.interp(az_end, time, ramp) - np.interp(az_end - 2 * PERIOD, time, ramp))

    # The replica tail after the code step at the start of the second trial: its node
    # must have settled by the time the reset ends and the integration starts.
    figures = {
        "done_s": done,
        "cal_cycles": (done - enable) / PERIOD,
        "code": code,
        "replica_az_residual_mv": residual * 1e3,
    }
    if TAIL in wave:
        step_at = az_end + 38 * PERIOD
        tail = wave[TAIL]
        settle = abs(np.interp(step_at + 3.9 * PERIOD, time, tail) - np.interp(step_at + 1.9 * PERIOD, time, tail))
        figures["replica_tail_settle_mv"] = settle * 1e3
    else:
        print("note: replica_tail_settle_mv is not printed, because the drawn replica's tail node has no name")
    return figures


def calibrate(setting):
    """The calibration run. Icarus can still report a time reversal when the solver rejects a
    step that the FSM has taken (ss_cold, schematic, once in four runs); the same deck with
    another print step, and so other time points, is then run once more."""
    try:
        run(setting, "calibration", calibration_deck(setting))
    except BenchError as error:
        log = (setting.folder / "calibration.log").read_text(errors="replace")
        if "time reversal" not in log:
            raise
        print(f"note: the calibration stopped on a time reversal in Icarus ({error}); run again with a 0.9 us print step")
        run(setting, "calibration", calibration_deck(setting, step="0.9u"))


def main():
    setting = Setting()
    compile_fsm(setting)
    calibrate(setting)
    figures = calibration_figures(setting)
    code = int(figures["code"])
    held = setting.folder / "calibration.raw"

    # The code is final two cycles before cal_done, and preset falls on the edge of cal_done.
    # The later runs start from a point before that edge, so their own preset lets the gates go.
    before = figures.pop("done_s") - PERIOD

    def small(name, title, cards):
        deck = with_state(small_signal_deck(setting, code, title, cards), held, before)
        return lambda: small_signal(setting, name, deck, SLOW_STEPS, SLOW_STOP)

    # A mismatch sample, or a run at another bias current, judges only the calibrated response
    # (f0 and Q), so it runs neither .noise nor the runs after the calibration. The runs that
    # follow all start from the calibration's state and run side by side.
    full = "mismatch" not in setting.header.read_text() and setting.params.get("ibias", "100n") == "100n"
    calls = [small("small_signal", "ac at the calibrated code", AC_CARDS)]
    if full:
        calls += [small("noise", "noise at the calibrated code", NOISE_CARDS),
                  lambda: after_calibration(setting, code, held, before)]
    done = concurrently(*calls)
    response = acresp.load(setting.folder / "ac.txt")
    figures["f0_hz"] = response.f0_hz()
    figures["f3db_hz"] = response.f3db_hz()
    figures["stop_db"] = response.stop_db()
    figures["q"] = response.q()
    if full:
        figures |= values(done[1], ["noise_uvrms"])
        figures |= done[2]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def after_calibration(setting, code, held, before):
    figures = release_and_hold(setting, code, held, before)
    kept = setting.folder / "hold.raw"

    log = run(setting, "tone", with_state(tone_deck(setting, code), kept))
    figures |= tone.load(setting.folder / "tone.txt", TONE_HZ, TONE_START + TONE_SETTLE)
    figures["power_uw"] = values(log, ["isupply"])["isupply"] * setting.vdd * 1e6
    figures["hold_thd_dbc"] = figures["thd_dbc"]

    run(setting, "probe", with_state(three_tone_deck(setting, code), kept))
    figures["hold_f0_hz"] = probe_f0(setting.folder / "probe.txt")

    run(setting, "overload", with_state(overload_deck(setting, code), kept))
    back = OVERLOAD_AT + OVERLOAD_S
    figures["overload_recovery_mv"] = window_mean(setting.folder / "overload.txt",
                                                  back + RECOVERY_WINDOW[0], back + RECOVERY_WINDOW[1])
    return figures


def release_and_hold(setting, code, held, before):
    figures = {}

    # the release: the tone goes on with its phase, and preset falls at cal_done
    phase = (TONE_PHASE_DEG + 360 * TONE_HZ * before) % 360
    run(setting, "release", with_state(release_deck(setting, code, phase), held, before))
    data = wrdata.read(setting.folder / "release.txt", "tran")
    wave = dict(zip(data.names, data.vectors))
    edge = crossing(data.scale, wave["v(preset)"], setting.vdd / 2, rising=False)
    figures["release_tone_mv"] = 1e3 * (float(np.interp(edge, data.scale, wave["v(src)"])) - 0.6)
    figures["release_offset_mv"] = window_mean(setting.folder / "release.txt",
                                               edge + RELEASE_WINDOW[0], edge + RELEASE_WINDOW[1])

    # the hold, vin at its DC level and the clock stopped
    run(setting, "hold", with_state(hold_deck(setting, code), held, before))
    data = wrdata.read(setting.folder / "hold.txt", "tran")
    wave = dict(zip(data.names, data.vectors))
    offset = wave["v(vout)"] - wave["v(vcm)"]
    if data.scale[-1] < HOLD_S * (1 - 1e-6):
        raise BenchError(f"the hold stopped at {data.scale[-1]:g} s, not {HOLD_S:g} s")
    figures["hold_offset_mv"] = 1e3 * float(offset[-1])
    figures["hold_last_tenth_mv"] = 1e3 * float(offset[-1] - np.interp(0.9 * HOLD_S, data.scale, offset))
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
