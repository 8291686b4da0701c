* Quasi-floating-gate follower, folded cascode
* Each gate sees its signal through Cs alone, so the loop gain keeps a = 0.8 and no
* attenuation is wasted: a follower's pair only ever sees the small error voltage.
* as=ad=0 lets the kit model compute junction areas and perimeters.
* No estimated wiring here, because both drawn scales are simulated from their extracted netlists.
.subckt buf_qfg in out vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss scale=1

* preset entry
xpre preset presetb vdd vss inv_lv

* coupling, top plate on the floating gate
xcsi gi in cap_cmim w=18.26u l=18.26u $ 0.5 pF
xcsf gf out cap_cmim w=18.26u l=18.26u

* hold drives, as in the transconductor unit: full on in preset, the hold lines after
xhpn hp preset presetb vss sg13_lv_nmos w=0.3u l=0.13u $ source on presetb, so its leakage flows into hp and not out of the hold line
xhpp hp preset vhp vdd sg13_lv_pmos w=0.6u l=0.13u
xhnn hn presetb vhn vss sg13_lv_nmos w=0.3u l=0.13u
xhnp hn presetb preset vdd sg13_lv_pmos w=0.6u l=0.13u $ source on preset, for the same reason

* pseudo-resistors on their own signal node, so the follower is DC coupled; each is a PMOS half
* from the node and an NMOS half into the gate, as in the transconductor unit
xrip mi hp in in sg13_lv_pmos w=0.3u l=10u
xrin gi hn mi vss sg13_lv_nmos w=0.3u l=10u
xrfp mf hp out out sg13_lv_pmos w=0.3u l=10u
xrfn gf hn mf vss sg13_lv_nmos w=0.3u l=10u

* pair, 78 nA each per scale at mid code: gm 2.5 uS per scale, 480 kHz into 0.65 pF at scale 1
xm1 f1 gi tail vss sg13_lv_nmos w={16e-6*scale} l=2u ng={ceil(1.6*scale)}
xm2 f2 gf tail vss sg13_lv_nmos w={16e-6*scale} l=2u ng={ceil(1.6*scale)}

* tail
xdac vbnb code0 code1 code2 code3 code4 tail vdd vss tail_dac scale={scale}

* folding sources, 170 nA per scale: 60 nA left in each branch at code 31
* Half the diode's length gives 2.01 times its current per finger at every corner. At the
* diode's own 40 um these sources would hang 6 pF on vbp, which its sink pulls back at only
* 17 nA after vdd has dragged it up: the units then start without folding current.
xm7 f1 vbp vdd vdd sg13_lv_pmos w={1.5e-6*scale} l=20u ng={5*scale} $ five 34 nA fingers
xm8 f2 vbp vdd vdd sg13_lv_pmos w={1.5e-6*scale} l=20u ng={5*scale}

* cascodes on vbp in their own well, five times the unit's for five times its branch current
xm9 x vbp f1 f1 sg13_lv_pmos w={5e-6*scale} l=1u ng={scale}
xm10 out vbp f2 f2 sg13_lv_pmos w={5e-6*scale} l=1u ng={scale}

* cascoded mirror, 90 nA per branch per scale at mid code
xm5 x x y vss sg13_lv_nmos w={8e-6*scale} l=1u ng={ceil(0.8*scale)} $ cascode, weak inversion for swing
xm3 y y vss vss sg13_lv_nmos w={2e-6*scale} l=10u $ long for output resistance; the follower's loop gain hides its ratio error
xm6 out x z vss sg13_lv_nmos w={8e-6*scale} l=1u ng={ceil(0.8*scale)}
xm4 z y vss vss sg13_lv_nmos w={2e-6*scale} l=10u

.ends buf_qfg
