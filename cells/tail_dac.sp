* Tail current DAC: 0.6 of nominal plus five binary segments of 0.8/31
* Segment devices sit under the fixed gate line vb, so a code change only switches
* drains and never moves a bias line. as=ad=0 lets the kit model compute junctions.
.subckt tail_dac vb code0 code1 code2 code3 code4 tail vdd vss fixed=47 scale=1

* code entry and drive
xe0 code0 cb0 vdd vss inv_lv
xe1 code1 cb1 vdd vss inv_lv
xe2 code2 cb2 vdd vss inv_lv
xe3 code3 cb3 vdd vss inv_lv
xe4 code4 cb4 vdd vss inv_lv
xd0 cb0 on0 vdd vss inv_lv
xd1 cb1 on1 vdd vss inv_lv
xd2 cb2 on2 vdd vss inv_lv
xd3 cb3 on3 vdd vss inv_lv
xd4 cb4 on4 vdd vss inv_lv

* Every segment is a stack of three 10 um devices made of 0.3 um fingers, the same
* finger as the bias diodes, because this device's threshold moves with finger width.
* One LSB is two fingers: 18 um2, and 0.45% per tail at mid code (1 sigma), at
* 38 nA/sq, well above the density where the device still conducts at Vgs = 0.
* fixed is in fingers: 47 (23.5 LSB) in the filter, 46 in the replica.

* fixed segment
xfa fa vb vss vss sg13_lv_nmos w={fixed*0.3e-6*scale} l=10u ng={fixed*scale}
xfb fb vb fa vss sg13_lv_nmos w={fixed*0.3e-6*scale} l=10u ng={fixed*scale}
xfc tail vb fb vss sg13_lv_nmos w={fixed*0.3e-6*scale} l=10u ng={fixed*scale}

* 1 LSB
x0a a0 vb vss vss sg13_lv_nmos w={0.6e-6*scale} l=10u ng={2*scale}
x0b b0 vb a0 vss sg13_lv_nmos w={0.6e-6*scale} l=10u ng={2*scale}
x0c s0 vb b0 vss sg13_lv_nmos w={0.6e-6*scale} l=10u ng={2*scale}

* 2 LSB
x1a a1 vb vss vss sg13_lv_nmos w={1.2e-6*scale} l=10u ng={4*scale}
x1b b1 vb a1 vss sg13_lv_nmos w={1.2e-6*scale} l=10u ng={4*scale}
x1c s1 vb b1 vss sg13_lv_nmos w={1.2e-6*scale} l=10u ng={4*scale}

* 4 LSB
x2a a2 vb vss vss sg13_lv_nmos w={2.4e-6*scale} l=10u ng={8*scale}
x2b b2 vb a2 vss sg13_lv_nmos w={2.4e-6*scale} l=10u ng={8*scale}
x2c s2 vb b2 vss sg13_lv_nmos w={2.4e-6*scale} l=10u ng={8*scale}

* 8 LSB
x3a a3 vb vss vss sg13_lv_nmos w={4.8e-6*scale} l=10u ng={16*scale}
x3b b3 vb a3 vss sg13_lv_nmos w={4.8e-6*scale} l=10u ng={16*scale}
x3c s3 vb b3 vss sg13_lv_nmos w={4.8e-6*scale} l=10u ng={16*scale}

* 16 LSB
x4a a4 vb vss vss sg13_lv_nmos w={9.6e-6*scale} l=10u ng={32*scale}
x4b b4 vb a4 vss sg13_lv_nmos w={9.6e-6*scale} l=10u ng={32*scale}
x4c s4 vb b4 vss sg13_lv_nmos w={9.6e-6*scale} l=10u ng={32*scale}

* drain switches: minimum length has the lowest off current (halo)
xs0 tail on0 s0 vss sg13_lv_nmos w=0.3u l=0.13u
xs1 tail on1 s1 vss sg13_lv_nmos w=0.3u l=0.13u
xs2 tail on2 s2 vss sg13_lv_nmos w=0.3u l=0.13u
xs3 tail on3 s3 vss sg13_lv_nmos w=0.3u l=0.13u
xs4 tail on4 s4 vss sg13_lv_nmos w=0.3u l=0.13u
.ends tail_dac
