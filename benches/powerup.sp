ember-bridge power-up from zero with a static bridge offset
vsupply vdd 0 pwl(0 0 1m {vdd})

* bridge with the static offset {offset}, its arms straight into the front end
.include benches/bridge.inc

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 bpi bni out vref pbias inp inn ember_frontend
.include benches/load.inc

.include benches/transient.inc

* steps of 5 us or less through the power-on pulse (21 to 41 ms over the corners, by the startup
* bench), so that the transient resolves the loop that the pulse closes, which crosses near 180 to
* 400 Hz and which a unity follower once made oscillate at 3.8 kHz. A 20 kHz sine across a dummy
* 1 pF for the first 50 ms: the truncation-error control on its charge keeps every step under
* about 4.5 us, at about half the time points of a breakpoint every 5 us, and it stops at a zero
* crossing. The post fails unless every step from the ramp's end to the release is 5 us or less
blte lte 0 v = (time < 50m) ? sin(2 * 3.14159265358979 * 20k * time) : 0
clte lte 0 1p

.control
* every net that holds a loop's state or a teraohm node, checked against the rails by the post
save v(out) v(vdd) v(vref) v(xfe.vrefh) v(pbias) v(xfe.nbias) v(inp) v(inn) v(xfe.xota.vg)
+ v(xfe.xota.d1) v(xfe.xota.d2) v(xfe.xota.xcore.s) v(xfe.xota.xcore.qfg)
+ v(xfe.xota.xservo.state) v(xfe.xota.xservo.s2) v(xfe.xota.xservo.sa)
+ v(xfe.xfb.vb) v(xfe.xfb.tm) v(xfe.por) v(xfe.porb) v(xfe.xpor.ramp) v(xfe.xfb.tgn) v(xfe.xfb.tgp)
tran 1m 600 0 50m uic
wrdata powerup.dat v(out) v(vdd) v(vref) v(xfe.vrefh) v(pbias) v(xfe.nbias) v(inp) v(inn)
+ v(xfe.xota.vg) v(xfe.xota.d1) v(xfe.xota.d2) v(xfe.xota.xcore.s) v(xfe.xota.xcore.qfg)
+ v(xfe.xota.xservo.state) v(xfe.xota.xservo.s2) v(xfe.xota.xservo.sa)
+ v(xfe.xfb.vb) v(xfe.xfb.tm) v(xfe.por) v(xfe.porb) v(xfe.xpor.ramp) v(xfe.xfb.tgn) v(xfe.xfb.tgp)
.endc
.end
