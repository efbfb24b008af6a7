ember-bridge model block: the reference's noise at VREF
.include seed.spice
.include header.spice
.include sample.spice
.include cells.spice

vdd vdd 0 dc {vdd} ac 1
xref vdd 0 vref vrefh ember_ref

.control
op
noise v(vref) vdd dec 10 0.5 150
setplot previous
wrdata ref_noise.dat onoise_spectrum
.endc
.end
