* Buffer of VDBA1 as drawn: the follower at scale 1
.subckt buf_qfg_x1 in out vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss
xb in out vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss buf_qfg scale=1
.ends buf_qfg_x1
