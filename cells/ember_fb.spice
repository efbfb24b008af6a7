.subckt ember_fb_stack A B W WB VSS
* back-to-back pairs, gate and source tied, minimum drains
* two n-wells, each on a driven node: a well on each inner node leaks to substrate through the
* stack and pulls its middle to VSS at 70 C. The half at end A sits in well W, the half at end
* B in well WB. On the INN stack WB is OUT, so with OUT at either rail no junction faces the
* VREF well with more than half of OUT's excursion from VREF
xm1 A n1 n1 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm2 n2 n1 n1 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm3 n2 n3 n3 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm4 n4 n3 n3 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm5 n4 n5 n5 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm6 n6 n5 n5 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm7 n6 n7 n7 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm8 n8 n7 n7 W sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm9 n8 n9 n9 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm10 n10 n9 n9 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm11 n10 n11 n11 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm12 n12 n11 n11 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm13 n12 n13 n13 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm14 n14 n13 n13 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm15 n14 n15 n15 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xm16 B n15 n15 WB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* two wells of eight devices at 0.84 um pitch inside 0.18 um enclosure plus tap
dw VSS W ember_nwell area=14e-12 pj=20e-6
dwb VSS WB ember_nwell area=14e-12 pj=20e-6
.ends

.subckt ember_fb BRP BRN INP INN OUT VREF VDD PBIAS VSS POR PORB
* input caps, sixteen plates a side
xcinp1 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp2 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp3 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp4 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp5 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp6 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp7 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp8 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp9 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp10 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp11 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp12 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp13 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp14 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp15 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinp16 INP BRP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn1 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn2 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn3 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn4 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn5 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn6 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn7 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn8 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn9 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn10 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn11 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn12 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn13 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn14 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn15 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn16 INN BRN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Cin is sixteen 30 um plates, about 29 pF, and Cf 11.17 um, about 260 fF: the kit adds 0.15 um
* to each plate edge, and Cin/Cf near 112 centres the 20 Hz gain, with the drawn core's loop gain,
* between 39.5 dB at slow_cold and 40.7 dB at fast_hot.
* 29 pF rather than 20 pF lowers the input bias zero, which at fast_hot lies just below the
* servo's crossing (doc/notes/servo_crossing.rst)
xcfp INP VREF sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17
xcfn INN OUT sky130_fd_pr__cap_mim_m3_1 w=11.17 l=11.17

* the INP stack's wells both on VREF; the INN stack's half at OUT in a well on OUT (see above)
xstackp INP VREF VREF VREF VSS ember_fb_stack
xstackn INN OUT VREF OUT VSS ember_fb_stack

* input bias from VREF, set by a replica of the input wells' leakage
* the replica well is 400 um2 against the input well's 924, and three bias devices a side give
* 1.3 times the input well's leakage: each input sits VT ln(1.3 / 0.3), about 43 mV at 70 C,
* below VREF and sees about VT / (0.3 I) to VREF, which keeps the input bias zero below the
* servo's crossing at fast_hot
* W/L = 10.5, because at ss and 0 C a standard-VT pfet with all of VREF across it passes only
* about 0.1 fA per unit of W/L, and three of them must carry the floor's 1 fA or more for
* R_b of 1e13 Ohm; w = 12.6 um, thirty times the minimum, keeps the split in the face of VT
* mismatch (doc/notes/input_bias_width.rst)
xbr VB VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbp1 INP VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbp2 INP VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbp3 INP VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbn1 INN VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbn2 INN VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
xbn3 INN VB VREF VREF sky130_fd_pr__pfet_01v8 w=12.6 l=1.2 as=3.65 ad=3.65 ps=25.78 pd=25.78
dbr VSS VB ember_nwell area=400e-12 pj=80e-6

