.subckt ember_por VDD VSS PBIAS POR PORB

* ramp current
* ten long copies of the bias unit in series pass about 0.2 nA, so the pulse (22 to 40 ms
* over the corners) outlasts VREF's settling, which the state capacitor and Cin slow to
* several ms while tied to it (doc/notes/power_on_pulse.rst)
xt1 n1 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt2 n2 PBIAS n1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt3 n3 PBIAS n2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt4 n4 PBIAS n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt5 n5 PBIAS n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt6 n6 PBIAS n5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt7 n7 PBIAS n6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt8 n8 PBIAS n7 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt9 n9 PBIAS n8 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt10 RAMP PBIAS n9 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ramp capacitor, 12.7 pF
xc1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* threshold detector
* load, one unit
xdm FEED PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* cuts the load once RAMP reaches VDD, leaving no current after release
xdp SENSE RAMP FEED VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* a weak standard-VT nfet, so the trip point sits near 0.4 V at 0.65 V and 0.55 V at 1.0 V
* l is held to 15 because the kit's ss card is not valid at l=20 (negative pclm)
xdn SENSE RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* latch, enabled by RAMP: early in the supply ramp, before the bias is up, PORB's weak pull-up
* can rise while SENSE is low, and the latch must not hold that state
xdl SENSE PORB LATCH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xde LATCH RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* outputs
* weak pull-up and wide pull-down, so that the pull-up's leakage at ff and 70 C cannot lift
* PORB while VDD is still under 0.15 V in the supply ramp
xpb PORB SENSE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xnb PORB SENSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* standard VT, since it only holds POR during the pulse and must not leak after release
xpo POR PORB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xno POR PORB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds POR near VDD while VDD is still too low for any device to conduct
xcp POR VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
