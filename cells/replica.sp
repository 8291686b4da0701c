* Replica transconductor for calibration: two units with reset, step and power switches
* The unit's fixed tail segment is half an LSB (one finger) smaller than the filter's, so a
* trial that ends below the threshold tests code - 0.5 and the search rounds to the nearest code.
* as=ad=0 lets the kit model compute junction areas and perimeters.
.subckt replica t1 out vbn vbp vhp vhn code0 code1 code2 code3 code4 az rst step en vcm vrefl vdd vss

* control entry
xen en enb vdd vss inv_lv
xrs rst rstb vdd vss inv_lv
xst step stepb vdd vss inv_lv
xaz az azb vdd vss inv_lv
xsd stepb stepo vdd vss inv_lv
xad azb azo vdd vss inv_lv

* reset target: vcm while az is high (power-up), vrefl before each trial
xna1 na1 azb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum NOR gates: they only drive two switch gates
xna2 tovcm rstb na1 vdd sg13_lv_pmos w=0.6u l=0.13u
xna3 tovcm azb vss vss sg13_lv_nmos w=0.3u l=0.13u
xna4 tovcm rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb1 nb1 azo vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnb2 torefl rstb nb1 vdd sg13_lv_pmos w=0.6u l=0.13u
xnb3 torefl azo vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb4 torefl rstb vss vss sg13_lv_nmos w=0.3u l=0.13u

* power switch on the unit's supply: every branch of the unit starts at its vdd pin
xh vddr enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ under 1 mV drop at the units' 0.2 uA

* Two units in parallel on half the step average their gm error, which calibration cannot
* remove, down by the square root of two. az presets every gate, and the N gates' reference
* is the output, so auto-zero closes both units as one follower and stores their net offset.
xu1 plate vcm vcm out out vbn vbp vhp vhn code0 code1 code2 code3 code4 az vcm vddr vss replica_unit
xu2 plate vcm vcm out out vbn vbp vhp vhn code0 code1 code2 code3 code4 az vcm vddr vss replica_unit

* step: plate from vrefl to t1
xsa plate stepb vrefl vss sg13_lv_nmos w=0.3u l=0.13u $ tens of kOhm on, against 1 pF and a 4 us reset
xsb plate stepo t1 vss sg13_lv_nmos w=0.3u l=0.13u

* ramp reset
xsr out torefl vrefl vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, so the charge it leaves on CR is 0.1% of the ramp; its source sits 0.45 V above its off gate
xsc out tovcm vcm vss sg13_lv_nmos w=0.3u l=0.13u

.ends replica
