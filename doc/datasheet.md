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
| cal_en | input | rising edge starts a calibration | synchronised inside; ignored while a calibration runs |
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
ladder, N = 19.9, was set from the calibrated f0 at tt with the drawn blocks extracted; only
resistor ratios, a capacitor ratio and the clock reach the trim.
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
| ladder | cells/cal_ladder.sp | rppd string, enable switch | vrefl vrefh t1 th en vdd vss |
| comparator | cells/strongarm.sp | auto-zeroed preamplifier, StrongARM latch, SR latch | inp inn clk az en q vdd vss |
| analog core | cells/mellow_quad_core.sp | the above, wired | the IP's analog ports and the FSM's controls |
| calibration FSM | rtl/cal_fsm.sv | preset timer, SAR and sequencing | clk rst_n cal_en cmp code[4:0] preset az rst step strobe cal_pwr cal_done |

Every digital input of an analog block enters through its own inverter (cells/inv_lv.sp).

## Characteristics

Schematic figures from the sign-off run of commit d2dd5f9, tt (1.2 V, 27 C), ss_cold (1.08 V,
0 C, passives wcs) and ff_hot (1.32 V, 70 C, passives bcs).

| parameter | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 10.01 | 9.75 | 9.80 | kHz |
| -3 dB point after calibration | 11.01 | 10.70 | 10.56 | kHz |
| Q, gain at f0 over gain at 1 kHz | 0.78 | 0.77 | 0.76 | |
| calibrated code | 17 | 17 | 17 | |
| f0 before trim, code 16 | 9.79 | 9.53 | 9.64 | kHz |
| calibration time from cal_en | 226.3 | 226.3 | 226.3 | cycles |
| supply power, calibration off | 1.80 | 1.57 | 2.22 | uW |
| THD, 150 mVpp at 2 kHz | -61.7 | -59.9 | -50.8 | dBc |
| gain at 2 kHz | 0.006 | 0.005 | -0.070 | dB |
| gain at 100 kHz, from 1 kHz | -39.6 | -40.1 | -39.9 | dB |
| output noise, 100 Hz to 100 kHz | 156.3 | 143.3 | 178.0 | uVrms |
| buffer gain at 1 kHz, VDBA1 and VDBA2 | 0.9994, 0.9993 | 0.9993, 0.9992 | 0.9993, 0.9989 | V/V |
| low-frequency corner, at 70 C | 0.20 | 0.16 | 0.26 | Hz |
| comparator threshold error after auto-zero | 0.09 | -0.01 | 0.11 | mV |
| replica output still moving at the end of auto-zero | 0.35 | 0.02 | 0.51 | mV per 2 cycles |

Ten mismatch seeds at tt gave f0 from 9.79 to 10.49 kHz after calibration. With ibias at
125 nA the calibration leaves 10.14 kHz (code 9); at 80 nA it leaves 9.31 kHz (code 29),
outside the limit.

![Calibrated response at the three corners](response.png)

![Replica ramp and trial code during a calibration at tt](calibration.png)

![Output spectrum of the 2 kHz tone at tt](tone.png)

The plots are written by doc/plot_datasheet.py from the run folders of the whole bench.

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

## Known limits of this cut

- Integrated output noise is over 150 uVrms at tt and ff_hot.
- With ibias at 80 nA instead of 100 nA the calibration does not reach 10 kHz.
- Stability, start-up, the real-number model, the FSM's layout flow and the drawn core are
  not built yet; signoff/pending lists each.
- ngspice devices are silent in a transient, and the noise figures come from .noise at the
  calibrated code.
