# Calibration FSM in the stock OpenROAD flow

The calibration FSM (rtl/cal_fsm.sv) is small enough that we take it through the stock
OpenROAD flow, OpenROAD-flow-scripts at `$FLOW_HOME`, unchanged, on its ihp-sg13g2 platform
with sg13g2_stdcell. The folder holds only our side of it: the design configuration, the
constraints, two Tcl hooks for the routing grid, the timing script and the run script. The
flow itself is used where it is installed, and nothing of it is copied here.

`make flow` runs the bench (benches/flow.sh), which runs flow/run.sh and then reads the
reports. The run script empties build/flow and calls the flow's Makefile three times:

1. `finish` goes from RTL to the routed, filled layout with its extracted parasitics and GDS.
2. `drc` runs the platform's KLayout deck on the final GDS.
3. `run` with flow/timing.tcl runs OpenSTA on the final database with the slow and fast
   Liberty both loaded, the SPEF of the routed nets and our SDC, which holds the derate.

On this machine the whole bench takes about 1 min 45 s of wall time and 125 s of CPU time
with two threads (`NUM_CORES`, default 2), and peaks at 650 MB. The detailed route is the
longest step at about 40 s.

## Constraints

The clock is the chip's 1 MHz on clk. cal_en and rst_n come from registers of the
always-on domain on that clock, and cmp from the comparator's latch, which has held its
decision for a cycle when it is sampled. Every input gets 300 ns of the period outside the
block at most and nothing at least, as for a register right beside it. The outputs drive
the gates of analog switches spread over the filter (cal_done goes back to the always-on
domain), so each one carries 50 fF and the same 300 ns budget.

| setting | value |
|---|---|
| clock period, uncertainty | 1000 ns, 0.1 ns |
| input delay, max and min | 300 ns, 0 |
| output delay, max and min | 300 ns, 0 |
| input drive | sg13g2_buf_1 (clk: sg13g2_buf_4) |
| output load | 50 fF |
| derate on cells and nets | 0.95 early, 1.05 late |

The platform has no derate file, so the derate is set in the SDC. The flow's own write_sdc
carries it through every stage (it is in 6_final.sdc), so the repair steps see it as well.

## Flow settings

| variable | value | why |
|---|---|---|
| CORNERS | slow fast | setup is repaired at slow (1.08 V, 125 C) and hold at fast (1.32 V, -40 C), with the platform's SLOW_LIB_FILES and FAST_LIB_FILES |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired to 0.1 ns, which leaves room for the step from estimated to extracted parasitics |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 also binds the clock tree |
| MAKE_TRACKS | flow/tracks.tcl | Metal1 to Metal5 on a 0.48 um by 0.42 um grid, which matches the cells' pins |
| FASTROUTE_TCL | flow/fastroute.tcl | a layer adjustment of 0.3 leaves the detailed router room |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the platform's decap cells leak about 0.8 nW each at typical, some 0.43 uW over this block |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |

## Figures

The bench prints three figures, which the rows slack_setup, slack_hold and route judge.

| figure | taken from |
|---|---|
| setup_slack_ns | the worst setup and recovery slack of the slow and fast corners, with the derate (6_corner_slack.rpt) |
| hold_slack_ns | the worst hold and removal slack of both corners, with the derate (6_corner_slack.rpt) |
| violations | the detailed router's DRC entries (5_route_drc.rpt, which must agree with the count in 5_2_route.json), antenna nets after routing, the final report's slew, capacitance and fanout violations (6_report.json), and the markers of the platform's DRC deck (6_drc.lyrdb), density aside |

A missing, empty where it should not be, or garbled report stops the bench with an error,
and so does a corner without a constrained path. The reports are in
build/flow/reports/ihp-sg13g2/cal_fsm/base, the metrics and logs in
build/flow/logs/ihp-sg13g2/cal_fsm/base, and the layout (6_final.odb, 6_final.gds) in
build/flow/results/ihp-sg13g2/cal_fsm/base.

The platform's deck also checks the global density of every layer (AFil.g/g1, AFil.g2/g3,
GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d). These are rules for a
whole chip after its fill. The stock flow fills no Activ or GatPoly, so a block of this size
can never meet them alone, and we print them but do not count them. Every one of the 15
markers fires on this block. The bench lists them on its error output at each run.

## Results

From `signoff sim signoff/mellow_quad.toml flow -j 1` on commit aaac507. Every row is met.
Two runs gave the same databases, because the flow is deterministic for a given input.

| corner | setup slack | hold slack |
|---|---|---|
| slow | 698.7203 ns | 0.3685 ns |
| fast | 699.3953 ns | 0.0905 ns |

| item | value |
|---|---|
| cells | 250, with 41 flip-flops and 16 hold delay cells |
| die | 143.8 um square, core utilization 36% |
| routing DRC entries, antenna nets | 0, 0 |
| slew, capacitance and fanout violations | 0 |
| platform DRC markers, density aside | 0 |

The worst setup path is a recovery check from rst_n into the reset synchroniser, and its
slack is close to the 700 ns that the 300 ns input budget leaves. The worst hold path is the pending flag's
own feedback at the fast corner. Without the derate that slack would be 0.0996 ns. The kit's
full KLayout deck, with its density rules turned off, was also run once on the final GDS
outside the bench, and found no violation.

## LVS

The flow's LVS is not run, and no row asks for it. As installed, the platform leaves
KLAYOUT_LVS_FILE unset, so `make lvs` only writes "LVS not supported on this platform" into
6_lvs.lvsdb. Pointed at the platform's own deck (lvs/sg13g2.lvs), it stops at once with "No
layout loaded", because that deck expects other variable names than the ones the Makefile
passes.
