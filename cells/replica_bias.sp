* Folding line of the replica, apart from the filter's
* The replica's power switch kicks the gates on its folding line. On the filter's vbp, with
* about 20 pF of folding sources, the kick was still 3 mV off when auto-zero ended, and the
* search came out one to two codes away from the one the replica alone finds. This line
* carries only the replica's two units and settles within a few microseconds.
.subckt replica_bias vbn vbpr vdd vss
xca ca vbn vss vss sg13_lv_nmos w=45.6u l=10u ng=152 $ stack of three, 68 nA, the copy that feeds vbp
xcb cb vbn ca vss sg13_lv_nmos w=45.6u l=10u ng=152
xcc vbpr vbn cb vss sg13_lv_nmos w=45.6u l=10u ng=152
xdp vbpr vbpr vdd vdd sg13_lv_pmos w=1.2u l=40u ng=4 $ the vbp diode again, so the folds run at the filter's current
.ends replica_bias
