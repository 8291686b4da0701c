* Buffer gain Vw/Vz at 1 kHz, both drawn buffers with the loads they drive in the filter

* bias lines built as in the bias block, from 100 nA
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 100n
xda ra vbn vss vss sg13_lv_nmos w=79.2u l=10u ng=264
xdb rb vbn ra vss sg13_lv_nmos w=79.2u l=10u ng=264
xdc ibias vbn rb vss sg13_lv_nmos w=79.2u l=10u ng=264
xfa vdd ibias fa vss sg13_lv_nmos w=0.15u l=10u
xfb fa ibias fb vss sg13_lv_nmos w=0.15u l=10u
xfc fb ibias vbn vss sg13_lv_nmos w=0.15u l=10u
xs vbn vbn vss vss sg13_lv_nmos w=4.5u l=10u ng=15
xfollow ibias vbn cap_cmim w=81.6u l=81.6u
xca ca vbn vss vss sg13_lv_nmos w=11.4u l=10u ng=38
xcb cb vbn ca vss sg13_lv_nmos w=11.4u l=10u ng=38
xcc vbp vbn cb vss sg13_lv_nmos w=11.4u l=10u ng=38
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=40u
xcp vbnb vbp vdd vdd sg13_lv_pmos w=0.3u l=40u
xba ba vbnb vss vss sg13_lv_nmos w=2.7u l=10u ng=9
xbb bb vbnb ba vss sg13_lv_nmos w=2.7u l=10u ng=9
xbc vbnb vbnb bb vss sg13_lv_nmos w=2.7u l=10u ng=9
xkp vbp vss cap_cmim w=25.8u l=25.8u
xkb vbnb vss cap_cmim w=25.8u l=25.8u

vcm vcm 0 0.6

* Hold lines at vcm. Both the coupling capacitor and the pseudo-resistor of each buffer gate
* end on the same signal node, so the line's level does not enter the gain.
vhp vhp 0 0.6
vhn vhn 0 0.6

* code 16
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}

* Preset starts held and is let go through an RC of 300 us, after the buffer tail line has
* settled (about 300 us from zero, because 17 nA charges both tail DACs' gates). The operating
* point is the end of a 1.5 ms transient in fixed steps of 5 us.
vpreset presets 0 0
rpreset presets preset 15meg
cpreset preset 0 20p
.ic v(preset)={vdd}

* each input at vcm through 10 kOhm
vsrc1 src1 0 dc 0.6 ac 1
rsrc1 src1 z1 10k
vsrc2 src2 0 dc 0.6 ac 1
rsrc2 src2 z2 10k

* Each gate input that a buffer drives is taken as its full Cs of 0.5 pF, more than the
* Cs(1 - a) of about 0.28 pF that it presents.
xbuf1 z1 w1 vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss buf_qfg_x1
cgates1 w1 0 1p $ the two P gates of VDBA2
xbuf2 z2 w2 vbnb vbp vhp vhn code0 code1 code2 code3 code4 preset vdd vss buf_qfg_x3
cgates2 w2 0 1.5p $ N1 and the N gates of both VDBA2 units
cadc w2 0 2p

.control
set num_threads=1
optran 0 0 0 5u 1.5m 0
op
if v(preset) > 0.05
  echo "ERROR: preset is still at $&v(preset) V when the operating point is taken"
  quit 1
end
let offset1_mv = 1e3*(v(w1) - v(z1))
let offset2_mv = 1e3*(v(w2) - v(z2))
print offset1_mv offset2_mv v(vbnb) v(vbp)

ac lin 1 1k 1k
let gain_x1 = mag(v(w1)/v(z1))
let gain_x3 = mag(v(w2)/v(z2))
print gain_x1 gain_x3
.endc
.end
