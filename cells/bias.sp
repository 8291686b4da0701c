* Bias lines from the 100 nA reference
* Every mirror uses 0.3 um fingers of the same length, exactly as in the
* tails and folding sources they feed, because the thresholds move with finger width.
* as=ad=0 lets the kit model compute junction areas and perimeters.
.subckt bias ibias vcm vbn vbnb vbp vfp vfn preset vdd vss

* preset entry, as inv_lv
xpn presetb preset vss vss sg13_lv_nmos w=0.3u l=0.13u
xpp presetb preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Unit tail line. At 38 nA/sq the line sits only 40 to 150 mV above vss, too little
* for a plain diode to saturate, so a follower lifts the reference drain by its Vgs.
xda ra vbn vss vss sg13_lv_nmos w=79.2u l=10u ng=264 $ stack of three, 2.64 sq at 100 nA: the tails' density, 38 nA/sq
xdb rb vbn ra vss sg13_lv_nmos w=79.2u l=10u ng=264
xdc ibias vbn rb vss sg13_lv_nmos w=79.2u l=10u ng=264
xfa vdd ibias fa vss sg13_lv_nmos w=0.9u l=10u $ follower, stack of three at 4 uA/sq, as the 0.15 um stack at 20 nA was: it keeps 0.13 V of Vgs even at ff and 70 C
xfb fa ibias fb vss sg13_lv_nmos w=0.9u l=10u
xfc fb ibias vbn vss sg13_lv_nmos w=0.9u l=10u
xs vbn vbn vss vss sg13_lv_nmos w=27u l=10u ng=90 $ follower load, about 120 nA: gm near 1 uS in the follower, so the line is within 0.1 mV of its level about 60 us after a supply ramp ends (see below)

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
* After a supply ramp the line's last error decays with C (gd + gs) / (gd gf), the stack's,
* the load's and the follower's gm (3, 3.6 and about 1 uS): about 9 us. With 10 pF and a
* 20 nA follower it was about 60 us, and a search that started 10 us after rst_n read the
* tails 1 to 3% low and ended up to one code high.
xkc ibias vbn cap_cmim w=54.8u l=54.8u $ 4.5 pF

* Hold lines for the pseudo-resistors. Each line is the gate voltage at which a replica of 250
* pseudo-resistor halves, with its source on vcm, carries 0.38 nA, so each half in the cores
* saturates at 1.5 pA at every corner. A fast, hot lv device passes more than that with its gate
* at its source, so a plain diode can't make the line, and a follower closes a loop round each
* replica that lets the line cross vcm (vhp about 0.4 V at ss and 0 C, 0.62 V at ff and 70 C).
xhrp hx vhp vcm vcm sg13_lv_pmos w=75u l=10u ng=250 $ 250 halves
xhsa ha vbn vss vss sg13_lv_nmos w=0.3u l=10u $ stack of three, 0.38 nA as in the tails
xhsb hb vbn ha vss sg13_lv_nmos w=0.3u l=10u
xhsc hx vbn hb vss sg13_lv_nmos w=0.3u l=10u
xhfp vss hx vhp vhp sg13_lv_pmos w=2u l=2u $ follower: hx stays above the sink's 0.1 V at ss and 0 C and 0.1 V under vcm at ff and 70 C
xhcp vhp hd vdd vdd sg13_lv_pmos w=1.8u l=10u ng=6 $ 2.3 nA into the follower; small, so the release pull of the copy below need not be large
xkhx hx vss cap_cmim w=10u l=10u $ 0.15 pF, the loop's dominant pole

xhrn hy vhn vcm vss sg13_lv_nmos w=75u l=10u ng=250 $ 250 halves
xhda hpa vbn vss vss sg13_lv_nmos w=0.3u l=10u $ 0.38 nA for the PMOS mirror
xhdb hpb vbn hpa vss sg13_lv_nmos w=0.3u l=10u
xhdc hd vbn hpb vss sg13_lv_nmos w=0.3u l=10u
xhpd hd hd vdd vdd sg13_lv_pmos w=0.3u l=10u
xhps hy hd vdd vdd sg13_lv_pmos w=0.3u l=10u $ 0.38 nA into the replica; saturated down to 0.1 V below vdd
xhpb hbo hd vdd vdd sg13_lv_pmos w=2.7u l=10u ng=9 $ 3.4 nA more while preset is high: hy slews 1 V in 0.3 ms after power-up, not 2.6 ms
xhpe hy presetb hbo vdd sg13_lv_pmos w=0.6u l=0.13u
xhfa vdd hy hfa vss sg13_lv_nmos w=0.3u l=10u $ follower, stack of three: its Vgs keeps hy above vcm at ff and 70 C and under vdd at ss and 0 C
xhfb hfa hy hfb vss sg13_lv_nmos w=0.3u l=10u
xhfc hfb hy vhn vss sg13_lv_nmos w=0.3u l=10u
xhnk vhn vbn vss vss sg13_lv_nmos w=0.3u l=10u $ 1.1 nA
xkhy hy vss cap_cmim w=25.8u l=25.8u $ 1 pF: the follower's 16 nS drives the whole line, so hy must be the dominant pole

