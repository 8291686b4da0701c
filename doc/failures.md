# Design failures

Each entry is a failure met while the first cut was built, with what caused it and what
was changed. Figures come from ngspice runs of the schematic at the corner named: runs made
while designing, outside CI and not kept, except those said to come from the sign-off run
of commit d2dd5f9.

## Five-transistor unit could not hold a ramp

The plan's unit (NMOS pair, PMOS mirror) was sized first. At 17 nA the lv NMOS has a
gm/gds of 25 to 37 even at L = 8 um, so the unit's output resistance was about 55 MOhm. On
the replica's 0.625 pF that is a time constant of 34 us, about one integration window, so
the ramp would droop by roughly 70%. The same device left the buffer with a loop gain of
about 13 and a gain of 0.93. The units and buffers became folded cascodes, whose output
sees only cascoded devices.

## Mirrors off by a quarter

The first bias diode and tail segments used different finger widths. This device's
threshold moves with finger width, and buffer 2's tail came out 25% high, which collapsed
its folding nodes. Every mirror now uses the 0.3 um finger of its diode.

## Tail line near 0 V, diode out of saturation

At the plan's 4 nA/sq the tail line sat 6 mV above vss at ff and 70 C, and a plain diode at
that Vgs is not saturated, so the tails ran 30% above their ratio. The tails moved to
38 nA/sq in stacks of three 10 um devices, and a follower lifts the diode's drain by its Vgs.
The follower's first load (3 nA) made the line take 150 us to recover from the overshoot of
a supply ramp; a 20 nA load settles it within 20 us of the ramp.

## Operating point of the floating gates

With the pseudo-resistors off, ngspice found no operating point of the closed loop at tt or
ss (gmin and source stepping fail, and the fallback leaves the loop railed). The gates' DC
level rests on leakage of a few fA, of which the pair's own gate current is as large as the
pseudo-resistor's. The transient start from a held preset works: the benches power the core
up with preset held, then start each later run from that state and release preset through an
RC, taking the operating point from the end of that transient (OPTRAN). A single .ic card
with some hundreds of entries was misread by ngspice, so each node gets its own card. The
fixed-step transient of OPTRAN stopped on some steps and not on others, so the benches try
four steps in a fixed order.

## Latch-up state of the preset loop

A DC solution exists in which both Z nodes sit near vdd, above the buffers' input range, and
the buffers' outputs sit low. ngspice's operating point found it twice. The power-up
transient did not enter it at any corner, but the start-up bench must show that it cannot.

## Replica auto-zero not settled

In the first full calibration the replica output was still moving 70 to 100 mV per two
cycles at the end of auto-zero. Two causes were found. The FSM's digital nodes carried the
same names as the core's analog inputs in the bench, which corrupted both; they are now named
d_*. The replica started its auto-zero from 0 V and slewed; it is now held at vcm during the
8 power-up cycles. The folding line vbp then still took 100 us to settle after the supply
ramp, because its decoupling capacitor went to vdd; it now goes to vss. The residual at the
end of auto-zero is 0.35 mV at tt (sign-off run of d2dd5f9).

## Ramp out of the output range

The plan's ramp from 0.45 to 0.85 V does not fit the folded cascode's output at 1.08 V. The
ramp now ends at the ladder tap th, 0.70 V.

## Mismatch from the cascoded mirror

The first mismatch run (ten seeds at tt) spread f0 from 9.47 to 10.31 kHz, one seed outside
the limit. The folded cascode passes the signal of one half through its NMOS mirror, so the
mirror's ratio error is the unit's gm error, and the 0.4u/10u mirror had about 5% of it
(1 sigma). A stack of three 10 um devices of ten fingers (90 um2) brought the seeds to 9.75
to 10.10 kHz, but its pole, near 50 kHz, delays half of each unit's signal: Q rose to 0.84
and the calibrated f0 fell to 9.10 kHz at ss_cold, which the slow replica ramp cannot see.
The mirror is now one 10 um device of ten fingers (30 um2), whose pole is estimated near
300 kHz: f0 is 9.75 to 10.01 kHz over the corners and 9.79 to 10.49 kHz over the seeds
(sign-off run of d2dd5f9). The calibration at
80 nA of ibias still ends 6.9% low (pending), which points at the same pole.

## Noise over the limit

The first folded unit gave 178 uVrms at tt (mid-scale code, before calibration).
Attempt 1: folding sources from 48 to 34 nA and a narrower mirror (0.4 um): 163 uVrms.
Attempt 2: a three-device stack in the mirror, or a larger pair (8u/6u): 160 to 166 uVrms,
no real gain. The calibrated filter gave 156.3, 143.3 and 178.0 uVrms at tt, ss_cold and
ff_hot (sign-off run of d2dd5f9).

Attempt 3 started from a breakdown by device. The small-signal deck of the whole bench was
run with `.noise ... 1` at tt, ibias 100 nA, on the schematic of commit c5a3074 (code 17,
160.7 uVrms), and the output noise power was summed by device group:

| group | c5a3074, 160.7 uVrms | after attempt 3, 121.9 uVrms |
|---|---|---|
| folding sources of the units | 52.9% (flicker 18.8%) | 36.4% (flicker 3.3%) |
| input pairs | 17.3% | 26.8% |
| mirrors and their cascodes | 15.4% | 16.3% |
| buffers | 14.2% | 18.1% |
| VDBA1's unit alone | 51.0% | 44.6% |

