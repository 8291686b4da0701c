#!/usr/bin/env python3
"""Small-signal benches of the filter at mid-scale code, calibration powered down.

    python3 benches/smallsignal.py ac        f0_hz f3db_hz fl_hz q
    python3 benches/smallsignal.py buffer    gain, once for each VDBA (Vw/Vz at 1 kHz)

The first run powers the core up with preset held. The second starts from the state it left,
releases preset through an RC inside the transient that gives the operating point (OPTRAN),
and runs .ac, because the floating gates make a plain operating point unsolvable."""

import sys

import numpy as np

from filterbench import (CORE, SLOW_STEPS, SLOW_STOP, BenchError, Setting, fail, small_signal, with_state, STATE, run,
                         static_controls, supplies)
from measure import MeasureError, acresp, wrdata

MID_CODE = 16


def startup_deck(setting, code=MID_CODE):
    return setting.preamble("power-up with preset held") + supplies(setting) + f"""
vin_src src 0 pwl(0 0 20u 0.6)
rsrc src vin 10k
{static_controls(code, "held")}
{CORE}
.control
set filetype=binary
tran 0.5u 200u uic
write startup.raw
.endc
.end
"""


def ac_deck(setting, code=MID_CODE):
    return setting.preamble(f"ac at code {code}") + supplies(setting, ramp=False) + f"""
vin_src src 0 dc 0.6 ac 1
rsrc src vin 10k
{static_controls(code, "slow")}
{CORE}
{STATE}
.control
set wr_singlescale
set wr_vecnames
OPTRAN
ac dec 50 1e-6 10meg
let h = v(vout)/v(src)
let buffer1 = v(xcore.w1)/v(xcore.z1)
let buffer2 = v(vout)/v(xcore.z2)
wrdata ac.txt h
wrdata buffers.txt buffer1 buffer2
.endc
.end
"""


def main(which):
    if which not in ("ac", "buffer"):
        raise BenchError(f"the bench is ac or buffer, not {which!r}")
    setting = Setting()
    run(setting, "startup", startup_deck(setting))
    small_signal(setting, "ac", with_state(ac_deck(setting), setting.folder / "startup.raw"), stop=SLOW_STOP, steps=SLOW_STEPS)
    if which == "ac":
        response = acresp.load(setting.folder / "ac.txt")
        for name in ("f0_hz", "f3db_hz", "fl_hz", "q"):
            print(f"{name} = {getattr(response, name)():.6g}")
    else:
        data = wrdata.read(setting.folder / "buffers.txt", "ac")
        for vector in data.vectors:
            gain = float(np.interp(np.log(1e3), np.log(data.scale), np.abs(vector)))
            print(f"gain = {gain:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) == 2 else "")
    except (BenchError, MeasureError) as error:
        fail(str(error))
