ember-bridge recovery after a differential bridge step held for 0.3 s
vsupply vdd 0 pwl(0 0 1m {vdd})
vexc exc 0 pwl(0 0 1m {vdd})
rarm1 exc bpi 10k
rarm2 bpi 0 10k
rarm3 exc bni 10k
rarm4 bni 0 10k

* {step} across the bridge from 20 s to 20.3 s, split over the two output arms
vsigp brp bpi pwl(0 0 20 0 20.001 {step/2} 20.3 {step/2} 20.301 0)
vsign brn bni pwl(0 0 20 0 20.001 {-step/2} 20.3 {-step/2} 20.301 0)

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
save v(out) v(vdd)
tran 1m 300 0 50m uic
wrdata recover.dat v(out) v(vdd)
.endc
.end