The folding sources sat at gm/Id 15.6 (0.3u/10u fingers), close to the pair's 32, so they
added almost as much current noise as the pair, and their 6 um2 gave a third of it as
flicker. They are now 0.3u/40u fingers at gm/Id 9, with four times the area, and the cascodes
were narrowed (1u/1u) so the sources still keep 0.25 V at every corner. The mirror became
0.3u/30u near strong inversion (see the next section). The folding sources' noise power fell
by 60% and the total to 121.9 uVrms (second run above, at the calibrated code 16, with the
phase-lead resistors of the section on Q). The row is met at every corner (figures in the
datasheet).

## Mirror diode unsaturated at ff and 70 C

At ff and 70 C the lv NMOS mirror of each unit (0.3u/10u, ten fingers, weak inversion)
needed only 46 mV of Vgs, so its diode was not saturated and its ratio depended on the
output voltage. The unit alone gave 3.3 nA of systematic output current at ff, which the
loop turned into an output offset and a second harmonic that grew at 70 C. A 0.3u/30u
device runs near strong inversion (Vgs 0.19 to 0.32 V, gm/Id 15), and the unit's systematic
current fell to 0.07 nA at ff (unit bench, schematic). Its pole is near 500 kHz.

## Q of 0.78

The units and buffers lag about 4 degrees each per integrator at 10 kHz, which lifted Q to
0.76 to 0.79 and put the -3 dB point 7 to 12% above f0. A resistor in series with each
integrating capacitor (160 kOhm of rppd on 5 pF) adds a zero that leads by 2.9 degrees. In
the ac bench at mid code Q is 0.711, 0.692 and 0.728 at tt, ss_cold and ff_hot (schematic).

## Folding line slow after a supply ramp

With the buffers' folding sources at the diode's 40 um, vbp carried 6 pF more, and after
vdd had dragged it up its 17 nA sink needed 200 us to bring it back. The units started
without folding current and the power-up stalled with every Z node near 0.24 V, which showed
as a 10 Hz low corner at 70 C. The buffers' sources use 20 um fingers now, and the line
runs at 68 nA. Before the second change a calibration started 45 us after the supply found
code 31, because the replica's folds were still starved during its first trials.

## Bias follower loop with 20 degrees of margin

The stability bench found the follower that lifts the bias diode's drain with 17 to 36
degrees of phase margin: a loop gain of 77 with poles at 3.4 kHz (the 25 pF vbn line) and
28 kHz (the ibias node). A 10 pF capacitor from ibias to vbn couples the line to the diode
directly above a few kHz, which leaves one pole at the ibias node, and the margin is now
above 90 degrees. A first version named the capacitor like an existing device of the same
cell (xcc), which ngspice accepted without a word.

## Optran step

The replica's auto-zero state of the stability bench found no operating point at any of
the four OPTRAN steps (0.5, 0.25, 0.1 and 0.05 us), and did at 1 us and 0.02 us. Both are
now tried after the first four.

## Extracted netlists too slow

Magic writes every finger of a drawn MOS as its own transistor, about 500 in a unit and 1,000
in the replica. The whole bench with the drawn blocks ran out of its 20 minutes in the
calibration transient. scripts/merge_fingers.py merges fingers that share their four nets,
model and length into one device with ng fingers and drops shorted dummies; signoff checks
that the merged netlist matches the schematic. A whole run at tt then takes about 5 minutes.

## Calibration at ss_cold railed on the drawn blocks

The sign-off run on a clean clone of commit b677094 calibrated to code 31 at ss_cold and left
f0 at 12.12 kHz, where the schematic had found code 20 and 10.56 kHz. A calibration at wake
and one 1.7 ms later also left different codes at tt (17 and 14).

The whole bench raised cal_en 5 us after rst_n, so the search ran from 48 to 270 us after the
supply ramp. In the calibration deck at ss_cold (drawn blocks extracted, commit 79c72ff, seed 1
of the mismatch run) the replica's ramp at code 16 was 172 mV, where the replica's own bench
gives 277 mV, and every trial up to code 31 stayed below th. During auto-zero (48 to 80 us)
vbp was still 16 to 60 mV above its settled 0.495 V and vbn 3 mV low, and the ramp stayed at
62% of its settled slope even in the last trial, when both lines were within 2 mV. So the
offset that auto-zero stored under starved folds was wrong for the rest of the search. The
same deck with cal_en at 500 us found code 15 with a ramp of 259 mV at code 16.

The FSM now holds a cal_en edge that comes while the preset timer runs and starts its search
when the timer ends, 512 cycles after rst_n. The whole bench raises cal_en after the timer,
and the start-up bench keeps an edge inside it. N was set again from the three corners, 20.7
in place of 19.9, because the old value had been fitted to searches that the unsettled lines
had pushed up by about three codes.

## Mismatch seeds far off

Of 30 seeds with the drawn blocks extracted (make mc, commit 6cdfd36), seed 17 calibrated to
code 18 with Q 0.38 and f0 6.81 kHz, and seed 21 to code 24 and 11.44 kHz. In the sign-off
run of 04d5186, seeds 2 and 4 of ten calibrated to codes 30 and 21 (12.57 and 10.93 kHz), and
seed 1 to code 17 with its filter at 7.80 kHz and Q 0.60. Seed 1 was the small-signal deck's
operating point (next entry), not the calibration.

