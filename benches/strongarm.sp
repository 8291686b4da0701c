* strongarm comparator bench: auto-zero, then ramp trials as in calibration

* kit corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2

.include ../cells/inv_lv.sp
.include ../cells/strongarm.sp

* vrefh is the threshold tap th of the calibration ladder: 0.704 V from 94 kOhm
.param vrefl=0.45 vrefh=0.704 vhold=0.6 cramp=0.625p tint=32u
.param tper=38u taz0=1u taz1=33u tfirst=33u
.csparam vsupply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* threshold tap
vref refsrc 0 {vrefh}
rref refsrc inn 94k
cref inn 0 1p

* ramp node, replica stand-in
cr inp 0 {cramp}
vhsrc hsrc 0 {vhold}
shold inp hsrc azctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=4.3Meg roff=1e15
vazctl azctl 0 pwl(0 1 {taz1} 1 {taz1+20n} 0)
vrl rlsrc 0 {vrefl}
srst inp rlsrc rstctl 0 swrst
.model swrst sw vt=0.5 vh=0.1 ron=1k roff=1e15
vrstctl rstctl 0 pulse(0 1 {tfirst+2u} 20n 20n {2u-20n} {tper})
vwin win 0 pulse(0 1 {tfirst+4u} 20n 20n {33u-20n} {tper})
bramp 0 inp i={cramp*(vrefh+v(level)-vrefl)/tint*v(win)}

* strobe level per trial, relative to vrefh
* Trials 0 and 1 sit far off, trials 2 to 9 search for the threshold by halving steps,
* trials 10 and 11 sit 0.65 mV either side of vrefh.
vfixed fixed 0 pwl(0 0.040
+ {tfirst+1*tper} 0.040 {tfirst+1*tper+1n} -0.025
+ {tfirst+2*tper} -0.025 {tfirst+2*tper+1n} 0
+ {tfirst+10*tper} 0 {tfirst+10*tper+1n} 0.00065
+ {tfirst+11*tper} 0.00065 {tfirst+11*tper+1n} -0.00065)
vuse search 0 pwl(0 0 {tfirst+2*tper} 0 {tfirst+2*tper+1n} 1 {tfirst+10*tper} 1 {tfirst+10*tper+1n} 0)
blevel level 0 v=v(fixed)+v(adapt)*v(search)

* search state: the level steps down after q=1 and up after q=0
cad adapt 0 1p
rad adapt 0 1e15
vstep stepv 0 pwl(0 4m
+ {tfirst+3*tper} 4m {tfirst+3*tper+1n} 2m
+ {tfirst+4*tper} 2m {tfirst+4*tper+1n} 1m
+ {tfirst+5*tper} 1m {tfirst+5*tper+1n} 0.5m
+ {tfirst+6*tper} 0.5m {tfirst+6*tper+1n} 0.25m
+ {tfirst+7*tper} 0.25m {tfirst+7*tper+1n} 0.125m
+ {tfirst+8*tper} 0.125m {tfirst+8*tper+1n} 0.0625m
+ {tfirst+9*tper} 0.0625m {tfirst+9*tper+1n} 0)
vupd upd 0 pulse(0 1 {tfirst+37.2u} 20n 20n {0.5u-20n} {tper})
bupd 0 adapt i={-1p*v(stepv)/0.5u*v(upd)*v(search)*(v(q) > 0.5*vdd ? 1 : -1)}

* controls through 1 kOhm with 20 ns edges
ven ensrc 0 pwl(0 0 0.5u 0 {0.5u+20n} {vdd})
ren ensrc en 1k
vaz azsrc 0 pwl(0 0 {taz0} 0 {taz0+20n} {vdd} {taz1} {vdd} {taz1+20n} 0)
raz azsrc az 1k
vclk clksrc 0 pulse(0 {vdd} {tfirst+36u} 20n 20n {1u-20n} {tper})
rclk clksrc clk 1k

xdut inp inn clk az en q vdd vss strongarm

* FSM input as load, on its own supply
vddl vddl 0 {vdd}
xload q qload vddl vss inv_lv
xcpq q vss cparasitic c=5f

* second copy held off from the start for the off current
* The switched supply of a copy that has just been disabled takes milliseconds to discharge,
* so the off current is taken from a copy that starts in its off state.
vddoff vddoff 0 {vdd}
vrefo refsrco 0 {vrefh}
rrefo refsrco inno 94k
crefo inno 0 1p
vinpo inpo 0 {vhold}
rlo0 zo0 0 1k
rlo1 zo1 0 1k
rlo2 zo2 0 1k
xoff inpo inno zo0 zo1 zo2 qo vddoff vss strongarm
xloado qo qloado vddl vss inv_lv

