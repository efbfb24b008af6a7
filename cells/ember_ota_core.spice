.subckt ember_ota_core VDD VSS INP INN OUT PBIAS VG D1 D2 PORB
* tail, 4 units of 10 nA
xtail1 S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail2 S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail3 S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtail4 S PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* bulk-driven pair, one n-well per side
* W/L 160 a side keeps VSG low enough that VG stays above VSS at 20 nA
* l=2 because the pair's output conductance sets the first stage's gain
* junction areas and perimeters as drawn (32 fingers of w = 10 a side, drains outermost), spread
* over the eight devices; perimeters include the gate edge, as the kit's models expect
xm1a D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1b D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1c D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1d D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1e D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1f D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1g D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm1h D1 VG S INN sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2a D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2b D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2c D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2d D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2e D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2f D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2g D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31
xm2h D2 VG S INP sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=6.525 ps=41.16 pd=46.31

* self-cascode loads, m = 4 between top and bottom W/L
* composite W/L near 128 puts the diode at 0.2 V in tt and 0.25 V at slow_cold, so M1 keeps 100 mV
xlt1a D1 D1 X1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xlt1b D1 D1 X1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xlb1a X1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xlb1b X1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xlt2a D2 D1 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xlt2b D2 D1 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xlb2a X2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xlb2b X2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* class-AB output
* two copies of the load composite, so D2 sits at D1 with no servo effort
xmn2ta OUT D2 XO VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmn2tb OUT D2 XO VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmn2tc OUT D2 XO VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmn2td OUT D2 XO VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmn2ba XO D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xmn2bb XO D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xmn2bc XO D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xmn2bd XO D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
* pull-up in two series halves of l=4 for its output resistance
* w = 2.9, because a series pair carries about 0.79 of one device of twice the length: the
* pull-up then carries the 40 nA that the pull-down takes with D2 at D1, and the servo need not
* make up the difference (doc/notes/pull_up_ratio.rst)
xmp2a OUT QFG Pa VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2as Pa QFG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2b OUT QFG Pb VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2bs Pb QFG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2c OUT QFG Pc VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2cs Pc QFG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2d OUT QFG Pd VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38
xmp2ds Pd QFG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.9 l=4 as=0.84 ad=0.84 ps=6.38 pd=6.38

* quasi-floating gate of the pull-up
* 200 fF against about 70 fF of the pull-up's gates keeps about 0.74 of the swing at D2
xcq D2 QFG sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* one well on PBIAS carries the leakage, not the floating gate
xqr1 QM PBIAS PBIAS PBIAS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xqr2 QM QFG QFG PBIAS sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* power-on tie of the floating gate to PBIAS, in the PBIAS well, so that every junction
* on QFG faces its own DC level once released and nothing moves it at 0 C
xqs QFG PORB PBIAS PBIAS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* miller compensation, top plate on the high-impedance side
* 0.5 pF doubles the loop gain at 20 Hz over 1 pF, and the load pole stays far above the crossing;
* drawn at 15 um, since the core's wiring adds about 50 fF between D2 and OUT
xcc1 D2 OUT sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends
