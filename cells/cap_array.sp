* Capacitor array: C1 and C2 of eight 0.625 pF units each, CR of one, and dummies
* Units are 20.41 um squares of cap_cmim (1.5 fF/um2), bottom plates on vss.
* No estimated wiring here, because the drawn array is simulated from its extracted netlist.
.subckt cap_array c1 c2 cr vss

* C1, 5 pF, for f0 = 10 kHz with a 229 nS unit
xa0 c1 vss cap_cmim w=20.41u l=20.41u
xa1 c1 vss cap_cmim w=20.41u l=20.41u
xa2 c1 vss cap_cmim w=20.41u l=20.41u
xa3 c1 vss cap_cmim w=20.41u l=20.41u
xa4 c1 vss cap_cmim w=20.41u l=20.41u
xa5 c1 vss cap_cmim w=20.41u l=20.41u
xa6 c1 vss cap_cmim w=20.41u l=20.41u
xa7 c1 vss cap_cmim w=20.41u l=20.41u

* C2, 5 pF, equal to C1, so Q = 0.707 takes gm2 = 2 gm1
xb0 c2 vss cap_cmim w=20.41u l=20.41u
xb1 c2 vss cap_cmim w=20.41u l=20.41u
xb2 c2 vss cap_cmim w=20.41u l=20.41u
xb3 c2 vss cap_cmim w=20.41u l=20.41u
xb4 c2 vss cap_cmim w=20.41u l=20.41u
xb5 c2 vss cap_cmim w=20.41u l=20.41u
xb6 c2 vss cap_cmim w=20.41u l=20.41u
xb7 c2 vss cap_cmim w=20.41u l=20.41u

* CR, C/8, so the replica ramps about 400 mV in 32 clock periods
xr0 cr vss cap_cmim w=20.41u l=20.41u

* dummies with both plates on vss, 24 in the ring and 4 at the corners of the inner 3 x 7
xd0 vss vss cap_cmim w=20.41u l=20.41u
xd1 vss vss cap_cmim w=20.41u l=20.41u
xd2 vss vss cap_cmim w=20.41u l=20.41u
xd3 vss vss cap_cmim w=20.41u l=20.41u
xd4 vss vss cap_cmim w=20.41u l=20.41u
xd5 vss vss cap_cmim w=20.41u l=20.41u
xd6 vss vss cap_cmim w=20.41u l=20.41u
xd7 vss vss cap_cmim w=20.41u l=20.41u
xd8 vss vss cap_cmim w=20.41u l=20.41u
xd9 vss vss cap_cmim w=20.41u l=20.41u
xd10 vss vss cap_cmim w=20.41u l=20.41u
xd11 vss vss cap_cmim w=20.41u l=20.41u
xd12 vss vss cap_cmim w=20.41u l=20.41u
xd13 vss vss cap_cmim w=20.41u l=20.41u
xd14 vss vss cap_cmim w=20.41u l=20.41u
xd15 vss vss cap_cmim w=20.41u l=20.41u
xd16 vss vss cap_cmim w=20.41u l=20.41u
xd17 vss vss cap_cmim w=20.41u l=20.41u
xd18 vss vss cap_cmim w=20.41u l=20.41u
xd19 vss vss cap_cmim w=20.41u l=20.41u
xd20 vss vss cap_cmim w=20.41u l=20.41u
xd21 vss vss cap_cmim w=20.41u l=20.41u
xd22 vss vss cap_cmim w=20.41u l=20.41u
xd23 vss vss cap_cmim w=20.41u l=20.41u
xd24 vss vss cap_cmim w=20.41u l=20.41u
xd25 vss vss cap_cmim w=20.41u l=20.41u
xd26 vss vss cap_cmim w=20.41u l=20.41u
xd27 vss vss cap_cmim w=20.41u l=20.41u
.ends cap_array
