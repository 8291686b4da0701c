# mellow-quad datasheet

mellow-quad is a second-order low-pass gm-C filter of 10 kHz for IHP SG13G2. Its corner is
trimmed on every request by a 5-bit successive-approximation search that compares a replica
transconductor against the chip's 1 MHz clock, so f0 holds over process, supply and
temperature without a trimmed reference. The drawn core is VDBA1, VDBA2 (each its units and
buffer placed and wired), the replica and the capacitor array, and the figures below come
from the filter with those blocks extracted unless a table says otherwise.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| vin | input | sensor signal, 150 mVpp at 2 kHz in the benches | AC coupled; its DC level must be settled before cal_en, since a filter still railed by a DC step can leave the search one code low |
| vout | output | low-pass output at vcm | drives the ADC's 2 pF |
| vcm | reference | 0.60 V | |
| vrefl, vrefh | reference | 0.45 V and 0.85 V | only the calibration ladder loads them, 1 uA while it runs |
| ibias | reference | 100 nA into the pin | the pin is the drain of the tail line's reference device |
| clk | input | 1 MHz | |
| rst_n | input | active low | low for at least 10 us after vdd is up |
| cal_en | input | rising edge starts a calibration | synchronised inside; ignored while a calibration runs; every edge, one inside the preset timer too, starts its search at once, and cal_done comes 226 to 227 cycles after it (an edge soon after a supply ramp: see Known limits) |
| cal_done, code[4:0] | output | | calibration finished, trim code held |

## Operation

The filter is the two-integrator loop of the VDBA biquad. VDBA1 integrates vin - vout onto
C1 (5 pF); its buffered output drives VDBA2, which has two units in parallel (gm2 = 2 gm1 for
Q = 0.707), integrates onto C2 and drives vout. Each unit's gates see their signal and vcm
through two equal 0.5 pF MIM capacitors, so the pair takes about half of the input. A
pseudo-resistor holds each gate's DC level against its reference: vcm for the filter input,
the gate's own signal node everywhere else, so the loop is DC coupled through its feedback and
AC coupled at its input. Each pseudo-resistor is a PMOS half (well on the reference) and an
NMOS half in series, 0.3/10 um each, whose gates sit on the bias block's filter lines vfp and
vfn. The lines are made by replicas of 250 halves on vcm, so each half saturates near 1.5 pA at
every corner. Near balance the pair is 34 GOhm at tt and ss_cold and 15 GOhm at ff_hot
(slow DC sweeps outside CI, doc/failures.md), which puts the input's high-pass corner near
10 Hz, and a gate that an overload drives far from its reference moves by at most that current
over its capacitance.

The units and buffers lag a few degrees per integrator at 10 kHz, and each degree of lag lifts
Q by about 1.2%. A 160 kOhm rppd resistor in series with each integrating capacitor
(cells/lead_res.sp) adds a zero at 1/(2 pi 160 kOhm 5 pF) = 199 kHz, which leads by 2.9
degrees at 10 kHz (hand figure). Each VDBA's net excess phase is then -1.04 and -1.03 degrees
at tt, and Q is 0.713 (CI runs of commits 4294127 and d9b9f81, extracted).

Every tail in the filter, the buffers and the replica is a DAC of its own: 0.6 of nominal
plus binary segments of 0.8/31, all under fixed gate lines. The code moves every tail
together, so gm and the buffers' bandwidth move together.

While rst_n is low and for 512 cycles after it rises, and from every cal_en until cal_done,
the FSM holds preset: every floating gate is tied to its reference and the loop runs at full
DC gain. All gates are released on one clock edge, but slowly: when preset falls, the bias
block pulls both filter lines past their hold levels and lets them back over about 2 ms, so
every gate's high-pass corner sweeps from several kHz down through the band and the gate keeps
its input's mean rather than the value it had on the edge. The replica's pseudo-resistors are
held off after auto-zero instead, because one of its gates is referred to the ramping output.

