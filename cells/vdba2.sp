* VDBA 2: two transconductor units in parallel and buffer 2
.subckt vdba2 p n z w vbn vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss
* both gates reference their own signal node, which keeps the loop DC coupled
xu1 p n p n z vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg
xu2 p n p n z vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg
* buffer 2 drives 2 pF, four gates and its own feedback gate
xb z w vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss buf_qfg_x3
.ends vdba2