* floor under the replica, so that the inputs keep a bias-defined conductance near 0 C, where
* the wells leak a few aA: two long pfets in series take about 0.4 nA from the PBIAS unit into
* four wide nfet diodes, and the sink from VB is three long nfets in series, so that at ff and
* 70 C its leakage at VGS near zero stays under the replica's own current
* (doc/notes/cold_operating_point.rst)
xfpa FA PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfpb FN PBIAS FA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfd1 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfd2 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfd3 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfd4 FN FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfs1 VB FN FS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfs2 FS1 FN FS2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfs3 FS2 FN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
dbw VSS VREF ember_nwell area=30e-12 pj=22e-6

* input pair wells as drawn in the core, two islands of 37.29 x 10.92 um a side
* kept here, outside the drawn core, so every simulation carries them
dinp VSS INP ember_nwell area=814.4e-12 pj=192.8e-6
dinn VSS INN ember_nwell area=814.4e-12 pj=192.8e-6

* power-on ties, INN to OUT and INP to VREF. INN's tie is a T: while released its middle TM is
* held at VREF, so INN and INP each see one off switch to a node at VREF and leak alike.
* nfet lvt of l = 0.5. While the pulse lasts VREF is still rising, and INN must follow it from
* OUT with a VGS near 0.33 V at 0.65 V. At w = 0.42 the INN switch saturated at slow_cold, 0 C,
* in mismatch samples with a weak switch; w = 1.68 gives four times the current for the same
* VGS (doc/notes/power_on_ties.rst). By hand, each releases about 4 fC of channel charge, some
* 15 mV at OUT through Cf alone, and the INP switch releases the same, so most of it cancels
* as common mode
xtn1 INN POR TM VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 as=0.49 ad=0.49 ps=3.94 pd=3.94
xtn3 TM PORB VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtp1 INP POR VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 as=0.49 ad=0.49 ps=3.94 pd=3.94

