* Bias lines from the 100 nA reference
* Every mirror uses 0.3 um fingers of the same length, exactly as in the
* tails and folding sources they feed, because the thresholds move with finger width.
* as=ad=0 lets the kit model compute junction areas and perimeters.
.subckt bias ibias vcm vbn vbnb vbp vhp vhn vdd vss

* Unit tail line. At 38 nA/sq the line sits only 40 to 150 mV above vss, too little
* for a plain diode to saturate, so a follower lifts the reference drain by its Vgs.
xda ra vbn vss vss sg13_lv_nmos w=79.2u l=10u ng=264 $ stack of three, 2.64 sq at 100 nA: the tails' density, 38 nA/sq
xdb rb vbn ra vss sg13_lv_nmos w=79.2u l=10u ng=264
xdc ibias vbn rb vss sg13_lv_nmos w=79.2u l=10u ng=264
xfa vdd ibias fa vss sg13_lv_nmos w=0.15u l=10u $ follower, stack of three: at 500 nA/sq it keeps 0.13 V of Vgs even at ff and 70 C
xfb fa ibias fb vss sg13_lv_nmos w=0.15u l=10u
xfc fb ibias vbn vss sg13_lv_nmos w=0.15u l=10u
xs vbn vbn vss vss sg13_lv_nmos w=4.5u l=10u ng=15 $ follower load, about 20 nA: fast enough to settle the 20 pF line 20 us after a supply ramp

* folding source and cascode line, 17 nA per 0.3 um finger
* Four fingers carry 68 nA, so the line comes back from the overshoot of a supply ramp
* within about 15 us and the replica's folds are biased before the first trial.
xca ca vbn vss vss sg13_lv_nmos w=45.6u l=10u ng=152 $ stack of three, 68 nA copy
xcb cb vbn ca vss sg13_lv_nmos w=45.6u l=10u ng=152
xcc vbp vbn cb vss sg13_lv_nmos w=45.6u l=10u ng=152
xdp vbp vbp vdd vdd sg13_lv_pmos w=1.2u l=40u ng=4 $ long, so every folding source on vbp runs at gm/Id 9

* buffer tail line, 200 nA/sq
xcp vbnb vbp vdd vdd sg13_lv_pmos w=0.3u l=40u $ 17 nA copy
xba ba vbnb vss vss sg13_lv_nmos w=2.7u l=10u ng=9 $ stack of three, 0.09 sq
xbb bb vbnb ba vss sg13_lv_nmos w=2.7u l=10u ng=9
xbc vbnb vbnb bb vss sg13_lv_nmos w=2.7u l=10u ng=9

* Follower loop compensation. The loop (diode stack, ibias node, follower, vbn) has a gain
* near 80 and two poles below 30 kHz, the 25 pF vbn line and the ibias node, which left it
* 18 to 36 degrees of margin. Above a few kHz this capacitor couples vbn to ibias directly,
* so the stack works as a plain diode on a third of its own gm and ibias becomes the one pole.
xkc ibias vbn cap_cmim w=81.6u l=81.6u $ 10 pF, about 40% of the line

* Hold lines for the pseudo-resistors. Each line is the gate voltage at which a replica of 250
* pseudo-resistor halves, with its source on vcm, carries 0.38 nA, so each half in the cores
* saturates at 1.5 pA at every corner. A fast, hot lv device passes more than that with its gate
* at its source, so a plain diode can't make the line, and a follower closes a loop round each
* replica that lets the line cross vcm (vhp about 0.4 V at ss and 0 C, 0.62 V at ff and 70 C).
xhrp hx vhp vcm vcm sg13_lv_pmos w=75u l=10u ng=250 $ 250 halves
xhsa ha vbn vss vss sg13_lv_nmos w=0.3u l=10u $ stack of three, 0.38 nA as in the tails
xhsb hb vbn ha vss sg13_lv_nmos w=0.3u l=10u
xhsc hx vbn hb vss sg13_lv_nmos w=0.3u l=10u
xhfp vss hx vhp vhp sg13_lv_pmos w=4u l=0.5u ng=2 $ follower, wide for a small Vsg: hx stays above the sink's 0.1 V at ss and 0 C
xhcp vhp vbp vdd vdd sg13_lv_pmos w=0.3u l=40u $ 17 nA into the follower
xkhx hx vss cap_cmim w=10u l=10u $ 0.15 pF, the loop's dominant pole

xhrn hy vhn vcm vss sg13_lv_nmos w=75u l=10u ng=250 $ 250 halves
xhda hpa vbn vss vss sg13_lv_nmos w=0.3u l=10u $ 0.38 nA for the PMOS mirror
xhdb hpb vbn hpa vss sg13_lv_nmos w=0.3u l=10u
xhdc hd vbn hpb vss sg13_lv_nmos w=0.3u l=10u
xhpd hd hd vdd vdd sg13_lv_pmos w=0.3u l=10u
xhps hy hd vdd vdd sg13_lv_pmos w=0.3u l=10u $ 0.38 nA into the replica; saturated down to 0.1 V below vdd
xhfa vdd hy hfa vss sg13_lv_nmos w=0.3u l=10u $ follower, stack of three: its Vgs keeps hy above vcm at ff and 70 C and under vdd at ss and 0 C
xhfb hfa hy hfb vss sg13_lv_nmos w=0.3u l=10u
xhfc hfb hy vhn vss sg13_lv_nmos w=0.3u l=10u
xhnk vhn vbn vss vss sg13_lv_nmos w=0.3u l=10u $ 1.1 nA
xkhy hy vss cap_cmim w=25.8u l=25.8u $ 1 pF: the follower's 16 nS drives the whole line, so hy must be the dominant pole

* line decoupling
xkp vbp vss cap_cmim w=25.8u l=25.8u $ 1 pF to vss, so the line starts low after a supply ramp: its diode pulls up fast, its sink pulls down at 68 nA
xkb vbnb vss cap_cmim w=25.8u l=25.8u $ 1 pF
.ends bias
