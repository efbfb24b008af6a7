ember-bridge power-up from zero with a static bridge offset
vsupply vdd 0 pwl(0 0 1m {vdd})
vexcite excite 0 pwl(0 0 1m {vdd})

* the lower right arm sets the static offset between the bridge outputs to {offset}
rarm1 excite brp 10k
rarm2 brp 0 {10k*(0.5 + offset/vdd)/(0.5 - offset/vdd)}
rarm3 excite brn 10k
rarm4 brn 0 10k

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

* chgtol of 0.1 fC: at the default 10 fC the truncation check ignores charges as large as the
* power-on switches move, and a step across POR's edge was taken with VREF at -0.7 V
* (doc/notes/charge_tolerance.rst)
.options method=gear trtol=1 abstol=1e-15 chgtol=1e-16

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
