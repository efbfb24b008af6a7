.subckt ember_ota_servo VDD VSS SENSE VREF PBIAS D1 D2 POR
* sense tails, the PBIAS unit (lvt pfet w = 1, l = 4) divided by 7, 40 and 32 to about 1.3 pA.
* Each mirror is built of units of the same length as its diode, so that its ratio does not
* move with the threshold's dependence on length over the corners
* PBIAS unit / 7: seven units in series, 1.4 nA
xta1 TA PBIAS TA1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.15 ps=2.58 pd=0.29
xta2 TA1 PBIAS TA2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xta3 TA2 PBIAS TA3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xta4 TA3 PBIAS TA4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xta5 TA4 PBIAS TA5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xta6 TA5 PBIAS TA6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xta7 TA6 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.29 ps=0.29 pd=2.58
* diode of ten w = 1, l = 20 units in parallel against a mirror of four in series: / 40
xtad1 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad2 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad3 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad4 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad5 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad6 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad7 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad8 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad9 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtad10 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtb1 TB TA TB1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.15 ps=2.58 pd=0.29
xtb2 TB1 TA TB2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.15 ps=0.29 pd=0.29
xtb3 TB2 TA TB3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.15 ps=0.29 pd=0.29
xtb4 TB3 TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.29 ps=0.29 pd=2.58
* diode of 32 w = 1, l = 4 units in parallel against one unit for each tail: / 32, each tail
* about 1.3 pA at tt and 1.8 pA at fast_hot, 16 times the 0.11 pA that the state node leaks
* there. Short units keep the current density low, so that the diode's VSG leaves the chain
* above it about 0.1 V at ss, 0 C and 0.65 V
xtbd1 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd2 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd3 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd4 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd5 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd6 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd7 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd8 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd9 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd10 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd11 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd12 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd13 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd14 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd15 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd16 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd17 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd18 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd19 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd20 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd21 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd22 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd23 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd24 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd25 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd26 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd27 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd28 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd29 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd30 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd31 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbd32 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtc SA TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtd SB TB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* sense doublet, OUT (SENSE) against VREF at the gates, each pair offset by VT ln 8 so that the
* gain near balance is low while the whole tail is still available to slew the state
xsa1 NA SENSE SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb1 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb2 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb3 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb4 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb5 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb6 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb7 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb8 NB VREF SA SA sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa2 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa3 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa4 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa5 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa6 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa7 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa8 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa9 NA SENSE SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsb9 NB VREF SB SB sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
dswa VSS SA ember_nwell area=60e-12 pj=40e-6
dswb VSS SB ember_nwell area=60e-12 pj=40e-6

* mirrors onto the state node
xna1 NA NA NA1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.06 ps=1.42 pd=0.29
xna2 NA1 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.06 ad=0.12 ps=0.29 pd=1.42
xnb1 NB NB NB1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.06 ps=1.42 pd=0.29
xnb2 NB1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.06 ad=0.12 ps=0.29 pd=1.42
xnc1 PC NB NC1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.06 ps=1.42 pd=0.29
xnc2 NC1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.06 ad=0.12 ps=0.29 pd=1.42
xno1 STATE NA NO1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.12 ad=0.06 ps=1.42 pd=0.29
xno2 NO1 NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 as=0.06 ad=0.12 ps=0.29 pd=1.42
xpc PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpo STATE PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42

* state capacitor
xcs1 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs3 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs4 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs5 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs6 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs7 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs8 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs9 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs10 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs11 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs12 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs13 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs14 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs15 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs16 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs17 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs18 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs19 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs20 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs21 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs22 STATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* state reset to VREF while POR is high; l = 1 um keeps its leakage independent of the state's
* voltage, and an equal device held off on PC draws the same leakage from the source side
xrn STATE POR VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xdn PC VSS VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* correction cell: a bulk-driven pair whose wells are the state and VREF themselves, gates at VSS,
* steering its tail between D1 and D2; with no followers between them the pair keeps its gain
* at ss, 0 C and 0.65 V (doc/notes/servo_crossing.rst). Its tail is the PBIAS unit / 7, about
* 1.4 nA at tt, seven units in series like the sense chain's first stage. W/L = 1/16 puts the
* common source about 0.12 V higher than W/L = 1 would: with lvt devices and gates at VSS, at ff
* and 70 C it would sit only 10 mV above D1 and D2, and the pair in triode would load the first
* stage's output (doc/notes/servo_correction_headroom.rst)
xgt1 S2 PBIAS GT1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.15 ps=2.58 pd=0.29
xgt2 GT1 PBIAS GT2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xgt3 GT2 PBIAS GT3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xgt4 GT3 PBIAS GT4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xgt5 GT4 PBIAS GT5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xgt6 GT5 PBIAS GT6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xgt7 GT6 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.29 ps=0.29 pd=2.58
xga D1 VSS S2 STATE sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
xgb D2 VSS S2 VREF sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 as=0.145 ad=0.145 ps=1.58 pd=1.58
dgs VSS STATE ember_nwell area=30e-12 pj=22e-6
dgr VSS VREF ember_nwell area=30e-12 pj=22e-6
.ends
