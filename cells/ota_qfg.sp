* Quasi-floating-gate transconductor unit, folded cascode
* as=ad=0 lets the kit model compute junction areas and perimeters.
.subckt ota_qfg inp inn refp refn out vbn vbp code0 code1 code2 code3 code4 preset vcm vdd vss fixed=47

* preset entry
xpre preset presetb vdd vss inv_lv

* input dividers, a = Cs/(Cs+Cb+Cpar), 0.49 with the pair; top plate on the floating gate
xcsp gp inp cap_cmim w=18.26u l=18.26u $ Cs 0.5 pF
xcbp gp vcm cap_cmim w=18.26u l=18.26u $ Cb = Cs
xcsn gn inn cap_cmim w=18.26u l=18.26u
xcbn gn vcm cap_cmim w=18.26u l=18.26u

* pseudo-resistors, well on the gate's own reference so no junction is reverse biased
xrp gp presetb refp refp sg13_lv_pmos w=0.3u l=0.3u $ off: about 1 TOhm at 70 C; on: under 1 MOhm
xrn gn presetb refn refn sg13_lv_pmos w=0.3u l=0.3u

* input pair, 15 nA each at mid code: gm/Id 32 /V in weak inversion
xm1 f1 gp tail vss sg13_lv_nmos w=4u l=4u $ 16 um2 for offset and flicker
xm2 f2 gn tail vss sg13_lv_nmos w=4u l=4u

* tail
xdac vbn code0 code1 code2 code3 code4 tail vdd vss tail_dac fixed={fixed}

* folding sources, 34 nA each: 10 nA is left in each branch at code 31
xm7 f1 vbp vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2 $ 0.3 um fingers, as the vbp diode; nearly strong inversion, so quieter than the pair
xm8 f2 vbp vdd vdd sg13_lv_pmos w=0.6u l=10u ng=2

* Cascodes share vbp. Wide, short and in their own well, they need 0.22 V less Vsg
* than the sources, which leaves the sources 0.23 to 0.26 V at every corner.
xm9 x vbp f1 f1 sg13_lv_pmos w=16u l=0.5u ng=2
xm10 out vbp f2 f2 sg13_lv_pmos w=16u l=0.5u ng=2

* cascoded mirror, 17 nA per branch at mid code
xm5 x x y vss sg13_lv_nmos w=4u l=1u $ cascode, weak inversion for swing
xm6 out x z vss sg13_lv_nmos w=4u l=1u
* The mirror's ratio error is the unit's gm error, and its pole delays half the signal:
* ten 0.3 um fingers at L = 10 um give 30 um2 (2.8% in the ratio, 1.4% in gm, 1 sigma) and
* keep the pole at about 300 kHz (hand estimate), where a 90 um2 stack pulled f0 down at
* ss and 0 C.
xm3 y y vss vss sg13_lv_nmos w=3u l=10u ng=10
xm4 z y vss vss sg13_lv_nmos w=3u l=10u ng=10

* estimated wiring and bottom-plate loads
xw1 gp vss cparasitic c=3f
xw2 gn vss cparasitic c=3f
xw3 inp vss cparasitic c=3f
xw4 inn vss cparasitic c=3f
xw5 tail vss cparasitic c=5f
xw6 f1 vss cparasitic c=2f
xw7 f2 vss cparasitic c=2f
xw8 out vss cparasitic c=3f
.ends ota_qfg
