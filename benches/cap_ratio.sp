* cap_array ratio bench, each port's capacitance from its AC current

* One copy per driven port, with the other ports at 0 V, so each reading also holds the
* coupling to the other ports.
vvss vss 0 0
vc1 p1 0 dc 0 ac 1
xc1 p1 0 0 vss cap_array
vc2 p2 0 dc 0 ac 1
xc2 0 p2 0 vss cap_array
vcr p3 0 dc 0 ac 1
xcr 0 0 p3 vss cap_array

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100k
let c1_pf = -imag(i(vc1))/omega*1e12
let c2_pf = -imag(i(vc2))/omega*1e12
let cr_pf = -imag(i(vcr))/omega*1e12
if (c1_pf < 0.1) or (c2_pf < 0.1) or (cr_pf < 0.01)
  echo "ERROR: a port of the array reads no capacitance"
  quit 1
end

* ratio errors, percent
let c1_c2 = c1_pf/c2_pf
let c1_cr = c1_pf/cr_pf
let error_c2 = 100*abs(c1_c2 - 1)
let error_cr = 100*abs(c1_cr/8 - 1)
let ratio_error_pct = max(error_c2, error_cr)
print c1_pf c2_pf cr_pf c1_c2 c1_cr ratio_error_pct
quit 0
.endc
.end
