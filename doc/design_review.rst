Design review
=============

The plan was reviewed before design and again while the first transistor cut was built.
Each row gives the failing case, how serious it is, what was done, and the run or test that
would show it coming back. Rows 1 to 10 come from the review of the plan, rows 11 to 16 from
a second reading of the plan and the specification, and rows 17 onwards were found here while
simulating blocks. "whole", "ac", "buffer", "strongarm" and "logic" are the benches of
``signoff/mellow_quad.toml``. The figures in the last column are from the schematic, in the
sign-off run of commit d2dd5f9.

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
     - logic (reset test); the start-up bench is not built yet (listed in signoff/pending)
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
     - The budget was redone; the row is still missed (row 24).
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
     - logic (sequence test); the step in the start-up bench is not built yet (listed)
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
     - Comes with the layout: a configuration of kind analog for the drawn core, with the
       THD row on its extracted netlist at every corner. Not built yet.
     - signoff/pending (layout)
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
       an RC. The drift after seconds is not yet bounded by a bench.
     - the start-up bench (not built yet, listed)
   * - 24
     - Integrated output noise is 143 to 178 uVrms against 150 uVrms. It falls as the code
       rises, which points at each unit's fixed-current folding sources and mirror; no
       breakdown by device was made.
     - serious
     - Not met; two attempts recorded in doc/failures.md.
     - whole: noise (pending)
   * - 25
     - The mirror of each folded unit carries half its signal, so its ratio error is the
       unit's gm error: 5% (1 sigma) with the first 4 um2 devices, and one mismatch seed
       outside the f0 limit.
     - serious
     - 30 um2 mirror devices; a 90 um2 stack matched better but its pole pulled f0 down at
       ss_cold. The calibration at 80 nA of ibias still misses.
     - whole: f0_mismatch; f0_ibias (pending)
