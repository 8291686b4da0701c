# mellow-quad datasheet

mellow-quad is a second-order low-pass gm-C filter of 10 kHz for IHP SG13G2. Its corner is
trimmed on every request by a 5-bit successive-approximation search that compares a replica
transconductor against the chip's 1 MHz clock, so f0 holds over process, supply and
temperature without a trimmed reference. The transconductor unit, both buffers, the replica
and the capacitor array are drawn, and the figures below come from the filter with those
blocks extracted unless a table says otherwise.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vin | input | sensor signal, 150 mVpp at 2 kHz in the benches | AC coupled; its DC level must be settled when cal_done rises |
| vout | output | low-pass output at vcm | drives the ADC's 2 pF |
| vcm | reference | 0.60 V | |
| vrefl, vrefh | reference | 0.45 V and 0.85 V | only the calibration ladder loads them, 1 uA while it runs |
| ibias | reference | 100 nA into the pin | the pin is the drain of the tail line's reference device |
| clk | input | 1 MHz | |
| rst_n | input | active low | low for at least 10 us after vdd is up |
| cal_en | input | rising edge starts a calibration | synchronised inside; ignored while a calibration runs; an edge inside the preset timer starts its calibration when the timer ends |
| cal_done, code[4:0] | output | | calibration finished, trim code held |

## Operation

The filter is the two-integrator loop of the VDBA biquad. VDBA1 integrates vin - vout onto
C1 (5 pF); its buffered output drives VDBA2, which has two units in parallel (gm2 = 2 gm1 for
Q = 0.707), integrates onto C2 and drives vout. Each unit's gates see their signal and vcm
through two equal 0.5 pF MIM capacitors, so the pair takes about half of the input. An off
PMOS, whose well sits on the gate's own reference, holds each gate's DC level: vcm for the
filter input, the gate's own signal node everywhere else, so the loop is DC coupled through
its feedback and AC coupled at its input.

The units and buffers lag about 4 degrees per integrator at 10 kHz, which would lift Q to
0.78. A 160 kOhm rppd resistor in series with each integrating capacitor (cells/lead_res.sp)
adds a zero that leads by 2.9 degrees, and Q comes back to 0.71.

Every tail in the filter, the buffers and the replica is a DAC of its own: 0.6 of nominal
plus binary segments of 0.8/31, all under fixed gate lines. The code moves every tail
together, so gm and the buffers' bandwidth move together.

While rst_n is low and for 512 cycles after it rises, and from every cal_en until cal_done,
the FSM holds preset: every floating gate is tied to its reference and the loop runs at full
DC gain. All gates are released on one clock edge.

A cal_en edge that comes while the preset timer runs is held, and its calibration starts when
the timer ends. The bias lines take up to 250 us to settle after a supply ramp at ss_cold, and
an auto-zero made before then stores an offset that spoils the whole search (code 31 at
ss_cold with the edge 5 us after rst_n). So at wake cal_done comes 738 cycles after rst_n,
and the 226 cycles below count from an edge after the timer.

### Calibration

| step | cycles | what happens |
|---|---|---|
| power-up | 8 | replica, comparator and ladder on; replica output held at vcm; az high |
| auto-zero | 24 | replica closed as a follower onto its N gate, comparator preamplifier zeroed |
| each bit, MSB first | 38 | trial code 2, ramp reset to vrefl 2, step and integrate 32, strobe 1, decision 1 |
| final load | 2 | code held, calibration blocks off |

In each trial the replica's two units integrate the ladder step t1 - vrefl onto CR (C/8, 0.625 pF) for
32 clock periods, and the comparator checks whether the ramp has passed the ladder tap th,
five eighths of the way from vrefl to vrefh (0.70 V). The bit is kept when the ramp stays
below th. The replica's fixed tail segment is half an LSB smaller than the filter's, so the
search rounds to the nearest code. Two units on half the step average their own gm error,
which the calibration cannot remove, down by the square root of two. The ratio of the
ladder, N = 20.7, was set from the calibrated f0 at the three corners with the drawn blocks
extracted; only resistor ratios, a capacitor ratio and the clock reach the trim.
cal_done rises 226 cycles after the cal_en edge at the pin.

## Blocks

