# Real-number model

The model is the filter and its calibration loop written as real-number SystemVerilog, with
the calibration FSM itself (rtl/cal_fsm.sv) driving the code. It runs in Icarus and carries
the records that are too long for transistors: THD over amplitude and frequency, and the
calibration over bias and over the whole code range. Every figure in it comes from one
parameter file, which the block simulations of one corner write, so the model is only as
good as that file. The hand-made file in tests/cases/model_params_tt.json lets us run it
without any simulation.

## Equations

Voltages are taken from vcm in the filter and from vrefl in the replica. Each block is one
module in model/.

| module | block | equation |
|---|---|---|
| transconductor | one unit (VDBA1) or two (VDBA2) | i = units x gm(code) x divider x f(vp - vn) |
| integrating_node | phase-lead resistor, capacitor and the units' output conductance on Z | C dvc/dt = ic, vz = vc + R ic, ic = i - units x gout(code) x vz |
| buffer | buffer 1 and buffer 2 | W = gain x Z behind one pole |
| filter | VDBA1 integrates vin - vout onto C1, VDBA2 integrates w1 - vout onto C2 and drives vout | |
| replica | replica on CR | dV/dt = replica_gm(code) x step_v / CR while step is high, V = 0 while rst is high |
| comparator | comparator | decision = V > threshold_v + comparator_offset_v, taken on the rising edge of strobe and held, low while cal_pwr is low |
| mellow_quad_model | the IP | the above with cal_fsm |
| mellow_quad_bench | the bench of run.py and records.py | reset, one calibration, then a step or tones |

For the low-pass with gm2 = 2 gm1 the equations give w0^2 = a^2 gm1 gm2 / (C1 C2) and
Q = sqrt(gm1 C2 / (gm2 C1)), about 0.707, before the phase-lead resistor, the output conductance
and the buffers move them.

The replica's gm at code c is measured with the replica's own tail, which is half an LSB
below the filter's. A trial at code c therefore tests the filter at c - 1/2, and the search
ends at the code nearest to the filter code at which the ramp meets the threshold. We call
that filter code the aim.

## Parameter file

All values are in SI units, and a missing key or a value that is not finite is an error.