Every cal_en edge starts its search at once, one that comes while the preset timer runs too,
and cal_done comes 226 to 227 cycles after the edge; preset then holds until both the timer and
the search have ended. A search right after a supply ramp reads the tail line while the
filter's own start-up still moves it (see Start-up and Known limits).

### Calibration

| step | cycles | what happens |
|---|---|---|
| power-up | 8 | replica, comparator and ladder on; replica output held at vcm; az high |
| auto-zero | 24 | replica closed as a follower onto its N gate, comparator preamplifier zeroed |
| each bit, MSB first | 38 | trial code 2, ramp reset to vrefl 2, step and integrate 32, strobe 1, decision 1 |
| final load | 2 | code held, calibration blocks off |

In each trial the replica's two units integrate the ladder step t1 - vrefl onto CR (C/8, 0.625 pF) for
32 clock periods, and the comparator checks whether the ramp has passed the ladder tap th,
0.634 of the way from vrefl to vrefh (0.704 V). The bit is kept when the ramp stays
below th. The replica's fixed tail segment is half an LSB smaller than the filter's, so the
search rounds to the nearest code. Two units on half the step average their own gm error,
which the calibration cannot remove, down by the square root of two. The replica's folding
sources hang on a line of their own, fed by a copy of the tail DAC under the same code, so
each mirror branch carries half a tail at every code: the mismatch currents of the fold and
the mirror then scale with gm, and the offset that auto-zero stores at code 16 holds for
every trial. The ratio of the ladder, N = (th - vrefl)/(t1 - vrefl) = 22.8, was set from the
calibrated f0 at tt and ff_hot and the ten mismatch seeds with the drawn blocks extracted (a CI
run of commit 2962cf0 at N = 21.72 read 9577 and 9705 Hz, and the seeds about 1% lower, after
the pseudo-resistors and the replica's halves changed); only resistor ratios, a capacitor
ratio and the clock reach the trim.
cal_done rises 226 cycles after the cal_en edge at the pin.

The code then holds until the next cal_en, and while it holds f0 follows the temperature: at tt
and code 16 the ac bench reads 9.55 kHz at 27 C and 8.43 kHz at 70 C (CI run of commit 8c77c73,
drawn blocks extracted), -11.8% over 43 K, about -0.27% per kelvin on average (no colder run at a
held code was made). A calibration that lands on 10 kHz thus leaves about 18 K before f0 leaves
the 5% of its limit, and about 3.7 K fewer for each 1% by which the calibration left f0 off
10 kHz on the side it moves to (warming lowers f0). cal_en must be raised again before the
temperature has moved that far since the last calibration.

## Blocks

| block | file | contents | ports |
|---|---|---|---|
| transconductor unit | cells/ota_qfg.sp | QFG NMOS pair, tail DAC, PMOS folding sources and cascodes, cascoded NMOS mirror, two Cs/Cb dividers, two pseudo-resistors of a PMOS and an NMOS half with their hold drives | inp inn refp refn out vbn vbp vhp vhn code[4:0] preset vcm vdd vss |
| buffer | cells/buf_qfg.sp | QFG follower of the same topology, gates coupled through Cs alone | in out vbnb vbp vhp vhn code[4:0] preset vdd vss |
| buffer 1, buffer 2 (drawn) | cells/buf_qfg_x1.sp, cells/buf_qfg_x3.sp | the buffer at scale 1 and 3 | as the buffer |
| tail DAC | cells/tail_dac.sp | fixed segment and 1 to 16 LSB segments, drain switches | vb code[4:0] tail vdd vss |
| VDBA1, VDBA2 (drawn) | cells/vdba1.sp, cells/vdba2.sp | one or two units and a buffer | p n z w vbn vbnb vbp vhp vhn code[4:0] preset vcm vdd vss |
| replica | cells/replica.sp | two units, step, reset and power switches | t1 out vbn vbp vhp vhn code[4:0] az rst step en vcm vrefl vdd vss |
| replica unit (drawn) | cells/replica_unit.sp | the unit with one finger less in its fixed tail segment | as the unit |
| phase-lead resistor | cells/lead_res.sp | 160 kOhm rppd | z c vss |
| capacitor array | cells/cap_array.sp | C1, C2 (8 units), CR (1 unit), dummies | c1 c2 cr vss |
| bias | cells/bias.sp | tail line with a follower-lifted reference and its compensation capacitor, folding line, buffer tail line, hold-line replica loops, filter lines vfp and vfn with their release | ibias vcm vbn vbnb vbp vfp vfn preset vdd vss |
| replica folding line | cells/replica_bias.sp | the vbp diode again, fed by a copy of the tail DAC at twice the replica unit's tail, so the replica's folding current follows the code | vbn vbpr code[4:0] vdd vss |
| ladder | cells/cal_ladder.sp | rppd string, enable switch | vrefl vrefh t1 th en vdd vss |
| comparator | cells/strongarm.sp | auto-zeroed preamplifier, StrongARM latch, SR latch | inp inn clk az en q vdd vss |
| analog core | cells/mellow_quad_core.sp | the above, wired | the IP's analog ports and the FSM's controls |
| calibration FSM | rtl/cal_fsm.sv | preset timer, SAR and sequencing | clk rst_n cal_en cmp code[4:0] preset az rst step strobe cal_pwr cal_done |

Every digital input of an analog block enters through its own inverter (cells/inv_lv.sp).

## Characteristics

Each figure names its netlist and run. The left three columns are this cut, with VDBA1, VDBA2,
the replica and the capacitor array from their extracted layouts and the rest from schematics,
as signoff judges it, from the CI run of commit 8c77c73. The whole bench takes .ac, .noise and the tone after the gates' release and, for the
tone, after a 0.4 s hold. The right three columns are the first cut with its old pseudo-resistors,
extracted, from the sign-off run of commit 0b6a909, whose benches took every figure in the first
milliseconds after preset let go. The model rows are the real-number model's, from the model
bench.

| parameter | tt | ss_cold | ff_hot | tt, first cut | ss_cold, first cut | ff_hot, first cut | unit |
|---|---|---|---|---|---|---|---|
| f0 after calibration (-90 degree point) | 10.00 | 10.13 | 10.01 | 10.05 | 9.92 | 9.91 | kHz |
| -3 dB point after calibration | 10.08 | 9.93 | 10.34 | 10.12 | 9.73 | 10.22 | kHz |
| Q, gain at f0 over gain at 1 kHz | 0.713 | 0.693 | 0.731 | 0.712 | 0.693 | 0.729 | |
| calibrated code | 18 | 19 | 18 | 18 | 18 | 17 | |
| calibration time from cal_en, edge after the preset timer | 226.3 | 226.3 | 226.3 | 226.3 | 226.3 | 226.3 | cycles |
| calibration time from a cal_en edge 10 us after rst_n (start-up bench) | 226.3 | 226.3 | 226.3 | 726 | 726 | 726 | cycles |
| code left by that calibration at wake | 18 | 19 | 19 | | | | |
| supply power of the analog core, calibration off (FSM not included, see below) | 2.02 | 1.78 | 2.33 | 1.92 | 1.68 | 2.28 | uW |
| THD, 150 mVpp at 2 kHz | -63.2 | -61.6 | -47.1, drift included (see below) | -61.9 | -60.2 | -63.1 | dBc |
| HD2, HD3 | -70.6, -64.5 | -70.8, -62.6 | -48.5 (drift included), -57.5 | -64.9, -64.9 | -63.9, -62.7 | -65.4, -67.1 | dBc |
| vout DC minus vcm in the tone run | -0.05 | 0.12 | -3.31 | -0.23 | -0.17 | -0.44 | mV |
| output noise, 100 Hz to 100 kHz | 125.8 | 111.0 | 156.8 | 119.7 | 107.2 | 139.7 | uVrms |
| gain at 100 kHz, from 1 kHz | -39.0 | -38.2 | -39.6 | -38.9 | -38.5 | -39.7 | dB |
| input's high-pass corner at 70 C (ac bench, code 16) | 10.3 | 7.4 | 23.6 | | | 0.26 | Hz |
| worst phase margin (buffers, bias follower, replica, preamplifier) | 67.4 | 70.6 | 75.9 | 77.7 | 79.2 | 75.4 | deg |
| vout error 4 to 5 ms after a supply ramp | 0.01 | 0.01 | 0.17 | 0.25 | 0.27 | 0.42 | mV |
| replica output still moving at the end of auto-zero | 1.78 | 0.33 | 4.68 | 0.33 | 0.06 | 0.69 | mV per 2 cycles |
| model: code, and f0 after calibration | 18, 10.19 | 19, 10.32 | 18, 10.14 | 17, 10.01 | 18, 10.10 | 17, 10.10 | kHz |
| model bench, transistors: code, and f0 after calibration | 18, 10.00 | 19, 10.13 | 18, 10.01 | 18, 10.05 | 18, 9.92 | 17, 9.91 | kHz |
| model's f0 error (at most 2%) | 1.84 | 1.92 | 1.32 | 0.44 | 1.80 | 1.93 | % |

At ff_hot the noise and the input's high-pass corner miss their limits (see Known limits and
signoff/pending). The whole bench takes THD, HD2 and HD3 from an FFT over the two periods of the
tone that start 0.5 ms after it begins, with no drift removed; at ff_hot vout's mean still moves
in those first milliseconds of the tone, so the THD and HD2 there include that drift and
overstate the distortion.
The supply row is the analog core's current alone: the whole bench runs the calibration FSM in
d_cosim, which draws nothing, and stops clk while the FSM is idle, so the FSM's own supply with
the 1 MHz clock running is not included, and no bench of the project measures it.
With ibias at 80 nA the calibration leaves 9.86 kHz at code 29 and Q 0.727; at 125 nA it leaves
10.19 kHz at code 10 and Q 0.704. The ten mismatch seeds leave 9.67 to 10.25 kHz at codes 17
to 19. The worst phase margin at tt and ss_cold is now the bias follower's loop (67.4 and 70.6
degrees, with 26.6 and 27.7 kHz of bandwidth), since its follower carries 120 nA and the
capacitor across it is 4.5 pF so that the tail line settles soon after a supply ramp; with
20 nA and 10 pF it had 92 to 97 degrees (design review row 31).

