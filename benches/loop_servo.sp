ember-bridge output DC servo loop gain, broken at the servo's sense input
vdd vdd 0 {vdd}

* bridge on its own excitation
.include benches/bridge.inc

* signoff supplies only the cells that a deck instantiates, and this one uses the parts of
* ember_ota without ember_ota itself
.include cells/ember_ota.spice

* the servo loop, wired as in ember_ota with the servo's sense input cut, so the sense pair's
* gates load the far side of the cut and the main loop stays closed
xbias3 vdd 0 pbias3 nbias3 ember_bias
xref3 vdd 0 vref3 vrefh3 ember_ref
xpor3 vdd 0 pbias3 por porb ember_por
xcore3 vdd 0 inp3 inn3 a3 pbias3 vg3 d13 d23 porb ember_ota_core
xvg3 vdd 0 vg3 vg3 pbias3 nbias3 vref3 vrefh3 ember_ota_vgloop
xservo3 vdd 0 b3 vref3 pbias3 d13 d23 por ember_ota_servo
xfb3 bpi bni inp3 inn3 a3 vref3 vdd pbias3 0 por porb ember_fb
xload3a a3 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload3b a3 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
vprobe3 a3 b3 dc 0 ac 1
iprobe3 0 a3 dc 0 ac 0

* start the DC solution at mid-rail on the nets that the TOhm stacks and the servo hold
.nodeset v(vref3)={vdd/2} v(inp3)={vdd/2} v(inn3)={vdd/2} v(a3)={vdd/2} v(b3)={vdd/2} v(xservo3.state)={vdd/2}

.control
op
ac dec 20 1u 1meg
wrdata loop_servo_v.dat v(a3) i(vprobe3)
alter @vprobe3[acmag] = 0
alter @iprobe3[acmag] = 1
ac dec 20 1u 1meg
wrdata loop_servo_i.dat v(a3) i(vprobe3)
.endc
.end