| block | file | contents | ports |
|---|---|---|---|
| transconductor unit | cells/ota_qfg.sp | QFG NMOS pair, tail DAC, PMOS folding sources and cascodes, cascoded NMOS mirror, two Cs/Cb dividers, two pseudo-resistors | inp inn refp refn out vbn vbp code[4:0] preset vcm vdd vss |
| buffer | cells/buf_qfg.sp | QFG follower of the same topology, gates coupled through Cs alone | in out vbnb vbp code[4:0] preset vdd vss |
| buffer 1, buffer 2 (drawn) | cells/buf_qfg_x1.sp, cells/buf_qfg_x3.sp | the buffer at scale 1 and 3 | as the buffer |
| tail DAC | cells/tail_dac.sp | fixed segment and 1 to 16 LSB segments, drain switches | vb code[4:0] tail vdd vss |
| VDBA1, VDBA2 | cells/vdba1.sp, cells/vdba2.sp | one or two units and a buffer | p n z w vbn vbnb vbp code[4:0] preset vcm vdd vss |
| replica | cells/replica.sp | two units, step, reset and power switches | t1 out vbn vbp code[4:0] az rst step en vcm vrefl vdd vss |
| replica unit (drawn) | cells/replica_unit.sp | the unit with one finger less in its fixed tail segment | as the unit |
| phase-lead resistor | cells/lead_res.sp | 160 kOhm rppd | z c vss |
| capacitor array | cells/cap_array.sp | C1, C2 (8 units), CR (1 unit), dummies | c1 c2 cr vss |
| bias | cells/bias.sp | tail line with a follower-lifted reference and its compensation capacitor, folding line, buffer tail line | ibias vbn vbnb vbp vdd vss |
| replica folding line | cells/replica_bias.sp | the vbp diode and its 68 nA copy again, for the replica alone | vbn vbpr vdd vss |
| ladder | cells/cal_ladder.sp | rppd string, enable switch | vrefl vrefh t1 th en vdd vss |
| comparator | cells/strongarm.sp | auto-zeroed preamplifier, StrongARM latch, SR latch | inp inn clk az en q vdd vss |
| analog core | cells/mellow_quad_core.sp | the above, wired | the IP's analog ports and the FSM's controls |
| calibration FSM | rtl/cal_fsm.sv | preset timer, SAR and sequencing | clk rst_n cal_en cmp code[4:0] preset az rst step strobe cal_pwr cal_done |

Every digital input of an analog block enters through its own inverter (cells/inv_lv.sp).

## Characteristics

Each figure names its netlist. "extracted" is the filter with the unit, both buffers, the
replica and the capacitor array from their extracted layouts and the rest from schematics,
as signoff judges it; "schematic" has every block from its schematic, with estimated wire
loads. Both come from `signoff sim signoff/mellow_quad.toml whole --samples 0 --at ibias=100n`
on commit c5fc2e5 (add `--schematic` for the second). The ladder ratio is set for the drawn
blocks, whose parasitics slow both the replica and the filter, so on the schematic the search
ends three to five codes lower and f0 sits 4 to 7% low. The model column is the real-number
model's calibrated f0 from the model bench (see Model).

| parameter | tt extracted | ss_cold extracted | ff_hot extracted | tt schematic | ss_cold schematic | ff_hot schematic | unit |
|---|---|---|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 9.88 | 9.75 | 10.35 | 9.35 | 9.39 | 9.68 | kHz |
| -3 dB point after calibration | 9.92 | 9.56 | 10.64 | 9.39 | 9.21 | 9.93 | kHz |
| Q, gain at f0 over gain at 1 kHz | 0.710 | 0.692 | 0.727 | 0.710 | 0.693 | 0.725 | |
| calibrated code | 17 | 17 | 19 | 13 | 14 | 14 | |
| calibration time from cal_en | 226.3 | 226.3 | 226.3 | 226.3 | 226.3 | 226.3 | cycles |
| supply power, calibration off | 1.84 | 1.61 | 2.18 | 1.84 | 1.61 | 2.18 | uW |
| THD, 150 mVpp at 2 kHz | -61.4 | -59.7 | -64.2 | -60.1 | -58.9 | -62.4 | dBc |
| HD2, HD3 | -64.7, -64.2 | -63.6, -62.1 | -66.7, -67.9 | -63.9, -62.5 | -63.2, -61.0 | -65.0, -65.9 | dBc |
| vout DC minus vcm in the tone run | -0.20 | -0.14 | -0.34 | -0.15 | -0.10 | -0.29 | mV |
| output noise, 100 Hz to 100 kHz | 121.3 | 108.9 | 136.7 | 128.1 | 113.4 | 146.9 | uVrms |
| gain at 100 kHz, from 1 kHz | -39.2 | -38.8 | -38.9 | -40.5 | -39.8 | -40.3 | dB |
| replica output still moving at the end of auto-zero | 0.49 | 0.06 | 1.13 | 0.91 | 0.23 | 1.72 | mV per 2 cycles |
| model f0 after calibration, and its error | MODEL_TT | MODEL_SS | MODEL_FF | | | | kHz, % |

With ibias at 80 nA the calibration leaves 10.26 kHz at code 31 and Q 0.726; at 125 nA it
leaves 9.67 kHz at code 8 and Q 0.704 (extracted, the same bench with `--at ibias=80n,125n` on
commit acfff36).

