.subckt ember_ota_vgloop VDD VSS VGO VGI PBIAS NBIAS VREF VREFH
* the amplifier drives VGO and the replica gate is VGI, one net in ember_ota
* replica, one finger of M1 on a sixteenth of the tail, bulk at VREF
* four units in series make 2.5 nA
xrta RTA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtb RTB PBIAS RTA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtc RTC PBIAS RTB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtd SR PBIAS RTC VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* its drain sits on an eighth of a load, at D1's level, because drain bias moves VSG tens of mV
xmr RD VGI SR VREF sky130_fd_pr__pfet_01v8_lvt w=40 l=2 as=5.8 ad=5.8 ps=20.58 pd=20.58
xrlt RD RD RX VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrlb RX RD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
dmr VSS VREF ember_nwell area=20e-12 pj=18e-6

* error amplifier, first stage: nfet pair on 2 nA, SR on the mirror's diode side
xet1 ET NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xet2 ET1 NBIAS ET VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xet3 ET2 NBIAS ET1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xet4 ET3 NBIAS ET2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xet5 ES NBIAS ET3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xea1 EA SR ES VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xea2 E1 VREFH ES VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xel1 EA EA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xel2 E1 EA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* error amplifier, second stage: pfet common source, nfet sink reaches 50 mV
* 10 nA puts its pole, set by the pair's gate capacitance at VG, well above the crossing
* ten mirror devices on ten times their current, so E1 sits at EA
xeo1 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo2 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo3 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo4 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo5 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo6 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo7 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo8 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo9 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xeo10 VGO E1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xek VGO NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* miller capacitor of the error amplifier; VG itself carries only the pair's gates
xcce E1 VGO sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
.ends
