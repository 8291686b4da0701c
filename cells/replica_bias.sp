* Folding line of the replica, apart from the filter's, with a current that follows the code
* The replica's power switch kicks the gates on its folding line. On the filter's vbp, with
* about 20 pF of folding sources, the kick was still 3 mV off when auto-zero ended, and the
* search came out one to two codes away from the one the replica alone finds. This line
* carries only the replica's two units and settles within a few microseconds.
*
* Auto-zero stores each unit's offset at code 16 only. The folding sources' and the mirror's
* current mismatch is an output current; referred to the input through gm(code) it is an
* offset that changes with the code, and a fixed folding current left a trial at code 24
* 4% (1 sigma) off its ramp over 30 seeds. With the folding current a fixed multiple of the
* tail, every mismatch current scales with gm, so the offset stored at code 16 holds at
* every code.
.subckt replica_bias vbn vbpr code0 code1 code2 code3 code4 vdd vss
xdac vbn code0 code1 code2 code3 code4 vbpr vdd vss tail_dac fixed=46 scale=2 $ twice the replica unit's own tail (fixed=46): each folding source carries one tail, 35 nA at mid code, so each mirror branch carries half a tail at every code
xdp vbpr vbpr vdd vdd sg13_lv_pmos w=1.2u l=40u ng=4 $ the vbp diode again: four fingers, so each two-finger folding source runs at half its current
.ends replica_bias