Phase margins of every loop with its real load (stability bench, extracted) were 77.4, 79.0
and 75.1 degrees at tt, ss_cold and ff_hot in the sign-off run of commit b677094. Neither the
loops nor their loads have changed since.

### Mismatch

The ten seeds that CI runs (tt, extracted, commit acfff36) calibrate to codes 16 to 18 and
leave f0 between 9.62 and 10.12 kHz, a mean of 9.85 kHz and a sigma of 1.87%, against the 1.67%
that three sigma inside the limit would need. `make mc` (30 seeds) was last run on commit
6cdfd36, before the calibration moved behind the preset timer: it gave a sigma of 2.24% over
28 seeds, and two seeds far off (17 with Q 0.38 at 6.81 kHz, 21 at code 24 and 11.44 kHz) whose
cause was not found. It has not been run since. The unit's own gm has a sigma of 1.04% over 20
seeds (unit alone, schematic).

### Start-up

The start-up bench ramps the supply from 0 V in 20 us, holds rst_n low for 20 us and runs the
FSM in d_cosim. cal_en rises 10 us after rst_n, inside the preset timer, so the FSM holds it
and starts the search when the timer ends. Preset then stays high until that search is done,
736 cycles after rst_n, and cal_done comes 726 cycles after the cal_en edge. A second
calibration 1.5 ms later, after the sensor's DC level has stepped from 0 to 0.6 V, leaves
code 16 where the first left 17. The clock runs only while the FSM has work, and the bench
says so. vout sits 1.89 mV from vcm 4 to 5 ms after the ramp at tt (extracted, commit
ebcb9a6 with the ladder of acfff36), and a run started with both Z nodes at vdd leaves that
state within 170 us. A 500 ms run at ff_hot on the first cut's cells peaked at 30.0 mV,
124 ms after the release, which is the drift of design review row 36.

![Calibrated response at the three corners](response.png)

![Replica ramp and trial code during a calibration at tt](calibration.png)

![Output spectrum of the 2 kHz tone at tt](tone.png)

PLOTS_NOTE

## Crossings

CI runs three corners. The crossings that the ranges allow were run once with each block's
shortest bench: `signoff sim ... --corner C --at temp=T` or `--at vdd=V` for the first three
rows, and for the passives against the transistors the ac bench run by hand with a header of
mos_ff and wcs passives, or mos_ss and bcs passives. The filter's ac figures are at code 16,
before trim, with the capacitor array extracted and the other blocks from their schematics;
the unit's offset and the array's ratio are extracted, the comparator and buffers schematic.
Every block kept working, and the untrimmed f0 stays inside the trim range (0.6 to 1.4 of
nominal current, about -41% to +38% of f0 from code 16).

| crossing | f0 at code 16 | Q | comparator threshold error | buffer gain | unit output current | C1:C2:CR error |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 70 C, passives wcs | 7.75 kHz | 0.704 | 0.02 mV | 0.9987 to 0.9990 | -0.026 nA | 0.14% |
| ff, 1.32 V, 0 C, passives bcs | 12.00 kHz | 0.713 | 0.16 mV | 0.9991 to 0.9994 | -0.020 nA | 0.18% |
| ff, 1.08 V, 70 C, passives bcs | 9.56 kHz | 0.725 | 0.10 mV | 0.9988 to 0.9992 | -0.078 nA | not run |
| ff, 1.32 V, 70 C, passives wcs | 8.25 kHz | 0.699 | not run | not run | not run | not run |
| ss, 1.08 V, 0 C, passives bcs | 11.44 kHz | 0.719 | not run | not run | not run | not run |

## Layout

![Transconductor unit](img/ota_qfg_layout.png)

![Buffers at scale 1 and 3](img/buf_qfg_layout.png)

![Replica](img/replica_layout.png)

![Capacitor array](img/cap_array_layout.png)

The pictures are drawn by doc/plot_layout.py from the GDS that `make gds` builds. The unit is
11,725 um2, buffer 1 13,969 um2, buffer 2 30,341 um2, the replica 28,518 um2 and the array
32,664 um2. Each passes the kit's DRC deck and LVS in signoff, and its own row on its extracted
netlist at every corner.

## Known limits of this cut

- The mismatch row misses (see Mismatch), and the floating gates drift over seconds after
  preset is released (design review row 36).
- At ibias 80 nA the search ends at code 31, the top of the range.
- VDBA1 and VDBA2 are not drawn as blocks of their own, and the bias, ladder and comparator
  are not drawn.
- The real-number model is not built yet, and signoff/pending lists it.
- ngspice devices are silent in a transient, and the noise figures come from .noise at the
  calibrated code.
