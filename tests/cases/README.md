# Test inputs

The files here are generated, and ngspice writes them when a deck in this folder runs
in it (`cd tests/cases && ngspice -b rlc_lowpass.sp`, and the same for `rc_layouts.sp` and
`rc_step.sp`).

| file | written by | used for |
|---|---|---|
| rlc_lowpass_ac.txt | rlc_lowpass.sp | a known second-order response behind an AC coupling |
| rlc_lowpass_tone.txt | rlc_lowpass.sp | a 2 kHz tone with harmonics of known size |
| rc_ac_no_names.txt, rc_ac_real_vector.txt, rc_ac_repeated_scale.txt, rc_tran_repeated_scale.txt | rc_layouts.sp | layouts of wrdata that the reader must refuse |
| rc_step.raw | rc_step.sp, run by tests/test_raw.py in a temporary folder | a binary raw file of an RC step with a known answer |
| rc_ac.raw, rc_ac_ascii.raw | the same run | raw files that the raw reader must refuse (complex, ASCII) |

model_params_tt.json is written by model_params_tt.py (`python3 tests/cases/model_params_tt.py`).
It is one parameter file of the real-number model, with the design's hand calculations in
place of block simulations, as its note says.

The raw files are waveforms, so they are written at test time and never committed.

The damaged inputs (cut, garbled, reordered) are made from these inside the tests.

The folder flow/ holds a finished run of the stock OpenROAD flow in the layout that
measure/flow_reports.py reads (reports/ and logs/). Its route DRC report is the first four
entries of a real one-iteration detailed route of cal_fsm, and the slack table holds the
figures of a real run. The metrics and the KLayout report database are typed in, in the
flow's own formats, so that every kind of count is non-zero. The known answer is a setup
slack of 698.7203 ns (slow), a hold slack of 0.0905 ns (fast) and 9 violations (4 from the
router, 2 slew and 1 fanout, 2 M1.b markers), with the M1.j/k and GFil.g density markers
left out.
