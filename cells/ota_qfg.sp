* Quasi-floating-gate transconductor unit, folded cascode
* as=ad=0 lets the kit model compute junction areas and perimeters.
* No estimated wiring here, because the drawn unit is simulated from its extracted netlist.
.subckt ota_qfg inp inn refp refn out vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss fixed=47 halves=10u

* preset entry
xpre preset presetb vdd vss inv_lv

* input dividers, a = Cs/(Cs+Cb+Cpar), 0.49 with the pair; top plate on the floating gate
xcsp gp inp cap_cmim w=18.26u l=18.26u $ Cs 0.5 pF
xcbp gp vcm cap_cmim w=18.26u l=18.26u $ Cb = Cs
xcsn gn inn cap_cmim w=18.26u l=18.26u
xcbn gn vcm cap_cmim w=18.26u l=18.26u

* Hold drives. While preset is high they turn every pseudo-resistor fully on; once it falls they
* hand the gates the hold lines of the bias block, which set each half's saturation current.
xhpn hp preset presetb vss sg13_lv_nmos w=0.3u l=0.13u $ hp to vss in preset; its source then goes to vdd, so its leakage flows into hp and not out of the hold line
xhpp hp preset vhp vdd sg13_lv_pmos w=0.6u l=0.13u $ hp to vhp after; well on vdd, so it shares the entry inverter's well
xhnn hn presetb vhn vss sg13_lv_nmos w=0.3u l=0.13u $ hn to vhn after
xhnp hn presetb preset vdd sg13_lv_pmos w=0.6u l=0.13u $ hn to vdd in preset; its source then goes to vss, for the same reason

* Pseudo-resistors: reference - PMOS half - m - NMOS half - floating gate. The PMOS half's well
* sits on the reference as before. A gate below its reference draws its current through the
* PMOS half, whose source is then the reference at a fixed Vsg; a gate above it through the
* NMOS half, whose source is then m, near the reference, at a fixed Vgs. Either way one half
* saturates at about 1.5 pA, so an overload moves each gate by at most that current over its
* capacitance, and near balance the pair is about 2 Ut / 1.5 pA = 35 GOhm (fL 9 Hz with Cs).
* 0.3 um fingers and 10 um length as in the bias block's replicas, which they copy. The
* calibration replica's units hold their halves off after auto-zero and use 1 um halves: a long
* half that is fully on in auto-zero tunnels about a nanoampere from its gate into the replica's
* output and spoils the stored offset (ramp at ff_hot 164 mV with 10 um, 233 mV with 1 um).
xrpp mp hp refp refp sg13_lv_pmos w=0.3u l={halves} $ PMOS half, gate on vhp
xrpn gp hn mp vss sg13_lv_nmos w=0.3u l={halves} $ NMOS half, gate on vhn; its n+ on the gate is the node's one junction
xrnp mn hp refn refn sg13_lv_pmos w=0.3u l={halves}
xrnn gn hn mn vss sg13_lv_nmos w=0.3u l={halves}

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
