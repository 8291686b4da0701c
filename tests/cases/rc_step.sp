* rc low-pass step, written as binary and ASCII raw files for the raw reader
v1 in 0 pwl(0 0 1m 0 1.001m 1)
r1 in out 1k
c1 out 0 1u

.control
set filetype=binary
tran 20u 5m 0 20u
write rc_step.raw v(in) v(out)
ac dec 2 10 1k
write rc_ac.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc
.end
