* fingers, written by hand in the form of Magic's netlist of a drawn cell
.subckt fingers a b g vss
X0 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=10u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=57f pd=0.68u as=0 ps=0 w=0.3u l=10u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=4u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=10u pre_layout=0
X4 a g b vss sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=10u pre_layout=0
X5 a g vss cap_cmim l=10u w=10u
Cw0 a vss 1.5e-16
.ends fingers
