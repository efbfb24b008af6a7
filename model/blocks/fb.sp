ember-bridge model block: the feedback network's capacitances, input currents and current noise
.include seed.spice
.include header.spice
.include sample.spice
.include cells.spice

* the network with every port on a source at mid-rail, the power-on ties released
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias ember_bias
vref vref 0 dc {vdd/2} ac 0
vout out 0 dc {vdd/2} ac 0
vbrp brp 0 dc {vdd/2} ac 0
vbrn brn 0 dc {vdd/2} ac 0
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
xfb brp brn inp inn out vref vdd pbias 0 0 vdd ember_fb

* each input's current as a voltage, for its noise
hinp ninp 0 vinp 1
hinn ninn 0 vinn 1

.control
save all @d.xfb.dinp[id] @d.xfb.dinn[id]
op
let mid = v(vdd)/2
let mid_low = mid - 0.12
let mid_high = mid + 0.03
set mid = "$&mid"
set mid_low = "$&mid_low"
set mid_high = "$&mid_high"

* capacitances at 20 Hz from the current that each port's source drives into the inputs
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
ac lin 1 20 20
let c_inp_total = imag(i(vinp))/(2*pi*20)
let c_inn_total = imag(i(vinn))/(2*pi*20)
echo "c_inp_total = $&c_inp_total"
echo "c_inn_total = $&c_inn_total"
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vbrp[acmag] = 1
alter @vbrn[acmag] = 1
ac lin 1 20 20
let c_in_p = imag(i(vinp))/(2*pi*20)
let c_in_n = imag(i(vinn))/(2*pi*20)
echo "c_in_p = $&c_in_p"
echo "c_in_n = $&c_in_n"
alter @vbrp[acmag] = 0
alter @vbrn[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 20 20
let c_f_p = imag(i(vinp))/(2*pi*20)
echo "c_f_p = $&c_f_p"
alter @vref[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 20 20
let c_f_n = imag(i(vinn))/(2*pi*20)
echo "c_f_n = $&c_f_n"
alter @vout[acmag] = 0

* currents out of each input against its level, the well diode's apart
dc vinp $mid_low $mid_high 2.5m
wrdata fb_inp.dat i(vinp) @d.xfb.dinp[id]
dc vinn $mid_low $mid_high 2.5m
wrdata fb_inn.dat i(vinn) @d.xfb.dinn[id]

* current noise into each input at a few levels below mid-rail
foreach shift -0.1 -0.075 -0.05 -0.025 0 0.025
  let level = $mid + $shift
  alter @vinp[dc] = $&level
  alter @vinn[dc] = $&level
  noise v(ninp) vbrp dec 5 0.5 150
  setplot previous
  wrdata fb_noise_inp_$shift onoise_spectrum
  noise v(ninn) vbrn dec 5 0.5 150
  setplot previous
  wrdata fb_noise_inn_$shift onoise_spectrum
end
.endc
.end
