# mellow-quad

mellow-quad is a second-order gm-C low-pass filter IP for the always-on sensor channel of a
low-power microcontroller on IHP SG13G2. It sits between a sensor pin and the ADC, runs from
1.2 V on about 1.8 uW, and tunes its own corner to 10 kHz from the chip's 1 MHz clock
whenever the controller asks. The transconductors are quasi-floating-gate VDBAs: each input
pair sees its signal through two equal MIM capacitors, so it takes half the input, and an off
PMOS holds each gate's DC level.

```
 vin --10k--> P1 [gm1] Z1 --C1            VDBA1: one unit and buffer 1
              N1 <----------------------------------------------+
                  Z1 -> [buf1] W1 -> P2 [2 x gm1] Z2 --C2         |   VDBA2: two units and buffer 2
                                    N2 <----+   Z2 -> [buf2] W2 = vout --> ADC (2 pF)
                                            +------------------------+

 calibration: cal_fsm (SAR) --code[4:0]--> every tail DAC (units, buffers, replica)
              replica unit integrates a ladder step onto CR (C/8) for 32 cycles,
              StrongARM comparator with an auto-zeroed preamplifier checks it against the ladder tap
```

## Results

Figures of the whole-filter bench (calibration with the FSM in d_cosim, then .ac, .noise and
the 2 kHz tone) at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V,
70 C, passives bcs), with the unit, both buffers, the replica and the capacitor array from
their extracted layouts and the rest from schematics. They come from `signoff sim
signoff/mellow_quad.toml whole --samples 0 --at ibias=100n` on commit c5fc2e5. The ten seeds
and both ibias points come from the same bench on commit acfff36, whose .ac still started from
the state after the preset release (at tt that read 9.86 kHz where c5fc2e5 reads 9.88 kHz).
Stability, start-up and the model are in the datasheet with their runs.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 9.5 to 10.5 kHz | 9.88 kHz (code 17) | 9.75 kHz (code 17) | 10.35 kHz (code 19) |
| -3 dB point | | 9.92 kHz | 9.56 kHz | 10.64 kHz |
| Q (project row) | 0.672 to 0.742 | 0.710 | 0.692 | 0.727 |
| f0 at ibias 80 and 125 nA (project row) | 9.5 to 10.5 kHz | 10.26 kHz (code 31), 9.67 kHz (code 8) | | |
| f0 over ten mismatch seeds | 9.5 to 10.5 kHz | 9.62 to 10.12 kHz, sigma 1.87% | | |
| cycles from cal_en to cal_done | at most 250 | 226.3 | 226.3 | 226.3 |
| supply power, calibration off | at most 3.6 uW | 1.84 uW | 1.61 uW | 2.18 uW |
| THD, 150 mVpp at 2 kHz | at most -40 dBc | -61.4 dBc | -59.7 dBc | -64.2 dBc |
| output noise, 100 Hz to 100 kHz | at most 150 uVrms | 121.3 uVrms | 108.9 uVrms | 136.7 uVrms |
| gain at 100 kHz | at most -30 dB | -39.2 dB | -38.8 dB | -38.9 dB |

Only `SIGNOFF PASS` is signed off, and only the sign-off run in CI judges these rows.
signoff/pending lists what is still open, with the reason for each.

## Use

`make typ` runs the whole filter once at tt and 100 nA and prints every figure (about 9
minutes). `make test` runs the script and logic tests, draws and checks the layout, and then
the whole sign-off, which is what CI runs (about 30 minutes on 8 cores).

| target | what it writes | time on 8 cores |
|---|---|---|
| `make corners` | the whole filter at the three corners, into build/signoff/mellow_quad/spec | about 12 minutes |
| `make mc` | thirty fixed mismatch seeds at tt (CI runs ten) | about 45 minutes |
| `make layout` | every drawn block into build/, Magic's netlists with their fingers merged, then DRC, LVS and each block's own row | about 5 minutes |
| `make model` | the model bench at the three corners (block simulations, the model's and the transistors' calibrated f0), then the model's long records into build/model | MODEL_TIME |
| `make flow` | the calibration FSM through the stock OpenROAD flow into build/flow, with its worst slack and violation count | about 2 minutes |

Tools the project needs: signoff (the sign-off command, whose last line is the verdict),
ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog, KLayout, OpenROAD and Yosys
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, Matplotlib and pytest, and
the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages into a venv of
the checkout and runs `make test`.

No own script of the two IHP rules that the specification names (LU.b and the wide-line
spacing) is written, because the DRC in signoff runs the kit's KLayout deck with its FEOL,
BEOL and recommended rules, which hold LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; the reason for each size is beside the device |
| layout/ | one klayout.db script a drawn block |
| scripts/ | the finger merge of extracted netlists |
| rtl/ | cal_fsm.sv and its d_cosim wrapper |
| flow/ | the FSM's configuration, constraints and run script for the stock OpenROAD flow |
| model/ | the real-number model in SystemVerilog, its runner and its records (doc/model.md) |
| benches/ | the benches that signoff runs |
| measure/ | f0 and THD extraction from ngspice output, and the flow's report reader |
| tests/ | script tests, logic tests, planted faults and their inputs |
| doc/ | datasheet, design review, design failures |
| signoff/ | configuration, the locked limits and the pending list |
