ember-bridge recovery after a differential bridge step held for 0.3 s
vsupply vdd 0 pwl(0 0 1m {vdd})
.include benches/bridge.inc

* {step} across the bridge from 20 s to 20.3 s, split over the two output arms
vsigp brp bpi pwl(0 0 20 0 20.001 {step/2} 20.3 {step/2} 20.301 0)
vsign brn bni pwl(0 0 20 0 20.001 {-step/2} 20.3 {-step/2} 20.301 0)

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
.include benches/load.inc

.include benches/transient.inc

.control
save v(out) v(vdd)
tran 1m 300 0 50m uic
wrdata recover.dat v(out) v(vdd)
.endc
.end
