ember-bridge mismatch sample: output DC and 20 Hz gain after a supply ramp
vsupply vdd 0 pwl(0 0 1m {vdd})

* bridge and its 20 Hz tone
.include benches/bridge.inc
.include benches/tone.inc

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
.include benches/load.inc

.include benches/transient.inc

.control
save v(out) v(vdd) v(brp) v(bpi) v(brn) v(bni)
* 25 points a period are enough for the gain; the post reads OUT's DC against VDD/2 over the
* same last four periods. At 0 C the servo has settled the offset that the tone's swing leaves
* within 4 s and the record ends there; at 70 C it needs 8 s (doc/notes/bench_cpu_time.rst)
stop when time > 4
tran 2m 8 0 2m uic
let device_temp = @rarm1[temp]
if device_temp > 35
  delete all
  resume
end
let bridge = v(brp) - v(bpi) - v(brn) + v(bni)
wrdata tone.dat v(out) bridge v(vdd)
.endc
.end
