* Phase-lead resistor in series with an integrating capacitor
* The units and buffers together lag about 4 degrees per integrator at 10 kHz, which
* lifts Q to 0.78. R in series with C gives a zero at 1/(2 pi R C) that leads by
* 2 pi f R C, 2.9 degrees for 160 kOhm and 5 pF, and brings Q back to 0.707 (ac bench at tt).
.subckt lead_res z c vss
xr z c vss rppd w=0.5u l=309u $ 160 kOhm at 259 Ohm/sq, rppd for its small temperature coefficient
.ends lead_res