### Mismatch

`make mc` (thirty fixed seeds at tt and ibias 100 nA, drawn blocks extracted, commit 0b6a909, 18.4
minutes on 8 cores) leaves the calibrated f0 at a mean of 9966 Hz with a sigma of 171 Hz,
1.71% of the mean, from 9670 to 10348 Hz. The search ends at code 17 on sixteen seeds, 18 on
twelve and 19 on two, and Q stays between 0.702 and 0.730. Three sigma, 5.1%, does not fit
inside the 5% of the limit: mean minus three sigma is 9454 Hz, and the sigma misses the
1.67% that the project aims at (signoff/pending, mc_sigma). Every one of the thirty seeds
calibrates inside 9.5 to 10.5 kHz. CI runs the first ten of these seeds (see
Characteristics). Those thirty seeds predate the new pseudo-resistors and were not run again on
this cut.

Where the spread comes from, from the same thirty runs: f0 divided by the tail current of the
code that each seed found spreads by 0.89% (1 sigma), the filter's own gm/C mismatch, which
the calibration cannot see; the rounding of a code step of about 2.5% adds about 0.74%; the
rest, about 1.2% by subtracting the squares, is the replica's mismatch against the filter. The earlier record, a sigma of
1.37% about 9855 Hz (commit 9ec97d3), had the VDBAs from their schematics; the drawn VDBAs
bring their own device names, so every seed is a new draw, and a sigma taken from thirty
seeds is itself uncertain by about 13%.

