* VDBA 1: one transconductor unit and buffer 1
.subckt vdba1 p n z w vbn vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss
* p is the filter input, AC coupled to vcm; n is the filter output
xu1 p n vcm n z vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg
xb z w vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss buf_qfg_x1
.ends vdba1
