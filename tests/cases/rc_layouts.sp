* rc low-pass written in the wrdata layouts that the reader must refuse
v1 in 0 dc 0 ac 1 sin(0 1 1k)
r1 in out 1k
c1 out 0 1u

.control
set numdgt=10
ac dec 2 10 1k
set wr_singlescale
wrdata rc_ac_no_names.txt v(in) v(out)
set wr_vecnames
let magnitude = mag(v(out))
wrdata rc_ac_real_vector.txt v(in) magnitude
unset wr_singlescale
wrdata rc_ac_repeated_scale.txt v(in) v(out)
tran 0.1m 1m
wrdata rc_tran_repeated_scale.txt v(in) v(out)
.endc
.end
