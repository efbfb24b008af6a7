bias start-up after a 1 ms supply ramp

.include cells/ember_ota.spice
.include cells/ember_frontend.spice

* supply ramp
vsupply supply 0 pwl(0 0 1m {vdd})
rsupply supply vdd 10
vidd vdd vddcore 0

* bridge on its own excitation, out of idd
.include benches/bridge.inc

xfrontend vddcore 0 bpi bni out vref pbias inp inn ember_frontend
.include benches/load.inc

* copy of the unit current
xprobe probe pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
vprobe probe 0 0

.control
save i(vprobe) i(vidd) v(vdd) v(xfrontend.por)
* 100 ms, so that the power-on pulse has ended at every corner
tran 20u 100m 0 20u uic

* every result is preset, because a failed measure leaves its vector untouched
let probe_end = -1
meas tran probe_end find i(vprobe) at=100m
let i_final_na = probe_end*1e9
echo "i_final_na = $&i_final_na"

let supply_end = -1
meas tran supply_end find i(vidd) at=100m
let idd_na = supply_end*1e9
echo "idd_na = $&idd_na"

* no t90 for a bias that never starts
if i_final_na ge 5
  let level = 0.9*probe_end
  set level90 = "$&level"
  let cross_time = -1
  meas tran cross_time when i(vprobe)=$level90 rise=1
  if cross_time gt 0
    let t90_ms = cross_time*1e3
    echo "t90_ms = $&t90_ms"
  end
end

* release of the power-on pulse: the last fall of POR through VDD/2
let por_fall = -1
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
set half_vdd = "$&half"
meas tran por_fall when v(xfrontend.por)=$half_vdd fall=last
if por_fall gt 0
  let por_ms = por_fall*1e3
  echo "por_ms = $&por_ms"
end
.endc

.end
