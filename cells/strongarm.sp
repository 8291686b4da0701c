* Calibration comparator: auto-zeroed preamplifier, StrongARM latch, SR latch
* The IHP MOS models compute junction areas and perimeters here, since as=ad=0 on every device.

.subckt strongarm inp inn clk az en q vdd vss

* input inverters
xien en enb vdd vss inv_lv
xiclk clk clkb vdd vss inv_lv
xiaz az azb vddc vss inv_lv

* switched supply for the clocked part
* Everything on vddc sits near 0 V while en is low, so its thin-oxide gates stop tunnelling.
xmhdr vddc enb vdd vdd sg13_lv_pmos w=2u l=0.3u $ l above minimum for off current, w keeps the droop in a decision under 100 mV
xcdec vddc vss cap_cmim w=18.3u l=18.3u $ 0.5 pF carries the latch charge

* clock and auto-zero drivers
xmclkn clki clkb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, two switch gates and the delay resistor
xmclkp clki clkb vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ twice the nmos for equal edges
xmazn azi azb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, six switch gates
xmazp azi azb vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ twice the nmos

* latch strobe delay
xrdly clki dly vss rppd w=0.5u l=150u $ about 80 kOhm, with xcdly the latch fires 14 to 27 ns after clk
xcdly dly vss cap_cmim w=14.15u l=14.15u $ 300 fF
xmd1n dly1 dly vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum, sees the slow RC edge
xmd1p dly1 dly vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ twice the nmos
xmd2n dly2 dly1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ taper of 2
xmd2p dly2 dly1 vddc vddc sg13_lv_pmos w=0.6u l=0.13u $ twice the nmos
xmd3n latb dly2 vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the tail and four reset gates
xmd3p latb dly2 vddc vddc sg13_lv_pmos w=1.2u l=0.13u $ twice the nmos

* front plates
* The signal plate sees inp only while clk is high, so both back plates sit at their stored level
* through the ramp and their gate leakage stays common-mode. The reference plate gets the same
* pair of switches, both to inn, so the two halves present the same impedance when the latch kicks.
xswp front clkb inp vdd sg13_lv_pmos w=0.15u l=0.13u $ minimum for low injection, pmos alone as both inputs sit near vrefh
xswn front clki inn vdd sg13_lv_pmos w=0.15u l=0.13u $ as xswp
xdwp frontd clkb inn vdd sg13_lv_pmos w=0.15u l=0.13u $ copy of xswp
xdwn frontd clki inn vdd sg13_lv_pmos w=0.15u l=0.13u $ copy of xswn
xcins backs front cap_cmim w=14.15u l=14.15u $ 300 fF, top plate on the floating node
xcind backd frontd cap_cmim w=14.15u l=14.15u $ matches xcins

* preamplifier, signal and reference halves
xmas outs backs vss vss sg13_lv_nmos w=4u l=1u $ gate at 0.22 to 0.33 V, where the thin oxide barely tunnels, l for a gain near 20
xmls outs enb vdd vdd sg13_lv_pmos w=0.3u l=4u $ long, 1.9 to 3.4 uA over the corners, off with en
xazs1 backs azi mids vss sg13_lv_nmos w=0.15u l=0.13u $ minimum for low injection
xazs2 mids azi outs vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xazs3 mids azi vddc vddc sg13_lv_pmos w=0.15u l=0.13u $ minimum, lifts mids in hold
xmad outd backd vss vss sg13_lv_nmos w=4u l=1u $ matches xmas
xmld outd enb vdd vdd sg13_lv_pmos w=0.3u l=4u $ matches xmls
xazd1 backd azi midd vss sg13_lv_nmos w=0.15u l=0.13u $ matches xazs1
xazd2 midd azi outd vss sg13_lv_nmos w=0.15u l=0.13u $ matches xazs2
xazd3 midd azi vddc vddc sg13_lv_pmos w=0.15u l=0.13u $ matches xazs3
* In hold mids and midd are pulled to vddc. The inner switch then sees a negative gate-source
* voltage whatever the preamplifier output does, which matters at ff_hot, where a plain switch
* with its output at 0 V leaks about 150 pA.

* StrongARM latch, pmos input
xmt tail latb vddc vddc sg13_lv_pmos w=0.3u l=0.5u $ weak tail lowers the input overdrive, about halving the latch offset
xmi1 da outs tail vddc sg13_lv_pmos w=4u l=0.5u $ 2 um2 for matching
xmi2 db outd tail vddc sg13_lv_pmos w=4u l=0.5u $ matches xmi1
xmx1 oa ob da vddc sg13_lv_pmos w=2u l=0.3u $ l above minimum for matching
xmx2 ob oa db vddc sg13_lv_pmos w=2u l=0.3u $ matches xmx1
xmn1 oa ob vss vss sg13_lv_nmos w=1u l=0.3u $ l above minimum for matching
xmn2 ob oa vss vss sg13_lv_nmos w=1u l=0.3u $ matches xmn1
xmr1 oa latb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum reset
xmr2 ob latb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum reset
xmr3 da latb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum reset
xmr4 db latb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum reset

* SR latch
* oa and ob first rise together, so they reach the latch through high-threshold inverters.
xmsan sa oa vss vss sg13_lv_nmos w=0.15u l=0.13u $ weak nmos, threshold 0.57 to 0.72 V
xmsap sa oa vddc vddc sg13_lv_pmos w=1u l=0.13u $ strong pmos for the high threshold
xmsbn sb ob vss vss sg13_lv_nmos w=0.15u l=0.13u $ matches xmsan
xmsbp sb ob vddc vddc sg13_lv_pmos w=1u l=0.13u $ matches xmsap
xl1pa qi sa vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ small nand
xl1pb qi qbi vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ small nand
xl1na qi sa l1m vss sg13_lv_nmos w=0.3u l=0.13u $ series pair at twice minimum
xl1nb l1m qbi vss vss sg13_lv_nmos w=0.3u l=0.13u $ series pair at twice minimum
xl2pa qbi sb vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ as xl1pa
xl2pb qbi qi vddc vddc sg13_lv_pmos w=0.3u l=0.13u $ as xl1pb
xl2na qbi sb l2m vss sg13_lv_nmos w=0.3u l=0.13u $ as xl1na
xl2nb l2m qi vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xl1nb

* output, low while en is low
xmqpa qm enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair sized like inv_lv
xmqpb q qbi qm vdd sg13_lv_pmos w=0.6u l=0.13u $ series pair sized like inv_lv
xmqna q qbi vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum
xmqnb q enb vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum

* estimated wire and bottom-plate loads
xcpf front vss cparasitic c=5f
xcpfd frontd vss cparasitic c=5f
xcpbs backs vss cparasitic c=2f
xcpbd backd vss cparasitic c=2f
xcpos outs vss cparasitic c=3f
xcpod outd vss cparasitic c=3f
xcpa oa vss cparasitic c=2f
xcpb ob vss cparasitic c=2f

.ends strongarm
