ember-bridge model block: one mismatch sample of the core's offset and 20 Hz gain
.include seed.spice
.include header.spice
.include sample.spice
.include cells.spice
.include ota_open.inc

.control
op
let out_error_mv = 1000*(v(out) - v(vdd)/2)
let state_mv = 1000*(v(xota.xservo.state) - v(vref))
echo "out_error_mv = $&out_error_mv"
echo "state_mv = $&state_mv"
ac lin 1 20 20
wrdata sample_inn.dat v(out) v(inn)
alter @vsig[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 20 20
wrdata sample_inp.dat v(out) v(inp)
.endc
.end
