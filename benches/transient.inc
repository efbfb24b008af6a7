* gear with a tight truncation tolerance: trapezoidal steps of a few ms released the power-on
* pulse too early and parked OUT on a rail that a 20 us step does not show
* chgtol of 0.1 fC: at the default 10 fC the truncation check ignores charges as large as the
* power-on switches move, and a step across POR's edge was taken with VREF at -0.7 V (note
* "Charge tolerance of the transient benches")
.options method=gear trtol=1 abstol=1e-15 chgtol=1e-16
