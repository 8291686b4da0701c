* Transconductor unit of the replica: ota_qfg with one finger less in the fixed tail segment and
* 1 um pseudo-resistor halves
.subckt replica_unit inp inn refp refn out vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss
xu inp inn refp refn out vbn vbp vhp vhn code0 code1 code2 code3 code4 preset vcm vdd vss ota_qfg fixed=46 halves=1u
.ends replica_unit
