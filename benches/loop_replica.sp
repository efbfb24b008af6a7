ember-bridge replica gate loop gain, broken at VG
vdd vdd 0 {vdd}

* bridge on its own excitation
.include benches/bridge.inc

* signoff supplies only the cells that a deck instantiates, and this one uses the parts of
* ember_ota without ember_ota itself
.include cells/ember_ota.spice

* the replica gate loop, wired as in ember_ota with VG cut
xbias2 vdd 0 pbias2 nbias2 ember_bias
xref2 vdd 0 vref2 vrefh2 ember_ref
xpor2 vdd 0 pbias2 por porb ember_por
xcore2 vdd 0 inp2 inn2 out2 pbias2 b2 d12 d22 porb ember_ota_core
xvg2 vdd 0 a2 b2 pbias2 nbias2 vref2 vrefh2 ember_ota_vgloop
xservo2 vdd 0 out2 vref2 pbias2 d12 d22 por ember_ota_servo
xfb2 bpi bni inp2 inn2 out2 vref2 vdd pbias2 0 por porb ember_fb
xload2a out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2b out2 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
vprobe2 a2 b2 dc 0 ac 1
iprobe2 0 a2 dc 0 ac 0

* start the DC solution at mid-rail on the nets that the TOhm stacks and the servo hold
.nodeset v(vref2)={vdd/2} v(inp2)={vdd/2} v(inn2)={vdd/2} v(out2)={vdd/2} v(xservo2.state)={vdd/2}

.control
op
ac dec 20 1u 1meg
wrdata loop_replica_v.dat v(a2) i(vprobe2)
alter @vprobe2[acmag] = 0
alter @iprobe2[acmag] = 1
ac dec 20 1u 1meg
wrdata loop_replica_i.dat v(a2) i(vprobe2)
.endc
.end
