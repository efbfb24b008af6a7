ember-bridge power-on mode loop gain, broken at OUT, with the power-on pulse held
vdd vdd 0 {vdd}

* bridge on its own excitation
.include benches/bridge.inc

* signoff supplies only the cells that a deck instantiates, and this one uses the parts of
* ember_ota without ember_ota itself
.include cells/ember_ota.spice

* while the pulse lasts the OTA is a feedback amplifier of its own: the ties hold INN to OUT and
* INP to VREF, the servo's state sits at VREF and the pull-up's floating gate at PBIAS. POR and
* PORB are held at the rails, as ember_por drives them through the pulse, and the loop is broken
* at OUT with the feedback network, the load and the servo's sense input on the far side
xbias4 vdd 0 pbias4 nbias4 ember_bias
xref4 vdd 0 vref4 vrefh4 ember_ref
vpor4 por4 0 {vdd}
vporb4 porb4 0 0
xcore4 vdd 0 inp4 inn4 a4 pbias4 vg4 d14 d24 porb4 ember_ota_core
xvg4 vdd 0 vg4 vg4 pbias4 nbias4 vref4 vrefh4 ember_ota_vgloop
xservo4 vdd 0 b4 vref4 pbias4 d14 d24 por4 ember_ota_servo
xfb4 bpi bni inp4 inn4 b4 vref4 vdd pbias4 0 por4 porb4 ember_fb
xload4a b4 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload4b b4 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
vprobe4 a4 b4 dc 0 ac 1
iprobe4 0 a4 dc 0 ac 0

.nodeset v(vref4)={vdd/2} v(inp4)={vdd/2} v(inn4)={vdd/2} v(a4)={vdd/2} v(b4)={vdd/2}

.control
op
ac dec 20 1 10meg
wrdata loop_por_v.dat v(a4) i(vprobe4)
alter @vprobe4[acmag] = 0
alter @iprobe4[acmag] = 1
ac dec 20 1 10meg
wrdata loop_por_i.dat v(a4) i(vprobe4)
.endc
.end