Cause, measured on the extracted replica alone over 30 seeds at tt (a scratch deck: one
auto-zero at code 16, then trials at codes 16, 24 and 8, not kept): auto-zero stores each
unit's offset at code 16 only. The current mismatch of the folding sources and of the mirror
is an output current that does not scale with the tail, so referred to the input through
gm(code) it is an offset that changes with the code. The ramp at code 24 over the ramp at
code 16 was 1.18 nominal and 1.10 to 1.28 over the seeds (sigma 4.1% of it); at code 8 it
was 0.81 and 0.72 to 0.89 (sigma 6%). On seed 2 in the whole bench the ramp's slope was 7.41,
7.73 and 7.91 mV/us at codes 16, 24 and 31, against about 7.55 and 9.0 at codes 16 and 31 on
the good seeds, so every higher trial still looked slow.

Attempt 1, auto-zero before every trial (1 + 4 + 4 + 32 cycles a trial, FSM and whole bench,
not kept): the ratio still spread from 0.975 to 1.084, because the replica's output crept by
about 0.25 mV/us through each 4-cycle auto-zero, whose time constant is far longer than 1 us;
a longer one does not fit in the 250-cycle limit with the 226 cycles the search takes.

Attempt 2, kept: the replica's folding line (cells/replica_bias.sp) is now a copy of the tail
DAC at twice the replica unit's tail, driven by the same code, so each folding source carries
one tail and each mirror branch half a tail at every code. Every mismatch current then scales
with gm, and the offset stored at code 16 holds at every code. Same scratch deck and seeds:
code 24 over code 16 is 1.20 nominal (the tails' ratio is 1.205) and 1.18 to 1.23 over the
seeds (sigma 0.87%), code 8 over code 16 0.78 and 0.76 to 0.80 (sigma 1.3%). The whole bench
at tt (drawn blocks extracted, ten seeds) then left every seed inside: 9.63 to 10.28 kHz,
codes 16 to 18, sigma 198 Hz. Thirty seeds at tt (`make mc` on commit 9ec97d3, same
circuits, drawn blocks extracted) give a mean of 9855 Hz and a sigma of 135 Hz (1.37%),
9626 to 10276 Hz, codes 16 (six seeds), 17 (21) and 18 (three), Q 0.698 to 0.719.

Not tried: a larger step on a larger CR, a larger replica mirror and fold (a redraw).

## Small-signal state railed by the operating-point ramp

The .ac and .noise decks take their operating point from OPTRAN's transient, whose first step
kicks every node, and preset released the gates through an RC of 60 us. On seed 1 of the
mismatch run at tt the loop was still railed when the gates were let go, and the .ac saw vout
294 mV above vcm, which read as 7.80 kHz with Q 0.60, while the tone run of the same seed from
its own state sat within 2 mV of vcm. These decks now let preset fall through 120 us
(static_controls, "late"), and the same seed's operating point has vout at 0.6011 V.

## Operating-point transient that fails slowly

In `make mc` at tt (30 seeds, drawn blocks extracted, on the changes above), sample 12 ran out
of the bench's 20 minutes. Its small-signal deck's operating point, OPTRAN's transient at a
0.5 us step, went to NaN and took 3.4 minutes to give up, once for the .ac and once more for
the .noise, and the 0.25 us step failed the same way; a 0.1 us step converged in 1.6 minutes
(plain ngspice on the same deck, one thread). Sample 8 needed the 0.25 us step too. The
deck now sets strict_errorhandling, so ngspice ends at the first failed operating point and
the next step starts at once.

## Digital clock during the search

The whole bench's calibration spent half its time on the 1 MHz sine that clocks the FSM
through the bridge. A d_source clock for the whole run made Icarus report time reversals once
the search began, because the analog solver rejects steps that the FSM has already taken, and
the run then stopped with a timestep too small. The digital source now clocks the FSM only
while it counts its preset timer and none of its outputs moves, and the sine takes over about
seven cycles before the timer ends. The whole bench's calibration at tt went from 7.2 to 3.7
minutes and the start-up bench's from 14.8 to 12.7, with the same code (17), the same
cal_done time and the same start-up figure.

## Small-signal runs started from released gates

Once cal_en moved after the preset timer, the calibration run ended 3 us after cal_done, and
preset falls on the same edge. The .ac and tone runs take their initial state from the end of
that run, and their preset RC then started from 0 V, so the gates were never tied again after
the restart. At ss_cold on the schematic the .ac found a state with the filter's gain at
-83 dB at 1 Hz, while the tone run through the same state passed the tone at -0.03 dB
(commit 3a980e6). The later runs now take the state one cycle before cal_done, with preset
still high, as they did when the calibration ended inside the timer.

## Replica power-up kicked the filter's folding line

The model bench's first version left the filter out of its calibration run to save time, on
the view that the filter shares only settled bias lines with the replica. The two runs did
not agree: codes 14, 15 and 15 without the filter against 15, 15 and 17 with it at tt,
ss_cold and ff_hot (N = 19.9, drawn blocks extracted). The replica's power switch kicks every
gate on its folding line, and vbp, loaded by the filter's folding sources, was still 3 mV off
when auto-zero ended. The replica now has its own folding line (cells/replica_bias.sp), and
N was set again.

## Replica's own row judged on undrawn blocks

When the replica's folding line began to follow the code, its bench took its bias lines from
the bias block and the folding line's cell. Neither is drawn, so signoff judged the ramp row
as met on the schematic only, and the replica's sign-off run failed in CI (clean clone of
a6853fb: 230.7, 249.7 and 267.3 mV at ff_hot, tt and ss_cold). The bench now builds both lines
from kit devices of the same sizes at code 16, as it built vbn before, and the replica is
judged alone: 230.4, 249.6 and 267.3 mV. The DAC's drain switch is left out of that copy.

