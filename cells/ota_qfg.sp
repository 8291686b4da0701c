* Quasi-floating-gate transconductor unit, folded cascode
* as=ad=0 lets the kit model compute junction areas and perimeters.
* No estimated wiring here, because the drawn unit is simulated from its extracted netlist.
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
xm7 f1 vbp vdd vdd sg13_lv_pmos w=0.6u l=40u ng=2 $ two fingers of the vbp diode: gm/Id 9, half the pair's, so the fold adds little noise
xm8 f2 vbp vdd vdd sg13_lv_pmos w=0.6u l=40u ng=2

* Cascodes share vbp. In their own well they need 0.25 V less Vsg than the sources,
* which is the sources' saturation voltage at every corner and no more.
xm9 x vbp f1 f1 sg13_lv_pmos w=1u l=1u $ Vsg 0.29 V at 17 nA, against 0.54 V for the sources
xm10 out vbp f2 f2 sg13_lv_pmos w=1u l=1u

* cascoded mirror, 17 nA per branch at mid code
xm5 x x y vss sg13_lv_nmos w=4u l=1u $ cascode, weak inversion for swing
xm6 out x z vss sg13_lv_nmos w=4u l=1u
* The mirror sits near strong inversion, because the lv NMOS in weak inversion needs only
* 0.05 V of Vgs at ff and 70 C, which leaves the diode unsaturated and the ratio dependent
* on the output voltage. At 17 nA the 0.3u/30u device has Vgs 0.19 to 0.32 V and gm/Id 15,
* its pole is near 500 kHz with both gates, and 9 um2 gives 2% per device (1 sigma).
xm3 y y vss vss sg13_lv_nmos w=0.3u l=30u
xm4 z y vss vss sg13_lv_nmos w=0.3u l=30u

.ends ota_qfg
