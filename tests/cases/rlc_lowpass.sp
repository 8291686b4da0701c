* rlc low-pass, f0 10 kHz, Q 0.707, for the measurement tests
* The buffers are ideal on purpose, because this deck is a known answer and not a block.

* tone of 75 mV at 2 kHz with a -50 dBc 2nd and a -45 dBc 3rd, 1 V for .ac
vfund n1 0 dc 0.6 ac 1 sin(0.6 75m 2k)
vsecond n2 n1 dc 0 sin(0 0.23717m 4k 0 0 40)
vthird src n2 dc 0 sin(0 0.42175m 6k 0 0 -30)

* direct path for the tone
e1 a 0 src 0 0.8 $ gain below 1 so a swapped source and output show
r1 a b 2.25k
l1 b lp 25.33m
c1 lp 0 10n

* the same filter after a 10 Hz coupling high-pass, for .ac
cc src d 1u
rb d 0 15.9k
e2 e 0 d 0 0.8
r2 e f 2.25k
l2 f coupled 25.33m
c2 coupled 0 10n

.control
set numdgt=10
set wr_singlescale
set wr_vecnames
ac dec 50 1.3 1.3meg
wrdata rlc_lowpass_ac.txt v(src) v(coupled)
tran 1u 1.6m 0 2u
wrdata rlc_lowpass_tone.txt v(src) v(lp)
.endc
.end