* Filter lines and their release. The filter's units and buffers take vfp and vfn, copies of
* the hold lines vhp and vhn made by followers identical to the loops' own, with the same
* inputs hx and hy, so the loops never see the release below.
*
* Preset ties every gate to its reference, and a gate whose input carries a signal would store
* the signal's value at the release edge (VDBA1's P gate stores vin). So when preset falls,
* each filter line is pulled past its hold level through a diode of 30 pseudo-resistor halves
* on vcm, vfp down and vfn up, both by one current that starts at 51 nA: every half in the
* filter then passes about 1.7 nA, a thousand times its hold current. The pulls are mirrors
* whose gates were parked at their diodes' voltage and then ramp away at 0.38 nA into 3 pF, so
* the current falls by e every n*Ut / 0.13 V/ms, about 0.28 ms, and the gates' high-pass
* corner sweeps from several kHz down through the band; each gate keeps its input's mean, not
* its last value. Both sides carry the same current, because a pseudo-resistor with one half
* much stronger than the other pulls its gate back harder on one swing of a signal than on the
* other and turns the signal into an offset. Once the pull is below the copy follower's own
* current (2.3 nA on each line, 75 pA a half, 50 times the hold current), the follower holds the
* line at the hold level, and the hold loops never notice. At ff and 70 C the diodes' reverse
* leakage and the P pull's leakage still move the lines: the DC operating point puts vfp 12 mV
* under vhp and vfn 42 mV over vhn, so the filter's halves there pass up to three times the
* hold current. With 1.1 nA followers that was 31 and 62 mV, and with 3.4 nA the release at ss
* and 0 C stored 64 mV.
*
* vfp
xffp vss hx vfp vfp sg13_lv_pmos w=2u l=2u $ copy of xhfp
xfcp vfp hd vdd vdd sg13_lv_pmos w=1.8u l=10u ng=6 $ 2.3 nA, as xhcp
xrdp vfp vfp vcm vcm sg13_lv_pmos w=9u l=10u ng=30 $ diode of 30 halves
xrpe vfp presetb rpe vss sg13_lv_nmos w=0.3u l=0.13u $ open while preset is high
xrpm rpe rgp rpm vss sg13_lv_nmos w=0.3u l=10u $ the pull, a stack of two halves: one lv NMOS of a half's size leaks 0.76 nA at zero Vgs at ff and 70 C
xrpn rpm rgp vss vss sg13_lv_nmos w=0.3u l=10u
xrpd rpd rpd rpr1 vss sg13_lv_nmos w=0.3u l=10u $ parking diode, a stack of six, so the pull carries three times its 17 nA
xrpr1 rpr1 rpd rpr2 vss sg13_lv_nmos w=0.3u l=10u
xrpr2 rpr2 rpd rpr3 vss sg13_lv_nmos w=0.3u l=10u
xrpr3 rpr3 rpd rpr4 vss sg13_lv_nmos w=0.3u l=10u
xrpr4 rpr4 rpd rpr5 vss sg13_lv_nmos w=0.3u l=10u
xrpr5 rpr5 rpd vss vss sg13_lv_nmos w=0.3u l=10u
xrpc rpc vbp vdd vdd sg13_lv_pmos w=0.3u l=40u $ 17 nA into the parking diode while preset is high
xrps rpd presetb rpc vdd sg13_lv_pmos w=0.6u l=0.13u $ then off, so the parking switch has nothing to leak from into the ramp
xrpt rgp preset rpt vss sg13_lv_nmos w=0.3u l=10u $ parks the ramp while preset is high; a long stack of two, because one lv NMOS at zero Vgs leaks 0.76 nA at ff and 70 C, twice the ramp
xrpu rpt preset rpd vss sg13_lv_nmos w=0.3u l=10u
xrpa rpa vbn vss vss sg13_lv_nmos w=0.3u l=10u $ stack of three, 0.38 nA: the ramp
xrpb rpb vbn rpa vss sg13_lv_nmos w=0.3u l=10u
xrpk rgp vbn rpb vss sg13_lv_nmos w=0.3u l=10u
xkrp rgp vss cap_cmim w=44.7u l=44.7u $ 3 pF
*
* vfn
xffa vdd hy ffa vss sg13_lv_nmos w=0.6u l=10u ng=2 $ two copies of the stack xhfa to xhfc
xffb ffa hy ffb vss sg13_lv_nmos w=0.6u l=10u ng=2
xffc ffb hy vfn vss sg13_lv_nmos w=0.6u l=10u ng=2
xfna rfa vbn vss vss sg13_lv_nmos w=1.8u l=10u ng=6 $ six stacks of three, 2.3 nA, twice xhnk
xfnb rfb vbn rfa vss sg13_lv_nmos w=1.8u l=10u ng=6
xfnc vfn vbn rfb vss sg13_lv_nmos w=1.8u l=10u ng=6
xrdn vfn vfn vcm vss sg13_lv_nmos w=9u l=10u ng=30 $ diode of 30 halves
xrne vfn preset rne vdd sg13_lv_pmos w=0.6u l=0.13u $ open while preset is high
xrnm rne rgn vdd vdd sg13_lv_pmos w=0.9u l=10u ng=3 $ the pull, three times the parking diode; an lv PMOS of a half's size leaks only about 6 pA at zero Vsg at ff and 70 C
xrnd rnd rnd vdd vdd sg13_lv_pmos w=0.3u l=10u $ parking diode
xrnc rnc vbn vss vss sg13_lv_nmos w=4.5u l=10u ng=15 $ 17 nA out of the parking diode while preset is high
xrnx rnd preset rnc vss sg13_lv_nmos w=0.3u l=0.13u
xrnt rgn presetb rnd vdd sg13_lv_pmos w=0.6u l=0.13u $ parks the ramp while preset is high
xrnk rgn hd vdd vdd sg13_lv_pmos w=0.3u l=10u $ 0.38 nA: the ramp
xkrn rgn vdd cap_cmim w=44.7u l=44.7u $ 3 pF

* line decoupling
xkp vbp vss cap_cmim w=25.8u l=25.8u $ 1 pF to vss, so the line starts low after a supply ramp: its diode pulls up fast, its sink pulls down at 68 nA
xkb vbnb vss cap_cmim w=25.8u l=25.8u $ 1 pF
.ends bias
