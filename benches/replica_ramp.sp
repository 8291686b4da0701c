* replica ramp on CR after auto-zero, first trial at code 16

* The step is the ladder's t1 tap: 0.266 V from vrefl to th over N = 22.8, so 11.7 mV.
* Edges follow the FSM at 1 MHz: power-up 8 us, auto-zero to 32 us, reset of CR to 36 us,
* then the step, and the strobe 32 us after it.
.param vrefl=0.45 vth=0.7164 nladder=22.8 cramp=0.625p
.param taz=32u tstep=36u tstrobe=68u
.csparam tmeasure={tstrobe}

* The replica alone: its bias lines are this bench's own, from kit devices sized as in the
* bias block and the replica's folding line, which are not drawn. vbn comes from 100 nA as in
* the bias block. vbpr is the folding line at code 16: the replica's tail DAC copy (fixed 46
* and the 16 segment, both at scale 2, so 156 fingers under vbn, about 70 nA) into its PMOS
* diode. The DAC's drain switch, 0.13 um long, is left out.
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 100n
xda ra vbn vss vss sg13_lv_nmos w=79.2u l=10u ng=264 $ reference stack, as the bias block
xdb rb vbn ra vss sg13_lv_nmos w=79.2u l=10u ng=264 $ as xda
xdc ibias vbn rb vss sg13_lv_nmos w=79.2u l=10u ng=264 $ as xda
xfa vdd ibias fa vss sg13_lv_nmos w=0.15u l=10u $ follower stack, as the bias block
xfb fa ibias fb vss sg13_lv_nmos w=0.15u l=10u $ as xfa
xfc fb ibias vbn vss sg13_lv_nmos w=0.15u l=10u $ as xfa
xs vbn vbn vss vss sg13_lv_nmos w=4.5u l=10u ng=15 $ follower load, as the bias block
xcomp ibias vbn cap_cmim w=81.6u l=81.6u $ follower loop compensation, as the bias block
xra qa vbn vss vss sg13_lv_nmos w=46.8u l=10u ng=156 $ tail DAC copy at code 16, 92 + 64 fingers
xrb qb vbn qa vss sg13_lv_nmos w=46.8u l=10u ng=156 $ as xra
xrc vbpr vbn qb vss sg13_lv_nmos w=46.8u l=10u ng=156 $ as xra
xdp vbpr vbpr vdd vdd sg13_lv_pmos w=1.2u l=40u ng=4 $ folding line diode, as the replica's

* references through their source impedance; t1 sees the ladder's 11.3 kOhm
vcmsrc vcms 0 0.6
rvcm vcms vcm 1k
cvcm vcm 0 10p
vrlsrc vrls 0 {vrefl}
rvrl vrls vrefl 1k
cvrl vrefl 0 10p
vt1src t1s 0 {vrefl + (vth - vrefl)/nladder}
rt1 t1s t1 11.3k


* code 16 and calibration controls through 1 kOhm with 20 ns edges
vc0 cs0 0 0
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
vc4 cs4 0 {vdd}
rc0 cs0 code0 1k
rc1 cs1 code1 1k
rc2 cs2 code2 1k
rc3 cs3 code3 1k
rc4 cs4 code4 1k
ven ens 0 {vdd}
ren ens en 1k
vaz azs 0 pwl(0 {vdd} {taz} {vdd} {taz+20n} 0)
raz azs az 1k
vrst rsts 0 pwl(0 {vdd} 8u {vdd} {8u+20n} 0 {taz} 0 {taz+20n} {vdd} {tstep} {vdd} {tstep+20n} 0)
rrst rsts rst 1k
vstep steps 0 pwl(0 0 {tstep} 0 {tstep+20n} {vdd})
rstep steps step 1k

xdut t1 out vbn vbpr vdd vss code0 code1 code2 code3 code4 az rst step en vcm vrefl vdd vss replica
cr out 0 {cramp}

.control
set num_threads=1
save v(out) v(vrefl)
tran 20n 70u 0 50n
let tend = time[length(time)-1]
if tend < 70u - 1n
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

* ramp above vrefl at the strobe, mV
let vout = -1
let vref = -1
meas tran vout find v(out) at=$&tmeasure
meas tran vref find v(vrefl) at=$&tmeasure
if (vout < 0) or (vref < 0)
  echo "ERROR: ramp not measured at the strobe"
  quit 1
end
let ramp_mv = 1e3*(vout - vref)
echo "ramp_mv = $&ramp_mv"
.endc
.end
