ember-bridge OTA core, open-loop gain into the ADC load
vdd vdd 0 {vdd}

* the core with its own bias, reference and gate loop; the servo is left out, so D1 and D2
* carry nothing, and the power-on tie of the floating gate is released
.include cells/ember_ota_vgloop.spice
.include cells/ember_bias.spice
.include cells/ember_ref.spice
xbias vdd 0 pbias nbias ember_bias
xref vdd 0 vref vrefh ember_ref
xvg vdd 0 vg vg pbias nbias vref vrefh ember_ota_vgloop
xcore vdd 0 inp inn out pbias vg d1 d2 vdd ember_ota_core
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

* unity feedback at DC only, through 1e12 H, and the tone on INN through 1 F
vinp inp vref dc 0
lfb out inn 1e12
cin inn sig 1
vsig sig 0 dc 0 ac 1

.nodeset v(vref)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2}
.control
op
let out_dc_mv = 1000*(v(out) - v(vref))
echo "out_dc_mv = $&out_dc_mv"
ac dec 20 1 10meg
let gain = abs(v(out)/v(inn))
meas ac a20_db find vdb(out) at=20
meas ac ugf_hz when gain=1 fall=1
let a20 = a20_db
let ugf_khz = ugf_hz/1000
echo "a20_db = $&a20"
echo "ugf_khz = $&ugf_khz"
.endc
.end
