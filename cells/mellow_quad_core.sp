* mellow-quad analog core
.subckt mellow_quad_core vin vout vcm vrefl vrefh ibias code0 code1 code2 code3 code4
+ preset az rst step strobe cal_pwr cmp vdd vss

* bias
xbias ibias vcm vbn vbnb vbp vfp vfn preset vdd vss bias

* filter: VDBA1 compares the input with the output, VDBA2 closes the loop on itself
xv1 vin vout z1 w1 vbn vbnb vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd vss vdba1
xv2 w1 vout z2 vout vbn vbnb vbp vfp vfn code0 code1 code2 code3 code4 preset vcm vdd vss vdba2
xl1 z1 c1 vss lead_res
xl2 z2 c2 vss lead_res
xcap c1 c2 cr vss cap_array

* calibration
xrb vbn vbpr code0 code1 code2 code3 code4 vdd vss replica_bias
xlad vrefl vrefh t1 th cal_pwr vdd vss cal_ladder
* The replica's pseudo-resistors are held off after auto-zero (PMOS halves at vdd, NMOS halves at
* vss): one gate's reference is the ramping output, and a half on a fixed line would turn on as the
* ramp rises past it. Leakage holds the gates for the few hundred microseconds of a calibration.
xrep t1 cr vbn vbpr vdd vss code0 code1 code2 code3 code4 az rst step cal_pwr vcm vrefl vdd vss replica
xcmp cr th strobe az cal_pwr cmp vdd vss strongarm
.ends mellow_quad_core