Auto-zero stores the replica's offset at code 16 only. The replica's folding sources hang on a
copy of the tail DAC under the same code, so every mismatch current in the replica scales with
its gm and that offset holds at every trial (design review row 42, doc/failures.md).

### Hold, release and overload

The filter is always on, so the whole bench also judges it after its first milliseconds. From
the calibration's state it lets preset go with the 150 mVpp 2 kHz tone at its peak on the
release edge and takes the mean output offset 4 to 5 ms later. From the same state it holds the
filter for 0.4 s with the clock stopped and vin at its DC level, ten times the slowest gate's
time constant (34 GOhm on 1.1 pF), and from the hold's end it runs the tone, three 10 mV tones at
9, 10 and 11 kHz whose -90 degree point gives f0, and an overload that rails vin to 1.2 V for
10 ms, whose mean offset 20 to 25 ms after the input returns is the recovery figure.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| release with the tone present, mean vout - vcm (30 mV) | 13.00 mV | -4.57 mV | 4.73 mV |
| after the 0.4 s hold, vout - vcm (30 mV) | -0.03 mV | 0.07 mV | -0.20 mV |
| THD after the hold (-40 dBc) | -63.2 dBc | -61.6 dBc | -47.1 dBc, drift included (see Characteristics) |
| f0 after the hold, three tones (9.5 to 10.5 kHz) | 9.91 kHz | 10.02 kHz | 9.95 kHz |
| overload recovery, mean vout - vcm (30 mV) | -6.96 mV | -6.86 mV | -28.57 mV |

