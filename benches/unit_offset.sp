* ota_qfg systematic output current at mid code, gates preset to vcm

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
xca ca vbn vss vss sg13_lv_nmos w=11.4u l=10u ng=38
xcb cb vbn ca vss sg13_lv_nmos w=11.4u l=10u ng=38
xcc vbp vbn cb vss sg13_lv_nmos w=11.4u l=10u ng=38
xdp vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=40u

* Preset holds the gates for the whole run, so the hold lines only need a level.
vhp vhp 0 0.6
vhn vhn 0 0.6

* inputs, references and output at vcm, preset held, code 16
vcm vcm 0 0.6
vout out 0 0.6
vpreset preset 0 {vdd}
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 {vdd}
xdut vcm vcm vcm vcm out vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg

.control
set num_threads=1
op
* current that the unit sources into the held output, nA
let iout_na = i(vout)*1e9
print iout_na v(vbn) v(vbp)
.endc
.end
