ember-bridge power-up from zero with a static bridge offset
vsupply vdd 0 pwl(0 0 1m {vdd})

* bridge with the static offset {offset}, its arms straight into the front end
.include benches/bridge.inc

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 bpi bni out vref pbias inp inn ember_frontend
.include benches/load.inc

.include benches/transient.inc

.control
* every net that holds a loop's state or a teraohm node, checked against the rails by the post
save v(out) v(vdd) v(vref) v(xfe.vrefh) v(pbias) v(xfe.nbias) v(inp) v(inn) v(xfe.xota.vg)
+ v(xfe.xota.d1) v(xfe.xota.d2) v(xfe.xota.xcore.s) v(xfe.xota.xcore.qfg)
+ v(xfe.xota.xservo.state) v(xfe.xota.xservo.s2) v(xfe.xota.xservo.sa)
+ v(xfe.xfb.vb) v(xfe.xfb.tm) v(xfe.por) v(xfe.porb) v(xfe.xpor.ramp)
tran 1m 600 0 50m uic
wrdata powerup.dat v(out) v(vdd) v(vref) v(xfe.vrefh) v(pbias) v(xfe.nbias) v(inp) v(inn)
+ v(xfe.xota.vg) v(xfe.xota.d1) v(xfe.xota.d2) v(xfe.xota.xcore.s) v(xfe.xota.xcore.qfg)
+ v(xfe.xota.xservo.state) v(xfe.xota.xservo.s2) v(xfe.xota.xservo.sa)
+ v(xfe.xfb.vb) v(xfe.xfb.tm) v(xfe.por) v(xfe.porb) v(xfe.xpor.ramp)
.endc
.end
