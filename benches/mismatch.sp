ember-bridge mismatch sample: output DC and 20 Hz gain after a supply ramp
vsupply vdd 0 pwl(0 0 1m {vdd})

vexc exc 0 pwl(0 0 1m {vdd})
rarm1 exc bpi 10k
rarm2 bpi 0 10k
rarm3 exc bni 10k
rarm4 bni 0 10k
vsigp brp bpi dc 0 sin(0 0.75m 20 0.2)
vsign brn bni dc 0 sin(0 0.75m 20 0.2 0 180)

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
save v(out) v(vdd) v(brp) v(bpi) v(brn) v(bni)
* 100 points a period are enough for the gain; the post reads OUT's DC against VDD/2 over the
* same last four periods
tran 0.5m 8 0 0.5m uic
let bridge = v(brp) - v(bpi) - v(brn) + v(bni)
wrdata tone.dat v(out) bridge v(vdd)
.endc
.end