## Second calibration after a sensor step

In the start-up bench (sign-off run of 2971121) the sensor's DC step holds the filter at the
rail until the second cal_en, and that calibration ends one code low at ff_hot and ss_cold.
The same deck at ff_hot without the step repeats the first calibration within 0.2 mV on every
trial (plain ngspice, outside CI). The filter comes back from the rail during the replica's
auto-zero, and the later trials and the comparator's decision shift by about 2 mV. The device
that carries the shift is not traced, and there is no fix yet, because waiting for the filter
would take about 60 cycles where 23 are left under the 250-cycle limit (design review row 44).

## VDBA follower kicked past its preset

The VDBA bench's first version released preset as the filter's small-signal decks did ("late",
gates held about 80 us into OPTRAN's transient). At ss_cold the first step of that transient
kicked VDBA2's follower for longer than that, and the .ac ran about an operating point with W
50 mV from P (the VDBA bench's first version, run outside CI before commit 0b6a909). The bench
now releases preset through 12 MOhm and 20 pF ("slow", held to about 170 us, transient to
600 us) and checks that preset is below 0.15 V when the operating point is taken; W then sits
0.09 mV from P at ss_cold (sign-off run of vdba2 on commit 0b6a909, extracted).

## VDBA rows judged on undrawn blocks

A drawn block's configuration hands over that block alone, so a VDBA bench that took its bias
lines, phase-lead resistor and capacitor from listed schematic cells would be judged as met on the
schematic, as the replica's was before (above). The VDBA bench writes those devices into its
own deck from cells/bias.sp, cells/lead_res.sp and the unit of cells/cap_array.sp, and only the
VDBA comes from the netlist that signoff hands over.

## Planted fault that no longer reached the simulation

The planted VDBA2 fault swapped two code bits inside cells/vdba2.sp. Once VDBA2 is drawn, the
whole filter simulates its extracted netlist, and no simulation of the whole filter reads that
file, so the patch could not move the model row that it names. The fault now swaps the same
two bits where the core wires VDBA2 (cells/mellow_quad_core.sp), which every bench of the
whole filter reads; the sign-off run of 0b6a909 catches it on the model row.

## Mismatch seed under the limit once the VDBAs were drawn

With VDBA1 and VDBA2 drawn, the whole filter's sign-off run (`signoff run` in the working tree
before commit 0b6a909, before N was set again, extracted) left tt at 9846 Hz (code 17), ss_cold at 9950 Hz and ff_hot at 9931 Hz, about
0.3% below the run with the VDBAs from their schematics, and sample 6 of the ten mismatch
seeds at 9484 Hz (code 16), under the 9.5 kHz limit; the ten seeds averaged 9827 Hz. The
extracted VDBAs bring their own device names and order, so every seed is a new draw of the
mismatch, and this draw put one seed in the low tail that the thirty-seed mean of 9855 Hz
left open (2.7 sigma). N was set again, from 21.4 to 21.72, by lengthening the ladder's
middle resistor and shortening its top one by the same amount, so the step stays 11.7 mV
and th moves from 0.700 to 0.704 V: the ramp's own row reads the same, and the search aims
1.5% higher. At tt the ten seeds then give 9670 to 10199 Hz, mean 9966 Hz, codes 17 and 18
(`signoff sim signoff/mellow_quad.toml whole --corner tt` on the circuits of commit 0b6a909,
extracted).

## Small-signal operating point on an unsettled bias line

After N was set again, the model bench at tt found code 18 and read the transistors' f0 at
that code as 8.84 kHz, where the whole bench read 10.05 kHz. The .ac's operating point is the
end of OPTRAN's transient, whose first step kicks every node, the bias lines too; with preset
let go through 120 us ("late") and OPTRAN stopped at 250 us, vbn was still 4 mV low (0.1116
against 0.1158 V) and vbp 13 mV high (that deck rerun in plain ngspice, extracted). At code
16 the ac bench's deck was within 0.1 mV, and no earlier run had shown it. The decks whose .ac gives a figure (the whole bench's small-signal run,
the ac and buffer benches, the model bench's transistor f0) now release preset through 240 us
and run OPTRAN to 600 us, where the bias lines read the same as at 1500 us; the model bench
then reads 10.05 kHz at code 18, and the model's error is 0.44%.

## Thirty-seed sigma over its aim with the VDBAs drawn

`make mc` with VDBA1 and VDBA2 drawn and N = 21.72 gave a sigma of 1.71% of the calibrated f0
(thirty seeds at tt, commit 0b6a909, extracted), where the earlier record with the VDBAs from their schematics gave
1.37%. The drawn VDBAs give every seed a new draw. The same thirty runs split the spread:
0.89% is the filter's own gm/C mismatch at the code found (f0 over the tail current of that
code), about 0.74% the rounding of the code step (a uniform spread over one step), and about
1.2%, by subtracting the squares, the replica's mismatch against the filter. No fix is made yet; the
item stands in signoff/pending (design review row 50).