These are from the CI run of commit 8c77c73, drawn blocks extracted. The unit alone as a
follower, held as long, leaves -4.87 to +4.32 mV over ten seeds at tt (`signoff run` of
signoff/ota_qfg.toml on the cells and benches of commit 6bde7f1; see doc/failures.md). At
ff_hot the halves pass more than their design current (see Known limits): the overload moves
the input gate further, so its recovery figure sits close to its limit there.

### Start-up

The start-up bench ramps the supply from 0 V in 20 us, holds rst_n low for 20 us and runs the
FSM in d_cosim. cal_en rises 10 us after rst_n, inside the preset timer, and the search starts
on the edge: cal_done comes 226.3 cycles after it at tt, ss_cold and ff_hot (row
cal_cycles_wake), and preset stays high until the timer ends, 511.3 cycles after rst_n. This
calibration at wake leaves codes 18, 19 and 19 at tt, ss_cold and ff_hot, where the whole bench,
which raises cal_en after the timer, leaves 18, 19 and 18: at ff_hot the search reads the tail
line while the filter's own start-up still moves it, and ends one code high (see Known limits).
The ac bench run by hand at ff_hot with its code set to 19 gives f0 = 10.19 kHz
(`signoff sim` on the cells of commit d0d226e, extracted), against 10.01 kHz at code 18 in the
whole bench. The sensor's DC level then steps from 0 to 0.6 V, which holds vout near the supply
until a second calibration 0.5 ms later; that one leaves codes 18, 19 and 18 (it left one code
lower at tt on the first cut, design review row 44). The clock runs only while the FSM has
work, and the bench says so. vout sits 0.01, 0.01 and 0.17 mV from vcm 4 to 5 ms after the
ramp at tt, ss_cold and ff_hot, after the release of the gates has ended, and a run started with
both Z nodes at vdd leaves that state within 159, 217 and 107 us (CI run of commit 8c77c73).
A 500 ms run at ff_hot on the first cut's cells peaked at 30.0 mV, 124 ms after the release,
which is the drift of design review row 36 that the new pseudo-resistors remove.

