#!/usr/bin/env python3
"""One VDBA as a follower, integrating onto its capacitor through its phase-lead resistor, at code 16:
the excess phase of its integrator at 10 kHz, which sets Q.

    python3 benches/vdba_phase.py vdba1|vdba2      excess_deg unity_khz offset_mv

The follower's gain is A/(1 + A), so A = H/(1 - H) is the integrator from P to W, and its phase
above -90 degrees is the excess phase. Q = 0.707 leaves 1/Q = sqrt(2) - (excess phase of both
integrators, in radians), so each degree of lag lifts Q by about 1.2%."""

import re
import sys

from filterbench import (ROOT, SLOW_STEPS, SLOW_STOP, BenchError, Setting, fail, inlined, run, small_signal, static_controls,
                         with_state, STATE, values)

MID_CODE = 16

# What W drives in the filter besides the VDBA's own N gate, each gate taken as its full Cs
LOADS = {
    "vdba1": "cgates w vss 1p $ the two P gates of VDBA2",
    "vdba2": "cgates w vss 0.5p $ the N gate of VDBA1\ncadc w vss 2p",
}


def capacitor():
    """C1 or C2 as the array holds it: eight units of the array's own size."""
    unit = re.search(r"(?m)^xa0 c1 vss (cap_cmim .*)$", (ROOT / "cells" / "cap_array.sp").read_text())
    if not unit:
        raise BenchError("cells/cap_array.sp has no unit xa0 of C1")
    return "\n".join(f"xc{index} c vss {unit[1]}" for index in range(8))


def bench(setting, name, preset):
    return f"""* {name} as a follower at code {MID_CODE}
.include "{setting.header}"
.include "{setting.netlist}"
.param vdd={setting.vdd}
vdd vdd 0 pwl(0 0 20u {{vdd}})
vvss vss 0 0
ibias vdd ibias pwl(0 0 20u 100n)
vcm vcm 0 0.6

* bias lines, the bias block's devices
{inlined("bias")}

* P from the filter's 10 kOhm source, N on W
vsrc src 0 dc 0.6 ac 1
rsrc src p 10k
xdut p w z w vbn vbnb vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd vss {name}

* integrating capacitor behind its phase-lead resistor, and the load on W
{inlined("lead_res")}
{capacitor()}
{LOADS[name]}
{static_controls(MID_CODE, preset)}
"""


def startup_deck(setting, name):
    return bench(setting, name, "held") + """
.control
set filetype=binary
tran 0.5u 400u uic
write startup.raw
.endc
.end
"""


def phase_deck(setting, name):
    return bench(setting, name, "slow").replace("vdd vdd 0 pwl(0 0 20u {vdd})", "vdd vdd 0 {vdd}").replace(
        "ibias vdd ibias pwl(0 0 20u 100n)", "ibias vdd ibias 100n") + f"""
{STATE}
.control
OPTRAN
op
if v(preset) > 0.15
  echo "ERROR: preset is still at $&v(preset) V when the operating point is taken"
  quit 1
end
let offset_mv = 1e3*(v(w) - v(p))
print offset_mv
ac lin 1 10k 10k
let h = v(w)/v(p)
let loop = h/(1 - h)
let excess_deg = 180/pi*cph(loop) + 90
let unity_khz = 10*mag(loop)
print excess_deg unity_khz
.endc
.end
"""


def main(name):
    if name not in LOADS:
        raise BenchError(f"the VDBA is vdba1 or vdba2, not {name!r}")
    setting = Setting()
    run(setting, "startup", startup_deck(setting, name))
    # At ss_cold the first step of OPTRAN's transient kicks the loop for longer than the 80 us
    # that "late" holds the gates, and VDBA2 kept 50 mV; held to about 170 us it keeps 0.1 mV.
    log = small_signal(setting, "phase", with_state(phase_deck(setting, name), setting.folder / "startup.raw"),
                       stop=SLOW_STOP, steps=SLOW_STEPS)
    figures = values(log, ["excess_deg", "unity_khz", "offset_mv"])
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except BenchError as error:
        fail(str(error))