## make typ on a fresh clone

On a fresh clone `make typ` stopped at once: the whole bench takes the drawn blocks from
build/merged, and typ, corners, mc and model did not build it (CI passed because `make test`
builds it first). Those targets now depend on `make merged`, and `make typ` on a fresh clone
of 917dc10 ran to its figures in 4.4 minutes.


## Pseudo-resistors off at vdd held nothing over time

The first cut held each gate with a 0.3/0.3 um lv PMOS, gate at vdd, source and well on the
gate's reference. A DC sweep of its floating side (gmin 1e-18, abstol 1e-18) put 63.8 fA into
a gate sitting at its reference at tt, 9.6 fA at ss_cold and 437 fA at ff_hot, with a
resistance there of 5.6e12, 3.3e13 and 5.7e11 Ohm; with the gate 60 mV above the reference it
still put in 7.3, 1.4 and 41 fA. So the gates' DC levels were set by tunnelling and junction
currents, not by a resistor, and moved for seconds after preset let go. Each gate now has a
pseudo-resistor of two halves in series, reference to PMOS half to NMOS half to gate, 0.3/10 um
each, with their gates on hold lines from the bias block. Each line is the gate voltage at
which a replica of 250 halves on vcm carries 0.38 nA, so a half saturates near 1.5 pA at
every corner whichever way the gate swings. A slow sweep of one such pair on the filter lines
of the bias block (gate node swept from 0.3 to 0.9 V in 10 s, after the release) gives:

| corner | current at the reference | resistance at the reference | current at -200 mV, +200 mV |
|---|---|---|---|
| tt | 5.5 fA | 34 GOhm | -1.75 pA, +1.08 pA |
| ss_cold | 1.9 fA | 34 GOhm | -1.62 pA, +0.94 pA |
| ff_hot | 11 fA | 15 GOhm | -4.74 pA, +6.13 pA |

The pseudo-resistor's own leakage times its resistance is 0.19, 0.07 and 0.17 mV. The larger
leakage on a unit's gate is the input pair's own gate current (below): at tt and ss_cold it
leaves under 0.4 mV, but at ff_hot, with about 1 pA at the pair's drain voltage there, it is
about 15 mV, over the 10 mV aimed at. Both gates of a pair carry nearly the same current, so
most of it is common mode. Meeting 10 mV at ff_hot would need the pseudo-resistor under
10 GOhm there, where the input's high-pass corner at 70 C (low_corner row, under 20 Hz) needs
it over about 17 GOhm, so that aim stays unmet at ff_hot. At ff_hot the filter lines sit 12 and
42 mV off the replica's lines (see the release below), so the halves there pass up to three
times their design current and the resistance is under half of tt's.

## Input pair's gate current at ff and 70 C

