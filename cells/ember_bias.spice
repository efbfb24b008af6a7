.subckt ember_bias VDD VSS PBIAS NBIAS

* pfet mirror
xpd PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpm NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nfet pair, K = 8, bulks at VSS
xnd NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk1 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk2 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk3 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk4 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk5 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk6 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk7 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnk8 PBIAS NBIAS RS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* degeneration, eight equal segments
* the kit's subthreshold slope factor exceeds its body factor, so about 64 mV, not VT ln K,
* falls across R at 27 C; 6.7 MOhm rather than 5.4 MOhm gives the 10 nA unit
xr1 RS R1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr2 R1 R2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr3 R2 R3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr4 R3 R4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr5 R4 R5 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr6 R5 R6 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr7 R6 R7 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2
xr8 R7 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=113.2

* start-up
* l=8 halves the detector's off leakage, yet it still sources 3.5 to 7 nA once the loop runs
xsu SU PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
* off-state sink of 2 pA at slow_cold and 0.6 nA at fast_hot, above the detector's leakage with the loop dead
xsk SU VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=81.16 pd=81.16
* holds SU low through the supply ramp, since the sink alone takes tens of ms at slow_cold
xsc SU VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* long lvt injector, about 10 nA at 0.65 V and slow_cold, 50 pA of leakage at fast_hot
xsi NBIAS SU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* n-well of the core's PBIAS devices to substrate
* kept here because the core is drawn and Magic extracts no well diode
dqr VSS PBIAS ember_nwell area=16.2e-12 pj=26.6e-6

.ends