![Calibrated response at the three corners](response.png)

![Replica ramp and trial code during a calibration at tt](calibration.png)

![Output spectrum of the 2 kHz tone at tt](tone.png)

![Output noise density at the calibrated code](noise.png)

![THD against amplitude, real-number model](thd_model.png)

doc/plot_datasheet.py draws the first four plots from the whole bench's run folders in the
CI run of commit 8c77c73 (extracted; the tone is the one after the 0.4 s hold), and the last from
the records that `make model` wrote from the model bench's parameters on commit 0b6a909, before
the new pseudo-resistors.

## Crossings

CI runs three corners. The crossings that the ranges allow were run once, outside CI, with
each block's shortest bench, every drawn block from its extracted netlist. The first three
rows ran as `signoff sim CONFIG BENCH --corner C --at temp=T` or `--at vdd=V`; the two rows
of passives against the transistors ran the same bench command by hand in a folder of its
own, with the header that signoff wrote for the nearest corner and its process, passives,
temperature and supply changed (mos_ff with wcs passives, mos_ss with bcs passives). The
filter's f0 and Q are the ac bench's, at code 16 before trim; the VDBA columns are each
VDBA's own row (excess phase at 10 kHz, as a follower onto its capacitor through the phase-lead
resistor). These two groups ran on the circuits of commit 0b6a909, the first that
draws VDBA1 and VDBA2. The replica's ramp, the comparator's threshold error, the buffers'
gain, the unit's output current and the array's ratio error come from the same benches on
commit e3115ac, whose drawn blocks are the same; the comparator is schematic. The array's
ratio does not depend on the supply, so the ff, 1.08 V, 70 C row repeats ff_hot's deck.

| crossing | f0 at code 16 | Q | VDBA1, VDBA2 excess phase | replica ramp (230 to 310) | comparator threshold error | buffer 1, buffer 2 gain | unit output current | C1:C2:CR error |
|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 70 C, passives wcs | 7.59 kHz | 0.709 | -1.04, -0.92 deg | **216.6 mV, missed** | 0.023 mV | 0.99938, 1.0009 | -0.026 nA | 0.14% |
| ff, 1.32 V, 0 C, passives bcs | 11.73 kHz | 0.721 | -1.14, -1.18 deg | 275.9 mV | 0.156 mV | 0.99985, 1.0017 | -0.020 nA | 0.18% |
| ff, 1.08 V, 70 C, passives bcs | 9.57 kHz | 0.732 | -1.75, -1.81 deg | **227.9 mV, missed** | 0.096 mV | 0.99961, 1.0012 | -0.078 nA | 0.18% |
| ff, 1.32 V, 70 C, passives wcs (by hand) | 8.20 kHz | 0.703 | -0.56, -0.54 deg | 232.6 mV | 0.105 mV | 0.99968, 1.0011 | -0.073 nA | 0.14% |
| ss, 1.08 V, 0 C, passives bcs (by hand) | 11.23 kHz | 0.723 | -1.32, -1.31 deg | 265.0 mV | 0.019 mV | 0.99971, 1.0015 | -0.008 nA | 0.18% |

Every block kept working, and the untrimmed f0 stays inside the trim range (0.6 to 1.4 of
nominal current, about -41% to +38% of f0 from code 16). The replica's ramp row misses at the
two hot crossings with the low supply: the input pair's gm/Id in weak inversion falls from
35.2 to 28.2 /V between 0 and 70 C while the tail stays near 29 nA, the cascode of the
replica's output loses about 1.2% at 1.08 V, and the extracted replica sits about 3.8% below
its schematic (operating points of the replica bench, outside CI, on the blocks of commit
e3115ac). The ramp is only the calibration's yardstick: a smaller ramp moves the code
that the search finds, and f0 after calibration at these crossings is not run yet. The row
stays open in signoff/pending (design review row 46).

