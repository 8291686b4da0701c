* Calibration ladder: step and comparator threshold from one rppd string
* The ramp runs from vrefl to th, near five eighths of the way up the string, and the
* step t1 - vrefl is 1/N of that, so only resistor ratios reach the trim.
.subckt cal_ladder vrefl vrefh t1 th en vdd vss

* enable entry
xen en enb vdd vss inv_lv

* string, 1 uA while enabled
xr1 t1 vrefl vss rppd w=0.5u l=21.60u $ step, 11.24 kOhm
xr2 th t1 vss rppd w=0.5u l=470.88u $ 245.0 kOhm: (r1 + r2)/r1 = N = 22.8 for the replica's two units, set from the calibrated f0 at tt and ff_hot and the ten seeds with VDBA1, VDBA2, the replica and the array extracted (9577 and 9705 Hz at N = 21.72, the seeds about 1% lower)
xr3 top th vss rppd w=0.5u l=247.00u $ 128.5 kOhm keeps the string at 384.8 kOhm, so the step is the same 11.7 mV and th sits at 0.666 of the string, 0.716 V

* enable switch above both taps, so its resistance never reaches the ratio
xsw top enb vrefh vdd sg13_lv_pmos w=2u l=0.13u
.ends cal_ladder
