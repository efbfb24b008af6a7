ember-bridge main loop gain, broken at OUT
vdd vdd 0 {vdd}

* bridge on its own excitation
.include benches/bridge.inc

* signoff supplies only the cells that a deck instantiates, and this one uses the parts of
* ember_ota without ember_ota itself
.include cells/ember_ota.spice

* main loop, broken at OUT with everything that OUT drives on the far side: the feedback network,
* the load and the servo's sense input, so every loop through OUT is open and the figure is the
* whole return ratio at OUT
xbias1 vdd 0 pbias1 nbias1 ember_bias
xref1 vdd 0 vref1 vrefh1 ember_ref
xpor1 vdd 0 pbias1 por porb ember_por
xcore1 vdd 0 inp1 inn1 a1 pbias1 vg1 d11 d21 porb ember_ota_core
xvg1 vdd 0 vg1 vg1 pbias1 nbias1 vref1 vrefh1 ember_ota_vgloop
xservo1 vdd 0 b1 vref1 pbias1 d11 d21 por ember_ota_servo
xfb1 bpi bni inp1 inn1 b1 vref1 vdd pbias1 0 por porb ember_fb
xload1a b1 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload1b b1 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
vprobe1 a1 b1 dc 0 ac 1
iprobe1 0 a1 dc 0 ac 0

* start the DC solution at mid-rail on the nets that the TOhm stacks and the servo hold
.nodeset v(vref1)={vdd/2} v(inp1)={vdd/2} v(inn1)={vdd/2} v(a1)={vdd/2} v(b1)={vdd/2} v(xservo1.state)={vdd/2}

* gmin steps three times apart, not the configuration's two: at gminfactor = 2 this deck's DC
* solution ended at a singular matrix at fast_hot and fell back to the transient operating
* point at slow_cold
.option gminfactor=3
.control
op
ac dec 20 1u 1meg
wrdata loop_main_v.dat v(a1) i(vprobe1)
alter @vprobe1[acmag] = 0
alter @iprobe1[acmag] = 1
ac dec 20 1u 1meg
wrdata loop_main_i.dat v(a1) i(vprobe1)
.endc
.end