The pair (4/4 um lv NMOS, 15 nA) draws gate current through its gate-drain overlap that grows
with the drain voltage: about +11 fA at tt with the drain at 0.9 V and +73 fA at 1.0 V, -6 to
+5 fA at ss_cold, and +251 fA, +642 fA and +1.23 pA at ff_hot with the drain at 0.9, 1.0 and
1.1 V (DC sweeps of one unit's pair, gmin 1e-18). The two gates of a pair see nearly the same
current, so most of it is common mode; across the pseudo-resistor's 15 GOhm at ff_hot it is
4 to 18 mV of gate level.

## Release stored the input's value

With the old pseudo-resistors, preset tied VDBA1's P gate to vcm until cal_done and the
release stored the input's value at that edge, which then decayed with the input's high-pass
time constant of seconds. With the new halves a gate still cannot follow quickly, because each
half saturates at 1.5 pA: 37 mV on 1.1 pF takes tens of milliseconds. The bias block therefore
releases the filter's lines slowly: a pull through a diode of halves takes every half far past
its hold current when preset falls and decays by e about every 0.3 ms. The attempts, each
measured on one unit as a follower with the 150 mVpp 2 kHz tone at its input and its peak on
the release edge (mean output offset 4 to 5 ms after the edge, schematic, decks outside CI):

1. Lines jumping to their hold levels: -1.5 mV at tt but -73.5 mV at ss_cold. The vhn loop had
   not settled by the release (a node name shared by the new preset boost and the loop's own
   mirror stack cut the mirror's current to 50 pA; found by putting 0 V sources in its
   branches).
2. A decaying current through diodes of halves on the hold lines themselves: the lines' loops
   railed while the pull ran and let go at once when it ended, and the gate stored the signal
   then (-57 mV at ss_cold). A lone lv NMOS pull at zero Vgs leaks 0.76 nA at ff_hot (DC op of
   one 0.3/10 um device), which held vhp 90 mV low for good.
3. A PMOS follower pull on vhp with the diode pull on vhn: one half ended much stronger than
   the other, and the gate rectified the tone: +56.6, -31.7 and +31.6 mV at tt, ss_cold and
   ff_hot.
4. The filter gets its own lines, vfp and vfn, copied from the loops by identical followers,
   so the replica and the loops never see the release, and both lines are pulled by the same
   51 nA through diodes of 30 halves, decaying with ramps of 0.38 nA into 3 pF. With the copy
   followers at 1.1 nA: -8.7, +10.9 and -12.2 mV; with 1 pF ramps (three times faster) +32.0,
   -48.4 and -8.7 mV; with the followers at 3.4 nA (ending the sweep earlier) -63.8 mV at
   ss_cold. Built, with the followers at the hold loops' own 2.3 nA: +12.3, +3.5 and +3.8 mV.

Each line is within 5 mV of its hold level 1.6 to 1.9 ms after the edge, so every deck whose
.ac gives a figure runs OPTRAN to 2.5 ms, past the release.

## Hold runs that crawled at a current tolerance of 1e-16 A

A hold needs a current tolerance at least ten times under the smallest leakage on a gate,
1e-16 A. At that tolerance some runs crawled: one mismatch seed of the unit's hold ran for
minutes where the others took seconds. Newton needed more than ngspice's ten iterations at some
time points, and the step was cut each time instead; with itl4 = 200 the same seed finishes in
4 s. The unit's hold bench runs at 1e-16 A, and by hand at 1e-17 A (chgtol 1e-21) its offset
after the hold moved from -0.02465 to -0.02461 mV (tt, schematic).

The whole core at 1e-16 A did not finish: a one-second hold from a state 20 ms after the
release was stopped after 15 minutes, with gmin at 1e-18 and at 1e-15 S alike. The same second
took 3.4 minutes at 1e-15 A and 5 s at the default 1e-14 A, and the output's offset from vcm
read -0.059 and -0.041 mV at 0.38 s and -0.045 mV at 1 s in both (tt, schematic, hand runs of
the whole bench's hold deck). At ff_hot even 1e-15 A crawled (a 0.38 s hold unfinished after
ten minutes, also at reltol 1e-3) where 1e-14 A took 3 s. A pseudo-resistor holds each gate at
15 to 34 GOhm, so a current error of 1e-14 A moves a gate by at most 0.34 mV, a hundredth of
the hold rows' 30 mV. The whole bench's hold therefore runs at 1e-14 A, which is not the
1e-16 A that a hold of gates on femtoampere leakage would need; the unit's hold bench, which is
short, keeps 1e-16 A.

## Operating point of the released filter

Now that every gate has a DC path, a plain operating point of the released filter was tried
with the calibration's end or a state 5 ms after the release as .nodeset. It works for one
VDBA with its loads but not for the whole core: at tt Newton failed from either guess with
gmin at 1e-18, 1e-15 and 1e-12, with up to 1000 iterations, and ngspice fell back on a
transient from zero. The .ac decks keep OPTRAN from the held state, run now to 2.5 ms, past the
release; the tone, f0 after the hold and the overload run as transients from the hold's end.

## Drawn-block benches and the bias block

The unit's, the buffers' and the replica's benches first took their hold lines from an
instance of the bias block. signoff then judged each of their rows on the schematic, because
the bench used a block with no layout, and every row of those configurations failed. Their
preset is held, or both ends of each pseudo-resistor sit on one node, or the ramp lasts 32 us,
so those benches drive the lines from 0.6 V sources; the unit's hold bench takes the bias
block's devices as lines of its own deck, as the VDBA benches do.

## Hold drives leaked the filter lines away at ff and 70 C

In the whole filter at ff_hot, 4.3 ms after the release, vfp sat 91 mV under vhp and vfn 119 mV
over vhn, and the low-frequency corner was 202 Hz (small-signal deck of the whole bench,
schematic, lines printed at its operating point). The off drive of each unit and buffer, a
0.3/0.13 um lv NMOS from hp to vss and a PMOS from vdd to hn, leaks a few hundred pA at ff_hot,
and a dozen of them outran the copy followers' 1.1 nA. Their sources now sit on presetb and on
preset, which go to vdd and vss after the release, so each leaks into its own hp or hn and the
follower, whose strong direction that is, takes it up. The same deck then read vfp and vfn
within 33 and 63 mV of the replica's lines, as one unit alone does.

## Replica's auto-zero spoiled by its own pseudo-resistors

With 10 um halves the drawn replica's ramp at ff_hot fell from 230 to 164 mV (replica bench,
extracted and schematic alike), and the whole bench's calibration ended at code 31 there. During
auto-zero both halves of each gate are fully on, with 0.6 to 0.7 V across their gate oxide, and
their tunnelling current (about a nanoampere at ff_hot for 3 um2 of gate) flows through the
PMOS half into the replica's output, which is the N gate's reference. The output then sat
1.3 mV above vcm in auto-zero, the N gate stored that, and the first trial started with 1.4 mV
against a 5.7 mV step. The replica's halves are now 1 um long, and after auto-zero they are
held off (PMOS halves' gates at vdd, NMOS halves' at vss), so the replica does not copy the
filter's lines. The replica bench then gives 259, 277 and 233 mV at tt, ss_cold and ff_hot
(schematic); the whole bench's figures are in the datasheet.

## A fixed hold line seen from a moving reference

