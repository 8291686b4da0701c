#!/usr/bin/env python3
"""Whole filter on transistors: calibration with the FSM in d_cosim, then .ac, .noise and
the 2 kHz tone at the code that the calibration left.

The floating gates make a plain operating point unsolvable, so every run after the first
starts from the state that the calibration left (.ic) one cycle before cal_done, while preset
still holds every gate, and releases preset through an RC before anything is measured. The tone run takes that state without uic:
under uic ngspice starts the compact models' charges from zero, and the first step kicks
every floating gate by tens of millivolts, which the gates then keep."""

import re
import subprocess
import sys

import numpy as np

from filterbench import (CORE, ROOT, SLOW_STOP, BenchError, Setting, fail, small_signal, with_state, STATE, run,
                         static_controls, supplies, values)
from measure import MeasureError, acresp, tone, wrdata

PERIOD = 1e-6
# cal_en rises after the 512 cycles of the preset timer, which end 553 us in, so the calibration
# starts on its edge and cal_cycles counts the search itself. An edge inside the timer is held
# until the timer ends; the start-up bench runs that case.
RESET_RELEASE = 40e-6
CAL_EN_RISE = 560e-6
CAL_END = 790e-6
# The digital clock hands over to the sine before the preset timer ends.
SINE_FROM = 545e-6
TONE_HZ = 2e3
TONE_START = 100e-6
TONE_SETTLE = 500e-6
TONE_PERIODS = 2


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


def calibration_deck(setting, digital=(0.0, SINE_FROM), sine=((SINE_FROM, CAL_END),)):
    return setting.preamble("calibration with the FSM in d_cosim") + supplies(setting) + f"""
vin_src src 0 {{0.6}}
rsrc src vin 10k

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
tran 1u {CAL_END} uic
write calibration.raw
wrdata calibration.txt v(ena) v(doned) v(azd) v(c0) v(c1) v(c2) v(c3) v(c4) v(xcore.cr){tail_probe(setting)}
.endc
.end
"""


def small_signal_deck(setting, code):
    return setting.preamble("ac and noise at the calibrated code") + supplies(setting, ramp=False) + f"""
vin_src src 0 dc 0.6 ac 1
rsrc src vin 10k
{static_controls(code, "slow")}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
OPTRAN
ac dec 50 1 10meg
let h = v(vout)/v(src)
wrdata ac.txt h
noise v(vout) vin_src dec 20 100 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
"""


def tone_deck(setting, code):
    stop = TONE_START + TONE_SETTLE + TONE_PERIODS / TONE_HZ
    return setting.preamble("2 kHz tone at the calibrated code") + supplies(setting, ramp=False) + f"""
vin_src src 0 sin(0.6 75m {TONE_HZ:g} {TONE_START})
rsrc src vin 10k
{static_controls(code, "falling")}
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


def main():
    setting = Setting()
    compile_fsm(setting)
    run(setting, "calibration", calibration_deck(setting))
    figures = calibration_figures(setting)
    code = int(figures["code"])
    held = setting.folder / "calibration.raw"

    # The code is final two cycles before cal_done, and preset falls on the edge of cal_done.
    # The later runs start from a point before that edge, so their own RC lets the gates go.
    before = figures.pop("done_s") - PERIOD
    log = small_signal(setting, "small_signal", with_state(small_signal_deck(setting, code), held, before),
                       stop=SLOW_STOP)
    response = acresp.load(setting.folder / "ac.txt")
    figures["f0_hz"] = response.f0_hz()
    figures["f3db_hz"] = response.f3db_hz()
    figures["stop_db"] = response.stop_db()
    figures["q"] = response.q()
    figures |= values(log, ["noise_uvrms"])

    log = run(setting, "tone", with_state(tone_deck(setting, code), held, before))
    figures |= tone.load(setting.folder / "tone.txt", TONE_HZ, TONE_START + TONE_SETTLE)
    figures["power_uw"] = values(log, ["isupply"])["isupply"] * setting.vdd * 1e6

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