## Layout

![Transconductor unit](img/ota_qfg_layout.png)

![Buffers at scale 1 and 3](img/buf_qfg_layout.png)

![Replica](img/replica_layout.png)

![Capacitor array](img/cap_array_layout.png)

![VDBA1: the unit beside buffer 1, buses below](img/vdba1_layout.png)

![VDBA2: two units mirrored about the z channel, buffer 2 beside them](img/vdba2_layout.png)

The pictures are drawn by doc/plot_layout.py from the GDS that `make gds` builds. The unit is
11,725 um2, buffer 1 13,969 um2, buffer 2 30,341 um2, the replica 28,518 um2 and the array
32,664 um2. VDBA1 places the unit and buffer 1 side by side on one entry row, so the code,
bias and supply buses run straight under both, and z climbs the channel between them to the
buffer's input plate: 29,208 um2. VDBA2 mirrors its two units about that channel, so both
outputs meet in its middle, and places buffer 2 beside the second unit: 96,208 um2, of which
the band above the units, about 180 by 210 um, is empty, because buffer 2's input plate sits
at the top of its cell, 400 um above the units' outputs. The picture cells of the unit and
buffers are the ones placed in the VDBAs. Each of the six passes the kit's DRC deck and LVS in
signoff, and its own row on its extracted netlist at every corner; each VDBA's own row is its
excess phase at 10 kHz as a follower onto its capacitor (at most 1.9 degrees either way, half
of the lag that the Q row allows): -1.04, -0.29 and -1.63 deg for VDBA1 and -1.03, -0.23 and
-1.80 deg for VDBA2 at tt, ss_cold and ff_hot (`signoff run signoff/vdba1.toml` and
`signoff/vdba2.toml` in the CI run of commit 4294127), as are the areas. The other blocks'
figures are from each block's sign-off run of commit 0b6a909, before the new pseudo-resistors.

## Model, logic and flow

The real-number model (doc/model.md) takes every parameter from block simulations that the
model bench makes at the same corner on the extracted blocks: each unit's gm at every code
and its compression, the divider, the replica's ramp, both buffers' gain and pole, the
capacitances and the ladder. The bench then runs the calibration blocks with the FSM in
d_cosim and the filter's .ac at the code they find, and prints the model's error against
that f0.

In the sign-off run of commit 0b6a909 the model finds the transistors' code at ss_cold and ff_hot and one
code lower at tt (17 against 18), and its f0 lies 0.44, 1.80 and 1.93% above theirs at tt,
ss_cold and ff_hot (Characteristics). The calibration blocks alone find the same codes as the
whole filter, 18, 18 and 17.

The long records come from `make model` on commit 0b6a909, outside CI (the bench's three corners in
parallel, 6.4 minutes, then model/records.py on each corner's parameter file, 9.9 minutes for
the three one after another). `make model` on a clean clone of commit bd21c99, whose circuits
and model are those of 0b6a909, wrote the same records line for line. Only the units compress in the model, so its THD leaves out the
buffers and the output conductance, and at 150 mVpp it reads -63.9, -62.4 and -66.6 dBc at
tt, ss_cold and ff_hot, where the transistors read -61.9, -60.2 and -63.1 dBc.

| record | tt | ss_cold | ff_hot |
|---|---|---|---|
| THD reaches -46 dBc at 2 kHz | 404 mVpp | 369 mVpp | 467 mVpp |
| THD reaches -40 dBc at 2 kHz | 546 mVpp | 498 mVpp | not up to 600 mVpp |
| THD at 150 mVpp against tone frequency, 250 Hz to 20 kHz (10 points) | worst -42.3 dBc at 10 kHz; -63.9 at 2 kHz, -46.1 at 5 kHz | worst -41.0 dBc at 10 kHz; -62.4 at 2 kHz, -44.7 at 5 kHz | worst -44.0 dBc at 10 kHz; -66.6 at 2 kHz, -48.4 at 5 kHz |
| calibration over ibias 60 to 140 nA (17 points) | 17 of 17 at the nearest code, code 31 up to 75 nA | 17 of 17, code 31 up to 75 nA | 17 of 17, code 31 up to 75 nA |
| calibration over aims a quarter code either side of every code (66 points) | 66 of 66 at the nearest code | 66 of 66 | 66 of 66 |

