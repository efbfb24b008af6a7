ember-bridge 20 Hz tone through the whole front end, from a supply ramp
vsupply vsupply 0 pwl(0 0 1m {vdd})
vidd vsupply vdd 0

* bridge and its 20 Hz tone
.include benches/bridge.inc
.include benches/tone.inc

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
.include benches/load.inc

.include benches/transient.inc

.control
save v(out) v(brp) v(bpi) v(brn) v(bni) i(vidd)
* the record runs 10 s from zero: after the tone starts the servo takes seconds to settle the
* offset that the tone's swing leaves at its sense pair, and a 2 s record read 4.6 % THD at ff,
* 0.65 V and 70 C where 10 s and 20 s records agree (doc/notes/transient_method.rst)
* a maximum step of 0.5 ms, 100 points a period, reads the gain and THD of the 0.2 ms step
* that the bench used before within 0.001 dB and 1 % of the THD (doc/notes/bench_cpu_time.rst)
tran 0.5m 10 0 0.5m uic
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
