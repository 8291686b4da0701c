* Capacitor array: C1 and C2 of eight 0.625 pF units each, CR of one, and dummies
* Units are 20.41 um squares of cap_cmim (1.5 fF/um2), bottom plates on vss.
.subckt cap_array c1 c2 cr vss

* C1, 5 pF
xa0 c1 vss cap_cmim w=20.41u l=20.41u
xa1 c1 vss cap_cmim w=20.41u l=20.41u
xa2 c1 vss cap_cmim w=20.41u l=20.41u
xa3 c1 vss cap_cmim w=20.41u l=20.41u
xa4 c1 vss cap_cmim w=20.41u l=20.41u
xa5 c1 vss cap_cmim w=20.41u l=20.41u
xa6 c1 vss cap_cmim w=20.41u l=20.41u
xa7 c1 vss cap_cmim w=20.41u l=20.41u

* C2, 5 pF
xb0 c2 vss cap_cmim w=20.41u l=20.41u
xb1 c2 vss cap_cmim w=20.41u l=20.41u
xb2 c2 vss cap_cmim w=20.41u l=20.41u
xb3 c2 vss cap_cmim w=20.41u l=20.41u
xb4 c2 vss cap_cmim w=20.41u l=20.41u
xb5 c2 vss cap_cmim w=20.41u l=20.41u
xb6 c2 vss cap_cmim w=20.41u l=20.41u
xb7 c2 vss cap_cmim w=20.41u l=20.41u

* CR, C/8 for the replica ramp
xr0 cr vss cap_cmim w=20.41u l=20.41u

* dummy ring, both plates on vss
xd0 vss vss cap_cmim w=20.41u l=20.41u
xd1 vss vss cap_cmim w=20.41u l=20.41u
xd2 vss vss cap_cmim w=20.41u l=20.41u
xd3 vss vss cap_cmim w=20.41u l=20.41u
xd4 vss vss cap_cmim w=20.41u l=20.41u
xd5 vss vss cap_cmim w=20.41u l=20.41u
xd6 vss vss cap_cmim w=20.41u l=20.41u
xd7 vss vss cap_cmim w=20.41u l=20.41u

* estimated wiring
xw1 c1 vss cparasitic c=10f
xw2 c2 vss cparasitic c=10f
xw3 cr vss cparasitic c=5f
.ends cap_array