* TM to OUT while the pulse lasts, a tie of about 10 GOhm near balance: an nfet and a pfet whose
* gates sit one replica VGS from VREF, so that there each passes about its replica's 1 pA,
* VT / 2 pA in all (at fast_hot the pfet's own leakage sets it). Its zero with Cf lies under the
* 170 to 380 Hz crossing of the OTA with Cin and Cf as its feedback, so the power-on loop crosses
* where Cf alone feeds back, as the main loop does. A few-MOhm switch here (gate at VDD) left a pole with
* Cin inside the crossing of a unity follower, and the loop oscillated at 3.8 kHz
* (doc/notes/power_on_loop.rst). Away from balance the device whose source is on OUT's side
* turns on exponentially, so INN follows VREF's rise while OUT sits near a rail
xtn2 TL TGN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtq2 TL TGP OUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* in series, an nfet with its gate one replica VGS above VREF holds the current for OUT above TM
* to about 0.14 nA. Unlimited, the tie became a switch of a few MOhm whenever OUT swung far from
* TM, and at fast_hot, 70 C the loop kept up a rail-to-rail oscillation at 4 kHz through the
* pulse. The current for OUT below TM is not held: a second limiter there, an nfet with its gate
* one VGS above OUT, took the tie's headroom at 0.65 V and 0 C whenever OUT sat high, and INN
* fell behind VREF's rise
xtl1 TM GL1 TL VSS sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 as=2.44 ad=2.44 ps=17.38 pd=17.38
* once released TL sits between off devices only; held at VREF it gives the DC solution a path and
* leaves the limiter no voltage across it from TM
xtl3 TL PORB VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtb VDD VSS VREF PBIAS POR PORB TGN TGP GL1 ember_fb_tiebias

* wire loads: the input nets run along sixteen Cin plates, OUT to the feedback stack
cw1 INP VSS 22f
cw2 INN VSS 22f
cw3 OUT VSS 10f
.ends

.subckt ember_fb_tiebias VDD VSS VREF PBIAS POR PORB TGN TGP GL1
* gate drives of the power-on tie between TM and OUT: while the pulse lasts, replicas of the tie
* devices with their sources on VREF each carry about 1 pA from the PBIAS unit, and a replica of
* the limiting nfet about 0.14 nA; once released every gate is pulled to its off rail and every
* mirror is off, while the chain from PBIAS still takes 1.4 nA into TA
* the chain runs whether or not the pulse lasts, so that none of its nodes sits between off
* devices once released, where the DC solution fell to ngspice's transient operating point; PORB
* pulls TA down at the release, which turns off every mirror below it and takes the chain's
* 1.4 nA to VSS
xta TA PORB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* PBIAS unit / 7, seven units in series, 1.4 nA, as the servo's sense chain
xa1 TA PBIAS A1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.15 ps=2.58 pd=0.29
xa2 A1 PBIAS A2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xa3 A2 PBIAS A3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xa4 A3 PBIAS A4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xa5 A4 PBIAS A5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xa6 A5 PBIAS A6 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.15 ps=0.29 pd=0.29
xa7 A6 PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.15 ad=0.29 ps=0.29 pd=2.58
* diode of ten w = 1, l = 20 units in parallel: 0.14 nA a unit
xad1 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad2 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad3 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad4 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad5 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad6 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad7 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad8 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad9 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xad10 TA TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* a mirror of four units in series: / 40, 35 pA
xb1 TB TA B1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.15 ps=2.58 pd=0.29
xb2 B1 TA B2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.15 ps=0.29 pd=0.29
xb3 B2 TA B3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.15 ps=0.29 pd=0.29
xb4 B3 TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.15 ad=0.29 ps=0.29 pd=2.58
* diode of 32 standard-VT units in parallel against one unit for each tie replica: / 32, about
* 1 pA. Units of w = 0.42, l = 1 keep TB's gate area small, so TB settles in about 2 ms at
* slow_cold, 0 C, where units of w = 1, l = 4 took 10 ms on 35 pA
xbd1 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd2 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd3 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd4 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd5 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd6 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd7 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd8 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd9 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd10 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd11 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd12 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd13 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd14 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd15 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd16 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd17 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd18 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd19 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd20 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd21 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd22 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd23 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd24 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd25 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd26 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd27 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd28 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd29 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd30 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd31 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbd32 TB TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcn TGN TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcp RC TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* the pfet replica's 1 pA is pulled out through a unit diode and its mirror
xcd RC RC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcm TGP RC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* replicas of the tie devices, sources on VREF, gates on their drains. Once released the mirrors
* are off and TGN and TGP sit at the off rails, where neither replica conducts
xrn TGN TGN VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp TGP TGP VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* the limiter's 0.14 nA: one TA unit into a pfet diode and its mirror; the replica puts its
* current into VREF, and a second TA unit takes the same out of VREF
xld PD TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlb VREF TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpd PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 GL1 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* limiter replica, W/L = 17 so that at slow_cold, 0 C its VGS at 0.14 nA leaves the pfet source
* above it about 0.1 V at 0.65 V
xrl1 GL1 GL1 VREF VSS sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 as=2.44 ad=2.44 ps=17.38 pd=17.38
* start-up: each tie gate settles fast only from the side where its replica conducts, TGN from
* above and TGP from below, and the 1 pA sources take tens of ms to move them the other way
* (20 to 30 ms at slow_cold, 0 C). The supply ramp couples TGN and the sink's gate RC up and
* TGP down through these plates
xkn TGN VDD sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xkc RC VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkp TGP VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* off states once released: standard-VT nfets and an hvt pfet of l = 4, because while the pulse
* lasts their leakage is taken from the replicas' currents and, through the replicas, from VREF.
* lvt devices of l = 0.5 first drawn here leaked 4 nA at fast_hot and lifted VREF to 0.69 V, and
* lvt devices of l = 4 and 8 still pulled TGN 0.3 V down and TGP 0.36 V up there
xon TGN PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xop TGP POR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xol1 GL1 PORB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* and the chain's own nodes, which once released carry no current: held at the rails they give the
* DC solution a path at slow_cold and 0.55 V, where it fell to ngspice's transient operating point
* with them left on their diodes
xob TB POR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xod PD POR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xor RC PORB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
