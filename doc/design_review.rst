Design review
=============

The plan was reviewed before design and again while the first transistor cut was built.
Each row gives the failing case, how serious it is, what was done, and the run or test that
would show it coming back. Rows 1 to 10 come from the review of the plan, rows 11 to 16 from
a second reading of the plan and the specification, rows 17 to 25 were found while
simulating blocks of the first cut, and rows 26 onwards come from the measurements of the
first cut's sign-off run, the stability, start-up and drawn-block benches, and a review of the
redesigned unit by cases (plain ngspice decks on its schematic, run outside CI). "whole", "ac",
"buffer", "strongarm", "stability", "startup" and "logic" are the benches of
``signoff/mellow_quad.toml``. Figures in rows 1 to 25 are from the schematic in the sign-off run
of commit d2dd5f9 unless a row says otherwise; rows 26 onwards name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Auto-zero repeated before every bit cannot settle in 2 cycles, so the ramp starts
       40 to 60 mV off and the search ends at a wrong code.
     - serious
     - Auto-zero once per calibration, after 8 cycles in which the replica output is held
       at vcm (rst and az together).
     - whole: f0 and the printed ``replica_az_residual_mv`` (0.35 mV at tt)
   * - 2
     - One shared tail bias line needs 18 to 34 cycles to settle after each trial code.
     - serious
     - Every tail is its own DAC whose segments switch drains under fixed gate lines.
     - whole: cal_cycles, and the printed ``replica_tail_settle_mv``
   * - 3
     - A preset released 20 us after the supply stores the start-up error on every gate.
     - serious
     - The FSM holds preset for 512 cycles after rst_n rises.
     - logic (reset test); startup: preset_cycles (511.3)
   * - 4
     - Keeping a bit when the ramp stays low truncates, 0 to -1 LSB.
     - serious
     - Rounding by half an LSB in the replica; see row 11 for the sign.
     - whole: f0 at every corner; the bench around the model is not built yet
   * - 5
     - The buffers move the -3 dB point by about +4.5% and the replica cannot see it.
     - serious
     - The buffers are trimmed with the same code, and N is set from the calibrated f0 at
       tt (row 14 moves the reading to the -90 degree point).
     - whole and ac: f0_hz, with f3db_hz printed beside it
   * - 6
     - The comparator's own offset is outside the auto-zero (0.25% of f0 per mV).
     - serious
     - Auto-zeroed preamplifier ahead of the latch; the signal front plate reaches the ramp
       only while the strobe is high.
     - strongarm: comparator_offset at every corner; whole: f0_mismatch
   * - 7
     - Noise budget left out the buffers.
     - budget
     - The budget was redone; met after the unit's redesign (row 26).
     - whole: noise
   * - 8
     - Low corner is set by Cs, not Cg.
     - budget
     - Taken as given.
     - ac: fl_hz at 70 C (0.16 to 0.26 Hz)
   * - 9
     - Power heading disagreed with its table.
     - budget
     - Corrected in the plan.
     - whole: power
   * - 10
     - CPU time of the whole bench unknown.
     - budget
     - Measured: one whole run at tt takes about 4.4 minutes of CPU (see README).
     - CI log
   * - 11
     - The extra half-LSB segment during trials has the wrong sign, so the search lands
       0.5 to 1.5 LSB low.
     - serious
     - No trial segment. The replica's fixed tail segment is one finger (half an LSB)
       smaller than the filter's, so a trial tests code - 0.5 and the search rounds.
     - whole: f0 at every corner (9.75 to 10.01 kHz)
   * - 12
     - A step of the sensor's DC level at wake rails the filter for seconds after cal_done.
     - serious
     - The FSM holds preset from every cal_en until cal_done rises. The sensor's DC level
       must be settled by then.
     - logic (sequence test); startup: the step of the sensor's DC level and a second calibration
   * - 13
     - A calibration asked for during the 512-cycle preset fails, because preset also ties
       the replica's gates.
     - serious
     - The replica's gates are preset by az alone, and a calibration may run while the timer
       runs.
     - whole: cal_en rises 5 us after rst_n, and the calibration ends at 226 cycles
   * - 14
     - The -3 dB point hides errors in the specified f0 (no first-order dependence on gm2
       near Q = 0.707).
     - serious
     - f0_hz is the -90 degree frequency; the -3 dB point is printed as f3db_hz.
     - tests/test_acresp.py; whole and ac
   * - 15
     - All CI corners need a mid-scale code, so a calibration that never trims passes.
     - serious
     - Own row f0_ibias: the whole calibration at tt with ibias at 80 and 125 nA.
     - whole: f0_ibias
   * - 16
     - THD is judged on the schematic though the requirement is after extraction.
     - serious
     - VDBA1 and VDBA2 (their units and buffers placed and wired), the replica and the
       capacitor array are drawn and keyed in the main configuration, so the whole bench and
       its THD row run on their extracted netlists at every corner (row 45). The bias,
       ladder, comparator and phase-lead resistors are not drawn.
     - whole: thd
   * - 17
     - The lv NMOS has an intrinsic gain of only 25 to 37 in weak inversion. A five-transistor
       unit has 55 MOhm at its output: the replica ramp droops by about 70% and the buffer
       gain is 0.93.
     - serious
     - Units and buffers are folded cascodes (NMOS pair, PMOS folding sources and cascodes,
       cascoded NMOS mirror).
     - buffer: gain (0.9989 to 0.9994); whole: f0
   * - 18
     - The ramp from 0.45 to 0.85 V does not fit the folded cascode's output at 1.08 V
       (0.30 to 0.75 V at ss and 0 C).
     - serious
     - The ramp runs from vrefl to the ladder tap th at five eighths of the string, 0.70 V.
     - whole at ss_cold: f0
   * - 19
     - The lv NMOS still conducts at Vgs = 0 at 4 nA/sq, so the tail line sat near 0 V and
       its diode was not saturated (tails 30% off at ff and 70 C).
     - serious
     - Tails at 38 nA/sq in stacks of three 10 um devices; the bias diode's drain is lifted
       by a follower.
     - ac: f0_untrimmed at every corner (9.53 to 9.79 kHz)
   * - 20
     - Mirror ratios were 25% off, because this device's threshold moves with finger width.
     - moderate
     - Every mirror uses the same finger as its diode (0.3 um).
     - ac: f0_untrimmed
   * - 21
     - The replica's auto-zero started from 0 V and slewed for most of its 24 cycles.
     - serious
     - During the 8 power-up cycles the replica output is held at vcm.
     - whole: replica_az_residual_mv
   * - 22
     - With its decoupling to vdd, the folding line vbp took 100 us to come down after a
       supply ramp, and the replica's folds stayed collapsed into the calibration.
     - serious
     - Decoupling to vss, so the line starts low and its diode pulls it up.
     - whole: code and f0
   * - 23
     - The floating gates' DC level is set by leakage of the pseudo-resistor and of the
       pair's own gate, which are of the same size at every corner. A plain operating point
       does not converge, and over seconds the gates drift from their preset level.
     - serious
     - Benches start each run from the state the last one left and release preset through
       an RC. The drift after seconds is row 36.
     - startup (milliseconds only)
   * - 24
     - Integrated output noise is 143 to 178 uVrms against 150 uVrms. It falls as the code
       rises, which points at each unit's fixed-current folding sources and mirror; no
       breakdown by device was made.
     - serious
     - Met after the third attempt (row 26).
     - whole: noise
   * - 25
     - The mirror of each folded unit carries half its signal, so its ratio error is the
       unit's gm error: 5% (1 sigma) with the first 4 um2 devices, and one mismatch seed
       outside the f0 limit.
     - serious
     - 30 um2 mirror devices; a 90 um2 stack matched better but its pole pulled f0 down at
       ss_cold. The calibration at 80 nA of ibias still misses.
     - whole: f0_mismatch; rows 28 and 29

   * - 26
     - Output noise 156 uVrms at tt and 178 at ff_hot. A breakdown by device (`.noise ... 1`,
       whole bench's small-signal deck, tt) put 53% of the power in the units' folding
       sources, a third of it flicker, which sat at gm/Id 15.6.
     - serious
     - Folding sources at 0.3u/40u, gm/Id 9, with four times the area; cascodes narrowed so
       the sources keep 0.25 V. Third attempt, breakdown before and after in doc/failures.md.
     - whole: noise at every corner (119.8 uVrms at tt with the drawn blocks extracted)
   * - 27
     - Q 0.76 to 0.84 against 0.707, so the -3 dB point sat 7 to 12% above f0.
     - serious
     - A 160 kOhm rppd resistor in series with each integrating capacitor leads by 2.9 deg.
     - whole: own rows q (every corner) and q_ibias (80 and 125 nA)
   * - 28
     - At ibias 80 nA the search ended at code 29 with f0 6.9% low. The lv NMOS mirror was
       not saturated at low current and its ratio followed the output voltage.
     - serious
     - Mirror 0.3u/30u near strong inversion. At 80 nA the search now ends at code 31, the top
       of the range, so there is no margin left below 80 nA.
     - whole: f0_ibias and q_ibias
   * - 29
     - Ten seeds gave f0 a sigma of 2.3%, three sigma outside the 5% limit. The replica's own
       gm error is not calibrated out.
     - serious
     - The replica is two units on half the step. Unit gm sigma 1.04% over 20 seeds at tt
       (plain deck, schematic).
     - whole: f0_mismatch (ten seeds in CI); make mc (30 seeds, datasheet)
   * - 30
     - vout sat 29 mV above vcm, and HD2 at ff_hot was -50.9 dBc. The unit's mirror diode
       needed 46 mV of Vgs at ff and 70 C and gave 3.3 nA of systematic output current.
     - serious
     - The same mirror change as row 28: 0.07 nA at ff (unit alone).
     - whole: printed offset_mv, hd2_dbc and hd3_dbc; drawn unit: offset_current row
   * - 31
     - The bias follower loop had 17 to 36 deg of phase margin (gain 77, poles at 3.4 and
       28 kHz).
     - serious
     - 10 pF from ibias to vbn gave 92 to 97 deg; since row 59, 4.5 pF with a 120 nA follower
       gives 67 to 80 deg.
     - stability: pm_bias_deg
   * - 32
     - The folding line vbp came down from the supply ramp's overshoot at 17 nA and starved the
       replica's folds during the first trials, so a calibration right after wake found code 31.
     - serious
     - Buffers' folding sources at 20 um fingers (6 pF less on vbp), and the line at 68 nA.
     - whole: code and f0 (cal_en 5 us after rst_n)
   * - 33
     - A calibration right after wake and one 1.7 ms later leave different codes: 17 and 14
       at tt (startup bench, schematic), and with the drawn blocks a search 5 us after rst_n
       ends at code 31 at ss_cold. During its auto-zero vbp is still 16 to 60 mV above its
       settled level, and the offset stored with starved folds holds the ramp at 62% of its
       settled slope for the whole search (calibration deck at ss_cold, commit 79c72ff).
     - serious
     - The FSM held a cal_en edge that came inside the preset timer until the timer ended
       (replaced, row 59). N set again from the three corners (20.7). The start-up bench at
       tt then left codes 17 and 16 (drawn blocks extracted, commit ebcb9a6 with N = 20.7).
     - startup: code_first (edge inside the timer) against code_second; whole: f0 (cal_en
       after the timer)
   * - 34
     - The strongarm bench's operating point fell back to a transient at ss_cold.
     - minor
     - The back plates and the SR latch get a start state (.ic); gmin stepping now converges.
     - strongarm
   * - 35
     - No bench released preset on the FSM's own edge.
     - serious
     - The start-up bench runs the FSM in d_cosim from the supply ramp: preset falls after
       511.3 cycles, and the state with both Z nodes near vdd is left within 170 us.
     - startup: vout_err_mv at every corner
   * - 36
     - After preset is released, each pseudo-resistor leaks from its gate (at vdd) into the
       floating node, 0.24 pA at tt and 1.1 pA at ff_hot. Both gates of a unit rise by about
       150 mV over 10 s at tt (0.3 s at ff_hot), and their mismatch becomes an offset of 25 mV
       (1 sigma, unit as a follower, ten seeds, plain deck) after 10 s at tt, 56 mV at worst.
       A 500 ms run of the start-up bench at 70 C on the first cut's cells peaked at 30.0 mV
       of output error 124 ms after the release.
     - serious
     - Fixed: each gate has a pseudo-resistor of a PMOS and an NMOS half on hold lines that
       set each half's current near 1.5 pA at every corner (rows 51 to 57).
     - whole: hold_offset at every corner; ota_qfg: unit_hold on ten seeds
   * - 37
     - At code 31 the folding current (28.3 to 30.6 nA, not the 34 nA intended) leaves 8 to
       9 nA per branch, so a branch starves from 24 to 31 mV at the gates and the slew does
       not grow with the code. The 2 kHz tone leaves 4.5 nA at ss_cold.
     - moderate
     - Open. Three diode fingers per folding source would cover the largest tail.
     - whole: thd at every corner
   * - 38
     - The ramp cannot widen toward 400 mV: at ss_cold the replica's slope falls 1% at 0.744 V
       and 5% at 0.811 V (code 31), and the output cascode leaves triode only below 0.75 V.
     - budget
     - The ramp keeps its end near th, 0.70 V (0.45 to 0.70 V; th is 0.704 V since row 47).
     - drawn replica: ramp row
   * - 39
     - Magic writes every finger of a drawn MOS as its own transistor (504 in a unit), and the
       whole-filter transient ran out of its 20 minutes on them.
     - serious
     - scripts/merge_fingers.py merges parallel fingers; signoff checks that the merged
       netlist matches the schematic and holds Magic's capacitance.
     - every drawn block's configuration (pex); whole on the drawn blocks
   * - 40
     - The unit's mirror cascode xm5 runs at Vgs = Vds = 25 mV at ff_hot and code 31, and xm6
       at -6 mV, so it no longer cascodes there. Output resistance is still 11 GOhm.
     - minor
     - None yet.
     - buffer and whole at ff_hot
   * - 41
     - The calibration found a different code with the filter present than with the
       calibration blocks alone: 15 and 14 at tt, 17 and 15 at ff_hot (whole bench's
       calibration deck against the model bench's, drawn blocks extracted, N = 19.9). The
       replica's power switch kicks its folding line, and on vbp, with the filter's folding
       sources on it, the kick was still 3 mV off when auto-zero ended, so the stored N gates
       sat 0.1 mV high and every ramp came out 1.4 to 1.7% low at tt. This was also most of the
       tracking error between ff_hot and the other corners.
     - serious
     - The replica's folding sources hang on a line of their own (cells/replica_bias.sp), the
       same 68 nA diode as vbp. N set again (21.4).
     - whole: f0 at every corner; model: code_transistor against the whole bench's code
   * - 42
     - Mismatch seeds far off. In the sign-off run of 04d5186, seeds 2 and 4 of ten
       calibrate to codes 30 and 21 (12.57 and 10.93 kHz): on seed 2 the replica's ramp grows
       6% from code 16 to 31 where its tail grows 38%, so each higher trial still looks slow
       and the search runs up the range. Seed 1 calibrates to code 17 but its filter reads
       7.80 kHz with Q 0.60. The earlier 30-seed run (6cdfd36) had two such seeds as well.
     - serious
     - Auto-zero stores the replica's offset at code 16 only, and the current mismatch of its
       folding sources and mirror did not scale with the tail, so the offset changed with
       the code (doc/failures.md, "Mismatch seeds far off"). The replica's folding line is now
       a copy of the tail DAC under the same code, and the 30-seed spread of the ramp's
       ratio between codes 24 and 16 fell from 4.1% to 0.87% (scratch deck on the extracted
       replica, tt). Seed 1 was the small-signal deck's operating point, whose transient
       still had the loop railed when preset let go (row 43). The ten seeds at tt now give
       9.63 to 10.28 kHz, codes 16 to 18 (``signoff sim ... whole --corner tt``, a52437e's
       circuit, extracted), and thirty seeds (``make mc``, commit 9ec97d3, same circuit,
       extracted) a sigma of 1.37% about a mean of 9855 Hz, 9.63 to 10.28 kHz.
     - whole: f0_mismatch; ``make mc`` for the 30-seed sigma
   * - 43
     - The small-signal decks take their operating point from OPTRAN's transient, whose first
       step kicks every node; with preset falling through 60 us the loop on seed 1 was still
       railed when the gates were let go, and its .ac read 7.80 kHz with Q 0.60 while its tone
       run sat within 2 mV of vcm. On some seeds that transient goes to NaN at one step and
       converges at another (seeds 8 and 12 at tt), and each failed step took minutes.
     - serious
     - Preset falls through 120 us in these decks, and strict_errorhandling ends a failed
       step at its first analysis, so the next step starts at once. ``make mc`` (thirty seeds
       at tt, commit 9ec97d3) then gave a value for every seed in 20 minutes, where the run
       before these changes lost sample 12 to the bench's time limit.
     - whole, ac, stability: every seed and corner gives a value
   * - 44
     - A second calibration asked for while the filter sits railed ends one code low. In the
       start-up bench of the sign-off run of 2971121 the sensor's DC step (0 to 0.6 V at 1 ms)
       holds vout near 1.13 V until the second cal_en, and that calibration leaves code 16 at
       ff_hot and 17 at ss_cold, where the first and the whole bench leave 17 and 18; tt
       repeats 17. The same deck at ff_hot without the step (plain ngspice, outside CI) repeats
       the first calibration's ramps within 0.2 mV on every trial and ends at 17. With the
       step, the filter comes back from the rail through the replica's auto-zero (vout 1.04 V
       to 0.91 V), vbn sits 0.1 mV and vcm 15 uV below the first calibration's there, the
       trials after the first end 1.4 to 2.2 mV higher, and the comparator rejects trial 17
       with the ramp 1.85 mV below th. Which device carries the shift is not traced. By the
       tail ratio the codes left are about 9.71 and 9.74 kHz, inside the limit.
     - minor
     - None yet. Waiting for the filter under preset would take about 60 cycles more, and
       only 23 are left under the 250-cycle limit. The datasheet asks for vin's DC level to
       be settled before cal_en.
     - startup: code_first and code_second are printed
   * - 45
     - Drawn as separate units and buffers, the VDBAs ran with no wire between a unit's
       output and its buffer, nor between VDBA2's two units, so the z node's capacitance and
       the buses' coupling were left out of every figure.
     - moderate
     - layout/vdba1.py and layout/vdba2.py place the drawn unit and buffer cells and wire
       them; VDBA2's z runs about 400 um up to buffer 2's input plate and adds 34 fF (VDBA1's
       z 13 fF; the capacitances on z in the netlists that ``make merged`` extracts). Each VDBA
       has a configuration of its own whose row is its excess phase at 10 kHz as a follower
       onto its capacitor through the phase-lead resistor, at most 1.9 degrees either way: -1.01,
       -0.26 and -1.64 deg for VDBA1, -0.98, -0.18 and -1.69 deg for VDBA2 at tt, ss_cold and
       ff_hot, extracted, and -0.54 to -1.81 deg at the five crossings (datasheet, Crossings).
     - vdba1 and vdba2 configurations: phase row, DRC, LVS; whole on both extracted
   * - 46
     - At the hot crossings with the low supply the drawn replica's ramp at code 16 falls
       under the 230 mV of its row: 216.6 mV at ss, 1.08 V, 70 C with wcs passives and
       227.9 mV at ff, 1.08 V, 70 C with bcs passives (``signoff sim signoff/replica.toml
       ramp --corner ss_cold --at temp=70`` and ``--corner ff_hot --at vdd=1.08``, outside
       CI). The input pair's gm/Id in weak inversion falls from 35.2 to 28.2 /V between 0 and
       70 C while the tail stays at 28.9 to 29.4 nA (operating point of the replica bench,
       outside CI, on the blocks of commit e3115ac); at 1.08 V the output cascode of the
       replica loses about 1.2%, and the extracted replica sits about 3.8% below its
       schematic, which alone reads 225.0 mV at ss and 70 C (the same command with
       ``--schematic``).
     - moderate
     - Open. A tail that rises with absolute temperature would hold gm; f0 after
       calibration at the crossings is not run yet.
     - signoff/pending (ramp_hot_crossings)
   * - 47
     - Drawing the VDBAs gave every mismatch seed a new draw (their devices' names and order
       changed), and sample 6 at tt calibrated to 9484 Hz, under the limit; the corners sat
       0.3% lower than with the VDBAs from schematics (``signoff run`` of the main configuration
       in the working tree before commit 0b6a909, N = 21.4, extracted).
     - serious
     - N set again to 21.72 with the step unchanged and th at 0.704 V (doc/failures.md,
       "Mismatch seed under the limit once the VDBAs were drawn"): the ten seeds at tt give
       9670 to 10199 Hz about a mean of 9966 Hz (sign-off run of 0b6a909, extracted). Where the rest of tt's tracking error comes
       from is not traced.
     - whole: f0_mismatch, f0 at every corner
   * - 48
     - The .ac decks took their operating point from an OPTRAN transient that stopped with the
       bias lines still moving: at code 18 and tt vbn was 4 mV low and the model bench read
       the transistors' f0 as 8.84 kHz instead of 10.05 kHz (``signoff sim ... model --corner
       tt`` before commit 0b6a909, and its .ac deck rerun in plain ngspice with the longer
       release, extracted).
     - serious
     - Preset falls through 240 us and OPTRAN runs to 600 us in every deck whose .ac gives a
       figure; the bias lines read the same there as at 1500 us (ac bench at tt, code 16).
       The stability bench keeps the 120 us release; how far its margins move with the
       longer one was not run.
     - model: f0_error_pct; whole: f0; ac
   * - 49
     - The model builds each VDBA from the unit's and the buffer's own cells, so it leaves out
       the VDBAs' wiring (VDBA2's z line adds 34 fF to C2's node, extracted). With the VDBAs drawn, its
       f0 lies 0.44, 1.80 and 1.93% above the transistors' at tt, ss_cold and ff_hot, against
       the 2% of the model row, and at tt it finds code 17 where the transistors find 18.
     - moderate
     - None yet. The model bench could take the Z and W nodes' capacitance from the extracted
       VDBA netlists as it takes the array's from its own.
     - model: f0_error_pct at every corner
   * - 50
     - With the VDBAs drawn and N = 21.72, thirty seeds at tt (``make mc``, commit 0b6a909) give a sigma
       of 1.71% about 9966 Hz, 9670 to 10348 Hz, against the 1.67% that puts three sigma
       inside the 5% limit; mean minus three sigma is 9454 Hz. f0 over the tail current of
       the code found spreads by 0.89%, the code step's rounding adds about 0.74%, and the
       replica's mismatch against the filter about 1.2%.
     - serious
     - Open. The replica's mismatch is the largest part: more area in the replica's pair and
       mirror, or more units in the replica, would shrink it.
     - ``make mc``; whole: f0_mismatch on ten seeds; signoff/pending (mc_sigma)
   * - 51
     - Review of the first cut's hold (plain decks from the sign-off run's decks and extracted
       netlists): the drawn unit as a follower at ff_hot let both gates rise 136 mV within a
       second, at tt 91 mV in 10 s with the output 24 mV from vcm; buffer 2 was 13 mV off at tt
       and 48 mV at ss_cold after 60 s, buffer 1 3 and 19 mV.
     - serious
     - Each gate's DC level is now set by its pseudo-resistor, 34 GOhm at its reference
       at tt and ss_cold and 15 GOhm at ff_hot (doc/failures.md). The unit after a 0.4 s hold
       on ten seeds at tt: -4.96 to +4.29 mV of output offset
       (unit_hold, extracted, signoff run of signoff/ota_qfg.toml on commit 5670b8f).
     - whole: hold_offset at every corner; ota_qfg: unit_hold
   * - 52
     - At ss_cold the old hold decks' answer depended on the solver's step limit (+233, -220,
       -121 mV), because abstol (1e-14 A) was as large as the leakage on the gates.
     - serious
     - The gates now pass pA through 15 to 34 GOhm, so the solver's current error moves them
       by at most 0.34 mV at 1e-14 A. The unit's hold runs at 1e-16 A (1e-17 A by hand moved it
       by 0.04 uV); the whole filter's hold runs at 1e-14 A, because at 1e-16 A it did not
       finish, and 1e-14 against 1e-15 A moved its figure by 0.02 mV (doc/failures.md).
     - whole: hold_offset, hold_last_tenth_mv printed
   * - 53
     - The old pseudo-resistor, off at vdd, put 64 fA (tt), 435 fA (ff_hot) and 9.6 fA (ss_cold)
       into a gate at its reference and kept pushing at ff_hot until the gate was 130 mV up.
     - serious
     - Replaced; DC sweeps of the old and the new one at each corner are in doc/failures.md.
     - ac: low_corner at 70 C; whole: hold_offset
   * - 54
     - The input's high-pass corner was 0.0034 Hz at tt and 27 C (a 46 s time constant) and
       0.21 Hz at 70 C.
     - moderate
     - Now 10.2 Hz at tt and 27 C and 12.9 Hz at tt and 70 C (ac bench, schematic, run outside
       CI on this cut), under the 20 Hz of the low_corner row.
     - ac: low_corner
   * - 55
     - Preset ties VDBA1's P gate to vcm until cal_done, so the release stores the input's
       value; with the 150 mVpp tone running, 74% of release phases left more than 30 mV, for up
       to 46 s at 27 C.
     - serious
     - The bias block releases the filter's hold lines slowly (doc/failures.md, four attempts):
       every gate's high-pass corner sweeps from several kHz down through the band in about
       2 ms, and the gate keeps its input's mean.
     - whole: release_offset (calibration with the tone at its peak on the release edge)
   * - 56
     - An input railed from 0.6 to 1.2 V for 10 ms was estimated to leave about 100 mV at 70 C,
       decaying over 0.75 s.
     - serious
     - Each half saturates near 1.5 pA, so 10 ms moves a 1.1 pF gate by about 14 mV, and the
       gate comes back at the pseudo-resistor's own time constant.
     - whole: overload_recovery
   * - 57
     - The benches that take a figure from .ac or a tone ran in the first milliseconds after
       preset let go, and the release now lasts about 2 ms.
     - moderate
     - OPTRAN runs to 2.5 ms in every .ac deck; the tone, f0 after the hold and the overload run
       from the hold's end.
     - whole: f0, hold_f0, thd, hold_thd; vdba1, vdba2: phase
   * - 58
     - make typ stopped on a fresh clone, because it needed build/merged.
     - moderate
     - typ, corners, mc and model depend on make merged (commit 917dc10; make typ then ran in
       4.4 minutes on a fresh clone).
     - make typ on a fresh clone
   * - 59
     - A calibration asked for at wake waited for the preset timer: cal_done 726 cycles after
       cal_en.
     - serious
     - Searches start on their edge; the tail line's follower carries 120 nA.
     - startup: cal_cycles_wake, code_first
