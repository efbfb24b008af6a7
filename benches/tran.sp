ember-bridge 20 Hz tone through the whole front end, from a supply ramp
vsupply vsupply 0 pwl(0 0 1m {vdd})
vidd vsupply vdd 0

* bridge: four 10k arms on their own excitation, 3 mV peak to peak split over the two output arms
* the tone starts at 0.2 s, after the power-on pulse, so that no sample of it is held on Cin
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

* 2 pF ADC sampling capacitor in two plates
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

* gear with a tight truncation tolerance; trapezoidal steps of a few ms released the power-on
* pulse too early and parked OUT on a rail that a 20 us step does not show
* chgtol of 0.1 fC: at the default 10 fC the truncation check ignores charges as large as the
* power-on switches move, and a step across POR's edge was taken with VREF at -0.7 V
* (doc/notes/charge_tolerance.rst)
.options method=gear trtol=1 abstol=1e-15 chgtol=1e-16

.control
save v(out) v(brp) v(bpi) v(brn) v(bni) i(vidd)
* the record runs 10 s from zero: after the tone starts the servo takes seconds to settle the
* offset that the tone's swing leaves at its sense pair, and a 2 s record read 4.6 % THD at ff,
* 0.65 V and 70 C where 10 s and 20 s records agree (doc/notes/transient_method.rst)
tran 0.2m 10 0 0.2m uic
let bridge = v(brp) - v(bpi) - v(brn) + v(bni)
wrdata tone.dat v(out) bridge

* supply current over the last four periods
let idd_avg = -1
meas tran idd_avg avg i(vidd) from=9.8 to=10
if idd_avg > 0
  let idd_na = 1e9*idd_avg
  echo "idd_na = $&idd_na"
end
.endc
.end