In the frequency record the first unit's input, vin - vout, grows toward f0 as vout falls
behind vin, so the model's THD at 150 mVpp is worst at 7 to 10 kHz, 1 to 4 dB inside the
-40 dBc that the specification sets at 2 kHz; the transistors were run at 2 kHz only.

The logic bench runs the FSM with the model's replica and comparator in Icarus over every code
and the half-codes between them, comparator offsets of both signs, cal_en inside the preset
timer, during a calibration and as a glitch shorter than a clock, reset inside a calibration
and a second calibration after the first. It reads `failures = 0` and `unknown_outputs = 0`.

The FSM goes through the stock OpenROAD flow on sg13g2_stdcell with slow and fast corners
and a 5% derate (flow/README.md). Routed, it has no routing, antenna, electrical or DRC
violation, apart from 15 density markers that only the chip's fill can clear, and its worst
slack is 698.72 ns for setup (slow corner) and 0.0905 ns for hold (fast corner) in the
sign-off run of commit 0b6a909.

## Known limits of this cut

- The whole filter's hold runs at a current tolerance of 1e-14 A, not the 1e-16 A that a hold of
  gates on femtoampere leakage calls for: at 1e-16 A the whole core's run did not finish. A
  pseudo-resistor of 15 to 34 GOhm turns that tolerance into at most 0.34 mV at a gate, and a
  ten times tighter tolerance moved the hold's figure by 0.02 mV (doc/failures.md). The unit's
  own hold bench runs at 1e-16 A.
- At ff and 70 C the diodes of the release and their pull leak enough to move the filter lines
  12 and 42 mV off the hold loops' lines, so the pseudo-resistors there are 15 GOhm instead of
  about 30, and the input's high-pass corner at 70 C is highest at that corner.
- Once preset falls, the filter's high-pass corner sweeps down for about 2 ms; a signal's mean
  is kept, but the response in those 2 ms is not the datasheet's.
- At ibias 80 nA the search ends at code 30, one code below the top of the range, so a
  reference current much more than 20% low leaves the trim at code 31 (the model's records
  of commit 0b6a909 put code 31 at 75 nA and below at every corner).
- The model leaves out the VDBAs' own wiring, and its f0 error at ff_hot is 1.93% of the 2%
  allowed (design review row 49).
- The bias, the replica's folding line, the ladder, the comparator and the phase-lead
  resistors are not drawn; they run from their schematics with estimated wire loads.
- VDBA2's outline holds an empty band of about 180 by 210 um above its units (see Layout).
- The replica's ramp misses its 230 mV floor at the two hot crossings with a 1.08 V supply
  (see Crossings), and f0 after calibration at the crossings is not run.
- A calibration asked for while a sensor DC step still holds the filter at the rail can end
  one code low (design review row 44).
- A cal_en edge inside the preset timer gets its cal_done 226 to 227 cycles later, as any
  other edge does, but a calibration asked for within about 200 us of a supply ramp runs
  while the filter's own start-up still moves the tail line: in scratch decks its trials ramp
  a third of a code low (doc/failures.md). With the start-up bench's timing (a 20 us supply
  ramp, rst_n rising 20 us after it and cal_en 10 us after rst_n) it leaves one code more than
  a calibration after the timer at ff_hot. A cal_en sooner after reset than that, which the
  ports allow, can end further from the code of a calibration after the timer.
- ngspice devices are silent in a transient, and the noise figures come from .noise at the
  calibrated code.
