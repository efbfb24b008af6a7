ember-bridge model block: the OTA as a unity inverter with 300 mV peak to peak at OUT
.include seed.spice
.include header.spice
.include sample.spice
.include cells.spice

* the inputs stay at mid-rail as in the front end, so INP - INN is only the error that the
* swing at OUT needs; a follower would swing the wells and forward-bias the pair's sources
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

* gain -1 through 1 pF a side, DC through 1e12 H
vinp inp 0 {vdd/2}
vsig sig 0 dc {vdd/2} sin({vdd/2} {amplitude} 20)
cin sig inn 1p
cf out inn 1p
lfb out inn 1e12
.param amplitude=0.15

.nodeset v(vref)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2} v(xota.xservo.state)={vdd/2}
.control
save v(out) v(inp) v(inn)
tran 0.1m 0.32 0.1 0.1m
let error = v(inp) - v(inn)
wrdata inverter.dat v(out) error
.endc
.end
