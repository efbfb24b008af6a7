ember-bridge small-signal response from the bridge
vdd vdd 0 {vdd}

* bridge, the signal in series with each output arm
.include benches/bridge.inc
vsigp brp bpi dc 0 ac 0.5
vsign brn bni dc 0 ac 0.5 180

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
.include benches/load.inc

* start the DC solution at mid-rail on the nets that the TOhm stacks hold; this helps the
* Newton and gmin steps, and the post refuses a point that only ngspice's transient op found
.nodeset v(vref)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2} v(xfe.xota.xservo.state)={vdd/2}

.control
op
let vin_low = v(inp) - (v(inp) gt v(inn))*(v(inp) - v(inn))
let vsb_mv = 1000*(v(xfe.xota.xcore.s) - vin_low)
let vg_mv = 1000*v(xfe.xota.vg)
let vin_dc_mv = 1000*((v(inp) + v(inn))/2 - v(vref))
let out_dc_mv = 1000*(v(out) - v(vdd)/2)
echo "vsb_mv = $&vsb_mv"
echo "vg_mv = $&vg_mv"
echo "vin_dc_mv = $&vin_dc_mv"
echo "out_dc_mv = $&out_dc_mv"

* VREF against VDD/2: the reference's own offset and the drop of any leakage into VREF, about
* 50 MOhm at 70 C (doc/notes/vref_leakage.rst)
let vref_mv = 1000*(v(vref) - v(vdd)/2)
echo "vref_mv = $&vref_mv"

* largest DC drop along each feedback stack, against the straight line between its ends
let sag_p = 0
let sag_n = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let dev = abs(v(xfe.xfb.xstackp.n$k) - v(inp) - (v(vref) - v(inp))*$k/16)
  let sag_p = (dev gt sag_p)*dev + (dev le sag_p)*sag_p
  let dev = abs(v(xfe.xfb.xstackn.n$k) - v(inn) - (v(out) - v(inn))*$k/16)
  let sag_n = (dev gt sag_n)*dev + (dev le sag_n)*sag_n
end
let stack_inp_sag_mv = 1000*sag_p
let stack_inn_sag_mv = 1000*sag_n
echo "stack_inp_sag_mv = $&stack_inp_sag_mv"
echo "stack_inn_sag_mv = $&stack_inn_sag_mv"

* servo state against its midpoint; the servo senses OUT at its gates, so OUT's own error is
* out_dc_mv
let servo_state_mv = 1000*(v(xfe.xota.xservo.state) - v(vref))
echo "servo_state_mv = $&servo_state_mv"

* the servo's sense tail against its state node's leakage, the difference of the currents that
* the two mirrors put on the state; the tail should be ten times the leakage at 70 C
let servo_tail_pa = 1e12*@m.xfe.xota.xservo.xtc.msky130_fd_pr__pfet_01v8[id]
let servo_leak_pa = 1e12*abs(@m.xfe.xota.xservo.xpo.msky130_fd_pr__pfet_01v8[id] - @m.xfe.xota.xservo.xno1.msky130_fd_pr__nfet_01v8_lvt[id])
echo "servo_tail_pa = $&servo_tail_pa"
echo "servo_leak_pa = $&servo_leak_pa"

* input bias resistance, the three bias devices on INP in parallel
let rb_gohm = 1e-9/(@m.xfe.xfb.xbp1.msky130_fd_pr__pfet_01v8[gds] + @m.xfe.xfb.xbp2.msky130_fd_pr__pfet_01v8[gds] + @m.xfe.xfb.xbp3.msky130_fd_pr__pfet_01v8[gds])
echo "rb_gohm = $&rb_gohm"

ac dec 20 1u 100k
wrdata ac.dat v(out)

.endc
.end
