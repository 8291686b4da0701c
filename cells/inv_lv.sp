* Entry inverter for the digital inputs of the analog blocks
.subckt inv_lv a y vdd vss
* minimum length has the lowest off current of the lv devices (halo)
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends inv_lv