| key | meaning |
|---|---|
| corner | corner name, as signoff gives it |
| clock_period_s | 1e-6 |
| divider | the quasi-floating-gate divider a, pair gate swing over unit input swing |
| unit_gm_s | 32 values, one unit's gm at DC referred to its gates, codes 0 to 31 |
| unit_compression | amplitudes_v (input amplitudes at the unit's pins, rising), codes, and ratio (for each code, the fundamental of the output current over its small-signal value, 1.0 at the first amplitude) |
| unit_gout_s | 32 values, the unit's output conductance |
| replica_gm_s | 32 values, the replica's gm from its plate to its output with its trial tail |
| c1_f, c2_f | total capacitance on Z1 and Z2 |
| cr_f | total capacitance on the replica output |
| lead_r_ohm | phase-lead resistor in series with C1 and with C2 |
| buffer1, buffer2 | gain (Vw/Vz at 1 kHz) and pole_hz |
| step_v | ladder step, t1 - vrefl |
| threshold_v | th - vrefl |
| comparator_offset_v | input-referred offset after auto-zero, 0 when not measured |
| ibias_a | bias current of the block simulations |

### Compression

The ratio in the file is a describing function, which can't be used as an instantaneous gain
because a sine spends most of its time below its peak. model/parameters.py turns it into an
odd static curve f(v) = v s(|v|), with s linear in v squared between the measured amplitudes
and a slope of 1 at the origin, whose fundamental at each amplitude gives back the measured
ratio. For a weak-inversion pair, whose ratio is that of tanh, the curve comes back within
0.1% up to 60 mV and within 1% up to 300 mV (tests/test_model.py). Past the last measured
amplitude a unit's current stays at its last level, as it does once the tail has fully
switched. The tone records count the time steps spent there (beyond_curve_steps), and none
of the records below reached it.

## Time base

The model steps by count, 50 steps a clock period (20 ns). The integrating nodes and the
replica update on the rising edge of tick, the buffers half a step later, and the clock
edges and the bench's own actions fall between them, so nothing races. The staggered updates
keep the loop's phase, and against the Laplace form of the same equations the model's f0,
-3 dB point and Q agree within 0.003%, 0.003% and 0.005% on the hand-made parameters. What
is left is a half-step lag of vout, which the measurement takes out.

## Running

`python3 model/run.py PARAMS.json [--work FOLDER]` writes the parameter package, compiles the
model with cal_fsm, releases reset 40 us in and raises cal_en 560 us in (after the 512-cycle
preset timer, as the whole bench does), and then applies a 1 mV step at vin. The step
response over 1 ms gives the spectrum at 100 points a decade from 100 Hz to 200 kHz, read
as the transistor benches read their .ac sweeps (measure/acresp.py): f0 at -90 degrees, the
-3 dB point and Q against the gain at 1 kHz. It prints code, cal_cycles, f0_hz, f3db_hz and
q, and exits with an error on a bad file or a failed run. One run takes about 3 s.

`python3 model/records.py PARAMS.json --out DIR [--only NAME,...]` writes each record as CSV,
headed by the parameter file it came from, and records.png beside them. All four take about
four minutes of CPU on one core, and each is bounded by its count of points and steps.

## Results on the hand-made parameters

The hand-made file holds the design's hand calculations, not simulations. Its ladder step
comes from N = 19.9, which was set on the extracted filter, while its other values leave out
what the extraction adds. So its calibrated f0 lands about 8% low, and these figures check
the model, not the design.

| figure | model |
|---|---|
| code | 11 (aim 10.97) |
| cal_cycles | 226.51 |
| f0 (-90 degrees) | 9235 Hz |
| -3 dB point | 8946 Hz |
| Q | 0.685 |
| formula f0 at code 11, without the phase-lead resistor, output conductance and buffers | 9128 Hz |

## Records

| record | sweep | result on the hand-made parameters | CPU |
|---|---|---|---|
| thd_amplitude | 25 to 600 mVpp at 2 kHz, 14 points | -61.3 dBc at 150 mVpp, -40 dBc reached at 476 mVpp and -46 dBc at 349 mVpp | 39 s |
| thd_frequency | 150 mVpp, 250 Hz to 20 kHz, 10 points | worst -41.5 dBc at 7 kHz | 42 s |
| calibration_ibias | 60 to 140 nA in 5 nA steps | code found = nearest code at all 17 points, code 31 (the rail) at 60 nA | 28 s |
| calibration_codes | aims a quarter code either side of every code, -0.75 to 31.75 | code found = nearest code at all 65 points | 100 s |

In both calibration records every gm, the output conductance and the buffers' poles scale
with the current, as weak inversion gives (ibias / ibias_a for the first record, a scale
that places the aim for the second). Compression, divider, gains and capacitances stay.
Only the units compress in the model, so the THD records leave out the buffers and the
output conductance, which the architecture names as the likely limit on transistors.

## Logic bench

The logic bench (benches/logic.sh, row logic_bench) runs cal_fsm with the model's replica and
comparator in Icarus (tests/logic/cal_fsm_model_tb.sv). Its replica follows the hand
calculation, and each case sets its aim through the ladder step, so the nearest code is
known. It prints `failures = N`, the number of failed checks, beside the reset test's
`unknown_outputs = N`, and lists each miss.

| cases | what is checked |
|---|---|
| aims on every code and every half code from -1 to 32 (67) | code found |
| comparator offsets of +0.4 and -0.4 LSB on aims 0.3 and 0.7 past every third code (22) | code found, moved by the offset's sign |
| a second calibration after the first, aims 5 then 27 | code found |
| a second cal_en edge 120 cycles into a calibration | ignored: one search, timed from the first edge |
| a 300 ns glitch between clock edges | no search and no change |
| a 400 ns glitch across a clock edge | one search |
| reset 120 cycles into a calibration | calibration blocks off, cal_done low, preset high, code 16 at once |
| cal_en 100 cycles into the preset timer, with a second edge while its search runs | one search, timed from the first edge; preset high until the timer ends |
| cal_en two cycles before the timer ends, after a second reset, and one more after it | search timed from its edge; preset high from the timer into the search until cal_done |

Every calibration is also checked for cal_done within 250 cycles of its cal_en edge, inside
the preset timer too, for preset high from cal_en until cal_done,
and for cal_pwr, az, rst, step and strobe low for 40 cycles afterwards. An aim exactly on a
half code is a tie, because the upper code's ramp then meets the threshold exactly, and
either neighbour passes. cal_en reaches the FSM through two synchroniser flops and an edge
detect, so preset is checked from the third clock edge after the cal_en edge. All 98 cases
and 484 checks pass. Mutated copies of the FSM (comparator decision inverted: 96 misses;
strobe one cycle early: 80; preset not held after the timer: 95; an edge inside the timer held
until the timer ends, as the FSM once did: 1; cal_pwr left on: 97; the planted code-reset
fault: 1, and 510 unknown outputs in the reset test) and a comparator with its offset sign
swapped each give misses (Icarus, run by hand on the present FSM).

## What the model leaves out

- The floating gates' leakage and the AC coupling of the input, so nothing below about 20 Hz
  and no drift.
- Preset, which only holds the floating gates and does not change the filter's function.
- Distortion of the buffers and of the output conductance, noise, offsets and mismatch.
- The replica's own output conductance and the ramp's droop, unless the block simulations
  fold them into replica_gm_s.