The halves' gates sit on fixed lines, but a gate whose reference is a signal node sees that
signal across its PMOS half's gate and source: as the replica's output ramped 300 mV above vcm,
the half on its N gate turned on by e^(0.3/n Ut), about 4000 times, and the first whole-filter
calibration at tt ended at code 7 (f0 7.8 kHz). In the filter the references move by the
signal, 75 mV at most, so a half's current there swings by a factor of 0.1 to 8 around its hold
level, which moves the high-pass corner within the low tens of hertz and leaves the band alone.

## Noise at ff and 70 C

With the new pseudo-resistors the whole filter at ff_hot read 162.9 uVrms of output noise from
100 Hz to 100 kHz (148.2 before, schematic both) and a THD of -48.0 dBc with HD2 at -49.4 dBc
(-62.4 dBc before), where tt reads 130.5 uVrms and -61.9 dBc (whole bench, schematic, runs of
this cut outside CI). At ff_hot the pseudo-resistors are 15 GOhm and the input's high-pass
corner 24 Hz, and each gate's kT/C noise, which sits below that corner, reaches further into
the band; it comes back with the filter lines' levels at ff_hot (the low-corner item in
signoff/pending). The whole bench takes THD from an FFT over the two periods that start 0.5 ms
after the tone begins, with no drift removed, and at ff_hot vout's mean still moves in those
first milliseconds, so its THD and HD2 there include that drift and overstate the distortion
(datasheet, Characteristics).

## Calibration moved with the new replica