* defined start
* The coupling capacitors' back plates float until the first auto-zero and the SR latch is
* bistable, so both are given a start state and no operating point has to guess them.
.ic v(xdut.backs)=0.3 v(xdut.backd)=0.3 v(xdut.qi)=0 v(xdut.qbi)={vdd}
.ic v(xoff.backs)=0 v(xoff.backd)=0 v(xoff.qi)=0 v(xoff.qbi)=0

.option method=gear reltol=1e-4 chgtol=1e-18 abstol=1e-14

.control
save v(inp) v(inn) v(clk) v(q) i(vdd) i(vddoff)
let tstop = 490u
tran 10n 490u 0 50n
let tend = time[length(time)-1]
if tend < tstop - 1n
  echo "ERROR: transient stopped at $&tend s"
  quit 1
end

let vhalf = vsupply/2
let ntrial = 12
let dmv = 0*vector(ntrial)
let qv = 0*vector(ntrial)
let wrong = 0
let holderr = 0
let delaymax = 0

let k = 0
while k < ntrial
  let t0 = 33u + k*38u
  let tfrom = t0 + 35.5u
  let tclk = -1
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom
  if tclk < 0
    echo "ERROR: no strobe found in trial $&k"
    quit 1
  end

  * ramp level at the strobe, extrapolated from before the front plate moves
  let ta = tclk - 220n
  let tb = tclk - 20n
  let va = -1
  let vb = -1
  let ra = -1
  meas tran va find v(inp) at=$&ta
  meas tran vb find v(inp) at=$&tb
  meas tran ra find v(inn) at=$&tb
  if (va < 0) or (vb < 0) or (ra < 0)
    echo "ERROR: ramp level not measured in trial $&k"
    quit 1
  end
  let dmv[k] = 1e3*(vb + (vb - va)*(20n/200n) - ra)

  * decision one cycle after the strobe
  let ts = t0 + 37u
  let qs = -1
  meas tran qs find v(q) at=$&ts
  if qs < 0
    echo "ERROR: q not sampled in trial $&k"
    quit 1
  end
  if qs > vhalf
    let qv[k] = 1
  end

  * last q edge after the strobe
  let twin = tclk + 1u
  let tq = -1
  meas tran tq when v(q)=$&vhalf cross=LAST from=$&tclk to=$&twin
  if tq > 0
    let dly = tq - tclk
    if dly > delaymax
      let delaymax = dly
    end
  end

  * q held to the next strobe
  if k < ntrial - 1
    let tn = t0 + 38u + 35.9u
    let qn = -1
    meas tran qn find v(q) at=$&tn
    if qn < 0
      echo "ERROR: q not sampled before the strobe after trial $&k"
      quit 1
    end
    if (qn > vhalf) ne (qv[k] > 0.5)
      let holderr = holderr + 1
    end
  end

  if abs(dmv[k]) >= 0.5
    if (dmv[k] > 0) ne (qv[k] > 0.5)
      let wrong = wrong + 1
    end
  end
  let dk = dmv[k]
  let qk = qv[k]
  echo "trial $&k  level_mv $&dk  q $&qk"
  let k = k + 1
end

* threshold from the search trials
let lo = -1e3
let hi = 1e3
let k = 2
while k < 10
  if qv[k] > 0.5
    if dmv[k] < hi
      let hi = dmv[k]
    end
  else
    if dmv[k] > lo
      let lo = dmv[k]
    end
  end
  let k = k + 1
end
if (lo < -999) or (hi > 999)
  echo "ERROR: threshold outside the search range"
  quit 1
end
if lo >= hi
  echo "ERROR: search not monotonic, $&hi mV decided high but $&lo mV low"
  quit 1
end
let offset_mv = (lo + hi)/2
let resolution_mv = hi - lo

* supply current
let ion = 1
let ioff = 1
meas tran ion avg i(vdd) from=71u to=451u
meas tran ioff avg i(vddoff) from=300u to=480u
if (ion > 0) or (ioff > 0)
  echo "ERROR: supply current not measured"
  quit 1
end
let ion_ua = -1e6*ion
let ioff_pa = -1e12*ioff
let delay_ns = 1e9*delaymax

echo "offset_mv = $&offset_mv"
echo "resolution_mv = $&resolution_mv"
echo "wrong_decisions = $&wrong"
echo "delay_ns = $&delay_ns"
echo "hold_errors = $&holderr"
echo "ion_ua = $&ion_ua"
echo "ioff_pa = $&ioff_pa"
.endc
.end
