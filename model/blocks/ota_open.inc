* the OTA with its own bias and reference, the power-on pulse released, and the 2 pF ADC load.
* The servo is in place, so that its correction pair loads D1 and D2 as it does in the front
* end, but 1 F on its state stops its integrator for every small-signal analysis
.include cells/ember_ota.spice
vdd vdd 0 {vdd}
vpor por 0 0
vporb porb 0 {vdd}
xbias vdd 0 pbias nbias ember_bias
xref vdd 0 vref vrefh ember_ref
xota vdd 0 inp inn out pbias nbias vref vrefh por porb ember_ota
cstate xota.xservo.state 0 1
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

* INP on a quiet source at mid-rail; INN follows OUT at DC through 1e12 H and takes the tone
* through 1 F
vinp inp 0 dc {vdd/2} ac 0
vinn inn innc dc 0
lfb out innc 1e12
cin innc sig 1
vsig sig 0 dc 0 ac 1

* current into D2, which the ratio of two responses refers to the input
id2 0 xota.d2 dc 0 ac 0

.nodeset v(vref)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2} v(xota.xservo.state)={vdd/2}