With the replica's 1 um halves and the new hold lines, the CI run of commit 2962cf0 (drawn blocks
extracted, N = 21.72) ended at code 16 at tt and ff_hot with f0 at 9577 and 9705 Hz, and the ten
seeds at tt between 9250 and 9640 Hz, under the limit on most of them. f0 follows the ladder
ratio N, so N became 22.8 (tt +5%, to put the seeds' mean near 10 kHz): r2 245.0 kOhm and r3
128.5 kOhm, the string and the step unchanged. The CI run of commit d9b9f81 then ended at codes
18, 19 and 18 with 10.03, 10.12 and 10.10 kHz.

## Stability bench lost its replica cut

The stability bench breaks the drawn replica's auto-zero loop at the PMOS pseudo-resistor halves
whose source and well sit on the replica's output, picked by model, net and length. With the 1 um
halves no device matched the old 0.3 um length, and every corner stopped with "no cut of the
replica in auto-zero fits the netlist" (CI run of commit d9b9f81). The cut now asks for 0.3/1 um
devices, which leaves out the 1 um wide output cascodes that also touch the output.

## Planted fault and stability bench after the hold lines

The CI run of commit 4294127 ended SIGNOFF FAIL on two items. The planted fault
vdba2_code_bits_swapped edits the core's VDBA2 line, which had gained vfp and vfn, so its patch
no longer applied; it is regenerated against the new line and `git apply --check` accepts it.
The stability bench at tt did not finish in its 20 minutes: its filter deck's operating-point
transient, which now runs 2.5 ms at 1 us past the release, took 19 minutes on its own with the
machine loaded. Its limit is now 30 minutes. Neither change has been through a CI run.

## A calibration at wake waited for the preset timer

The FSM held a cal_en edge that came inside the 512-cycle preset timer and started its search
when the timer ended (the fix of "Calibration at ss_cold railed on the drawn blocks" above), so
a calibration asked for 10 us after rst_n ended 726 cycles after its edge, against the 250 of
the specification. The start-up bench printed that figure and no row judged it; the whole
bench raised cal_en after the timer, and the logic bench counted a held edge from the timer's
end. The project row cal_cycles_wake now judges the start-up bench's figure.

The FSM now starts every search on its edge, and preset holds until both the timer and the
search have ended. What had made the hold necessary was measured in scratch decks (not kept):
the core with its drawn blocks extracted, static code 16, preset high, a 20 us supply ramp,
and the FSM's power-up, auto-zero and trial pulses from sources, with trials starting 10 us
after rst_n compared with the same trials 1 ms later. With the old bias block the tail line
vbn was still 4.7 mV low 35 us after the ramp and 1.2 mV low 100 us after it (time constant
about 60 us, set by the 20 nA follower and the 10 pF across it); the first trial ramped 12.5 mV
(1.8 codes) low at tt, and an offset of 5 mV (0.75 code) stayed from an auto-zero made on the
moving line.

Attempt 1, kept: the follower and its load carry 120 nA at the follower's old density, and
the capacitor across the follower is 4.5 pF. vbn is within 0.1 mV of its level about 60 us
after the ramp, and the loop's margin in a scratch loop-gain deck went from 78 to 71 degrees
at tt (74 and 77 at ss_cold and ff_hot). The early trials then ramp 0.34, 0.34 and 0.38 codes
low at tt, ss_cold and ff_hot. With VDBA1 and VDBA2 taken out of the deck the same comparison
gives 0.02, 0.02 and 0.14 codes: the rest comes from the filter's own start-up. While preset
holds, VDBA2's gates follow w1 and vout, which take 100 to 200 us to reach vcm after a ramp;
the units' tail nodes follow the gates, and the tail devices' gate-drain capacitance puts
about 100 pA into each VDBA's vbn pin, which moves vbn by tens of microvolts during the
replica's auto-zero.

Attempt 2, not kept: the filter's tails behind 2 or 5 MOhm from vbn. The error fell to 0.2 and
0.15 codes at tt but stayed at 0.38 at ff_hot, because the filter side's slow RC leaves vbn
moving during auto-zero.

Attempt 3, not kept: 20 more power-up cycles before auto-zero, 246.5 cycles in all. The error
fell to 0.10, 0.21 and 0.22 codes, for 20 of the 23.5 cycles left under the limit.

In the start-up bench the calibration at wake leaves the code that a calibration after the
timer leaves at tt and ss_cold, and one code higher at ff_hot (see the datasheet, Start-up). A
tail line that the filter's start-up cannot move would need a cascode over each unit's tail
DAC, in the drawn unit.

## Whole and stability benches past 30 minutes

In the CI run of commit 2296bda two benches stopped at their 30-minute limits with the machine
loaded by the other benches: the whole bench at ss_cold, whose small-signal transient failed
at 1 us and then took 19 minutes at 0.25 us, so the overload run was cut off; and the stability
bench at tt, whose ten AC sweeps of the core took about 3 minutes each. Both limits are now 45
minutes; in the CI run of commit 8c77c73 they took 33 and 40 minutes, and the whole CI run took
well over the 30 minutes that the specification aims at.

## Planted pseudo-resistor fault stopped on one seed

In the CI run of commit 8c77c73 the unit's configuration (signoff/ota_qfg.toml) failed its
fault check: with the pseudo-resistor's gate on vdd, nine of the ten seeds of unit_hold left
331 to 356 mV, far outside the row's 10 mV, but on seed 4 ngspice stopped at the 20 ns preset
edge (timestep too small at presetb), so the row gave no value and signoff counted no pass
turning to a fail. The same seed ran before the bias block's tail-line follower changed. The
bench now lets preset fall over 1 us; `signoff run signoff/ota_qfg.toml` on the tree after
that change ended SIGNOFF PASS, with the ten seeds between -4.87 and +4.32 mV and the fault at
332 to 357 mV on every seed, and CI on commit c8b0dd0, with that change, passed.

## Benches past their time-outs again

In the CI run of commit aff8714 (clean clone, empty HOME, 8 cores, eight runs at once) three runs
stopped at their time-outs: the whole bench at ss_cold at 45 minutes, whose small-signal
transient failed at 1 us and then ran 20 minutes at 0.25 us, leaving too little for the hold,
the tone and the overload; the stability bench at tt at 45 minutes; and the ac bench at ss_cold
at 20 minutes, whose operating-point transient failed at 1 us after 4 minutes and had not ended
at 0.25 us. The same decks ended inside their limits in the CI run of commit 8c77c73 (the first
two in 33 and 40 minutes), and CI on commit c8b0dd0 passed; the figures that the run of aff8714
did give at ff_hot match those of 8c77c73. Other runs there came near their limits too: the
start-up bench 17 of 20 minutes, the model bench at tt 26 of 30, and the whole bench at ibias
125 nA 41 of 45. The configuration now sets patience = 2, which doubles every time-out; no
bench, deck or row changed. The cause is not removed: at ss_cold the operating-point transient
fails at its first step of 1 us in both benches, and CI takes far longer than the 30 minutes
aimed at.

## CI past its two hours

The landing CI of commit 970664c did not end within its 7200 s; the whole sign-off's spec check
alone took 6962 s there. On a clean clone of the same commit (8 cores, empty HOME) .ci/run took
153 minutes: 6664 s of spec and 2283 s of planted faults. The per-deck times of that run showed
three causes. An OPTRAN deck takes its operating point afresh for every analysis, so each
deck's analyses ran the same 2.5 ms settling transient one after another: .ac and .noise in the
whole bench, ten sweeps in the stability bench (51 minutes at tt), and the model bench's block
decks and its own calibration, which need nothing from each other, one by one. A failed first
step of 1 us fell back to 0.25 us, which takes about three times as long, in nine decks of the
spec check and in the faulted model bench at ss_cold, and the stability bench's auto-zero deck
at tt fell to 0.02 us. And the ten mismatch seeds and the two bias-current runs each ran a
.noise that no row judges.

The decks now hold one analysis each and run side by side, the model bench's independent decks
run side by side, and only the corner runs take .noise. A 1 us failure comes from the path that
the step control happens to take: on seed 7, where 1 us and 0.8 us failed, 0.9 us and 1.1 us
converged with vout 40 uV apart, so those two are tried before 0.25 us. In the CI run of commit
45bdf59 the spec check took 4710 s, the planted faults 902 s and .ci/run 94 minutes. Of the
figures that rows judge, all that the run gave matched the run of 970664c but for three, which
moved in their fourth or fifth digit: the low-frequency corner at ff_hot and 70 C (23.5825
against 23.5768 Hz) and f0 of seeds 7 and 8 (9668.68 and 9977.24 against 9668.67 and
9977.08 Hz). Among the other printed figures the ac bench's low corner at ss_cold moved from
8.755 to 8.756 Hz and seed 8's Q from 0.72264 to 0.72262.

The same run broke the start-up bench. Its main run and its run from Z nodes at vdd, each with
the FSM in d_cosim, ran side by side in one folder there, and the main run stopped on Icarus
time reversals at all three corners, which it had never done when run alone. The cause was not
looked into further; the two run one after the other again.

