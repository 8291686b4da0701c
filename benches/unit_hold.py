#!/usr/bin/env python3
"""One transconductor unit as a follower, held for as long as the whole bench's hold: its output
offset from vcm at the end, and in the first millisecond for comparison.

    python3 benches/unit_hold.py      first_ms_offset_mv offset_mv

The P input and both references sit at vcm, the N input is the output, so the output follows
the P gate and shows how far the gates' levels move once preset has let go. The hold lines are
the bias block's devices, taken from its schematic."""

import numpy as np

from filterbench import BenchError, Setting, fail, inlined, run
from measure import MeasureError, wrdata

MID_CODE = 16
RELEASE = 100e-6
HOLD_S = 0.4


def deck(setting):
    bits = "\n".join(f"vc{bit} code{bit} 0 {{{(MID_CODE >> bit) & 1}*vdd}}" for bit in range(5))
    return f"""* ota_qfg as a follower, held for {HOLD_S:g} s after preset lets go
.include "{setting.header}"
.include "{setting.netlist}"
.param vdd={setting.vdd}

* The current tolerance sits a decade under the smallest leakage on a gate (about 10 fA at
* 0 C), and gmin at its default would put picoamperes on every gate. At that tolerance Newton
* needs more than ten iterations at some time points, so itl4 lets it have them.
.option abstol=1e-16 chgtol=1e-20 gmin=1e-18 itl4=200

vdd vdd 0 {{vdd}}
vvss vss 0 0
ibias vdd ibias 100n
vcmsrc vcms 0 0.6
rvcm vcms vcm 1k
cvcm vcm 0 10p

* hold lines, the bias block's devices
{inlined("bias")}

* code {MID_CODE}, preset let go as the FSM does at cal_done, over 1 us: with a 20 ns edge one
* seed of the planted fault stopped at the edge (timestep too small at presetb)
{bits}
vpreset presets 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 1e-6:g} 0)
rpreset presets preset 1k

xdut vcm out vcm out out vbn vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg
cload out vss 5p

.control
set wr_singlescale
set wr_vecnames
tran 10u {HOLD_S:g} 0 20m
wrdata unit_hold.txt v(out) v(vcm)
.endc
.end
"""


def main():
    setting = Setting()
    run(setting, "unit_hold", deck(setting))
    data = wrdata.read(setting.folder / "unit_hold.txt", "tran")
    wave = dict(zip(data.names, data.vectors))
    if data.scale[-1] < HOLD_S * (1 - 1e-6):
        raise BenchError(f"the hold stopped at {data.scale[-1]:g} s, not {HOLD_S:g} s")
    offset = 1e3 * (wave["v(out)"] - wave["v(vcm)"])
    print(f"first_ms_offset_mv = {float(np.interp(RELEASE + 1e-3, data.scale, offset)):.6g}")
    print(f"offset_mv = {float(offset[-1]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        fail(str(error))
