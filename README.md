# mellow-quad

mellow-quad is a second-order gm-C low-pass filter IP for the always-on sensor channel of a
low-power microcontroller on IHP SG13G2. It sits between a sensor pin and the ADC, runs from
1.2 V, and tunes its own corner to 10 kHz from the chip's 1 MHz clock whenever the controller
asks. The transconductors are quasi-floating-gate VDBAs: each input
pair sees its signal through two equal MIM capacitors, so it takes half the input, and a
pseudo-resistor of two weakly-on halves, biased from replicas in the bias block, holds each
gate's DC level.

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

Figures of the CI run of commit 8c77c73, at tt (1.2 V, 27 C),
ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V, 70 C, passives bcs). VDBA1 and VDBA2
(their units and buffers placed and wired), the replica and the capacitor array come from their
extracted layouts and every other block from its schematic. Each drawn-block configuration (the
unit, the buffers, VDBA1, VDBA2, the replica and the array) ended `SIGNOFF PASS`. The whole
filter's run misses the noise and the low-frequency corner at ff_hot, both in signoff/pending
(see Use for how that CI run ended).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 9.5 to 10.5 kHz | 10.00 kHz (code 18) | 10.13 kHz (code 19) | 10.01 kHz (code 18) |
| Q (project row) | 0.672 to 0.742 | 0.713 | 0.693 | 0.731 |
| f0 at ibias 80 and 125 nA (project row) | 9.5 to 10.5 kHz | 9.86 kHz (code 29, Q 0.727), 10.19 kHz (code 10, Q 0.704) | | |
| f0 over ten mismatch seeds | 9.5 to 10.5 kHz | 9.67 to 10.25 kHz (codes 17 to 19) | | |
| cycles from cal_en to cal_done, edge after the preset timer | at most 250 | 226.3 | 226.3 | 226.3 |
| cycles from a cal_en edge 10 us after rst_n to cal_done, after a supply ramp (project row, start-up bench) | at most 250 | 226.3 (code 18) | 226.3 (code 19) | 226.3 (code 19, one above the whole bench's) |
| supply power of the analog core, calibration off; the calibration FSM's own supply with clk running is not included | at most 3.6 uW | 2.02 uW | 1.78 uW | 2.33 uW |
| THD, 150 mVpp at 2 kHz, after a 0.4 s hold | at most -40 dBc | -63.2 dBc | -61.6 dBc | -47.1 dBc, which includes vout's drift in the first milliseconds of the tone and so overstates the distortion |
| output noise, 100 Hz to 100 kHz | at most 150 uVrms | 125.8 uVrms | 111.0 uVrms | 156.8 uVrms: missed, in signoff/pending |
| gain at 100 kHz | at most -30 dB | -39.0 dB | -38.2 dB | -39.6 dB |
| buffer gain Vw/Vz | at least 0.95 | 0.9998 to 1.0016 over the corners | | |
| low-frequency corner at 70 C | at most 20 Hz | 10.3 Hz | 7.4 Hz | 23.6 Hz: missed, in signoff/pending |
| release with the tone present, mean vout - vcm 4 to 5 ms after cal_done (project row) | at most 30 mV | 13.0 mV | -4.6 mV | 4.7 mV |
| vout - vcm after a 0.4 s hold (project row) | at most 30 mV | -0.03 mV | 0.07 mV | -0.20 mV |
| f0 after the hold, three tones (project row) | 9.5 to 10.5 kHz | 9.91 kHz | 10.02 kHz | 9.95 kHz |
| overload recovery, mean vout - vcm 20 to 25 ms after 10 ms at 1.2 V (project row) | at most 30 mV | -7.0 mV | -6.9 mV | -28.6 mV |
| phase margin, worst loop | at least 60 deg | 67.4 deg (bias follower) | 70.6 deg (bias follower) | 75.9 deg (buffer 1) |
| vout error 4 to 5 ms after a supply ramp | at most 30 mV | 0.01 mV | 0.01 mV | 0.17 mV |
| model's calibrated f0 against the transistors' | at most 2% | 1.84% | 1.92% | 1.32% |

Both stretch rows are met at the three corners: THD under -46 dBc (-47.1 dBc at ff_hot), and
f0 within 3% for the calibrations that it was measured on, a cal_en edge after the preset
timer (whole bench) and one 10 us after rst_n in the start-up bench, whose code 19 at ff_hot
gives 10.19 kHz in the ac bench. A cal_en sooner after reset can end further from the code of a
calibration after the timer (datasheet, Known limits), and the ten mismatch seeds reach
9.67 kHz, 3.3% low. The datasheet (doc/datasheet.md) has the first cut's figures and the model's beside
these.

Only `SIGNOFF PASS` is signed off, and only the sign-off run in CI judges these rows.
signoff/pending lists what is still open, with the reason for each, and `make test` prints
it: the output noise and the input's low-frequency corner at ff_hot, which signoff judges
and leaves open (the pseudo-resistors there are 15 GOhm, not about 30); and, as the project's
own rows that signoff does not judge, the
replica's ramp at the two hot crossings with a 1.08 V supply, which CI does not run, the
thirty-seed sigma of 1.71% against the 1.67% aimed at, and f0 after calibration at the
crossings that `make corners` does not run yet.

## Use

`make typ` builds the drawn blocks' netlists, runs the whole filter once at tt and 100 nA and
prints every figure (19.1 minutes on a fresh clone of commit ed40f43 with an empty HOME, most of it
the calibration and the operating-point transient past the gates' release). `make test` is what CI runs: it builds the
drawn blocks and their merged netlists, then runs the script tests and each drawn block's
sign-off beside the whole sign-off, prints their logs and the open items, and ends with the
whole sign-off's verdict. CI must end within 7200 s, and aims at 30 minutes. On a clean clone
of commit 45bdf59 (8 cores, empty HOME) .ci/run took 94 minutes, of which the whole sign-off's
spec check took 4710 s and its planted faults 902 s. The benches split their operating-point
transients into decks of one analysis each and run them side by side, and signoff/mellow_quad.toml
doubles every bench's time-out (patience = 2). That run failed, because the start-up bench's two
runs, side by side there, stopped on Icarus; they now run one after the other (doc/failures.md).

| target | what it writes | time on 8 cores |
|---|---|---|
| `make corners` | the whole filter at the three corners and at ibias 80 and 125 nA, into build/signoff/mellow_quad.sim.whole/spec | 4.1 minutes on commit 2971121 |
| `make mc` | thirty fixed mismatch seeds at tt (CI runs ten), into build/signoff/mellow_quad.sim.whole/spec/whole, and their figures with each row's spread | 18.4 minutes on commit 0b6a909 |
| `make layout` | every drawn block into build/, Magic's netlists with their fingers merged, then DRC, LVS and each block's own row | about 5 minutes |
| `make model` | the model bench at the three corners (block simulations, the model's and the transistors' calibrated f0), then the model's long records into build/model/CORNER | 17.8 minutes on a clean clone of commit bd21c99, 16.3 minutes on commit 0b6a909 (the bench's three corners in parallel, then the records one corner after another) |
| `make flow` | the calibration FSM through the stock OpenROAD flow into build/flow, with its worst slack and violation count | 1.6 minutes on a clean clone of commit bd21c99 |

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
