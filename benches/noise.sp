ember-bridge input-referred noise, 0.5 to 150 Hz
vdd vdd 0 {vdd}

* bridge, the reference source in one output arm
.include benches/bridge.inc
vsigp brp bpi dc 0 ac 1
vsign brn bni dc 0

.include cells/ember_ota.spice
.include cells/ember_frontend.spice
xfe vdd 0 brp brn out vref pbias inp inn ember_frontend
.include benches/load.inc

* shot noise of the pair's junctions on each input well, which BSIM4 leaves out; the well's
* diode to substrate carries its own shot noise in ngspice, so it is not counted here again
* (doc/notes/noise_diode_shot.rst)
* each resistor sits on an isolated node and drives a 10 nS transconductor into an input node,
* so it adds noise only; its value is set from the operating point below
rshotp nshotp 0 1m temp=26.85
gshotp 0 inp nshotp 0 10n
rshotn nshotn 0 1m temp=26.85
gshotn 0 inn nshotn 0 10n

* the pair's junctions on each input well, one device with the drawn source and drain areas of
* its side, held at the core's own terminal voltages by sensing sources; it loads nothing, and
* the drawn core's devices have no names to probe
bjps jps 0 v=v(xfe.xota.xcore.s)
bjpd jpd 0 v=v(xfe.xota.d2)
bjpg jpg 0 v=v(xfe.xota.vg)
bjpw jpw 0 v=v(inp)
xjp jpd jpg jps jpw sky130_fd_pr__pfet_01v8_lvt w=320 l=2 as=46.4 ad=52.2 ps=329.28 pd=370.44
bjns jns 0 v=v(xfe.xota.xcore.s)
bjnd jnd 0 v=v(xfe.xota.d1)
bjng jng 0 v=v(xfe.xota.vg)
bjnw jnw 0 v=v(inn)
xjn jnd jng jns jnw sky130_fd_pr__pfet_01v8_lvt w=320 l=2 as=46.4 ad=52.2 ps=329.28 pd=370.44

* start the DC solution at mid-rail on the nets that the TOhm stacks hold; this helps the
* Newton and gmin steps, and the post refuses a point that only ngspice's transient op found
.nodeset v(vref)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(out)={vdd/2} v(xfe.xota.xservo.state)={vdd/2}

.control
op
let ijp = abs(@m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibs]) + abs(@m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibd])
let ijn = abs(@m.xjn.msky130_fd_pr__pfet_01v8_lvt[ibs]) + abs(@m.xjn.msky130_fd_pr__pfet_01v8_lvt[ibd])
let ij_fa = 1e15*(ijp + ijn)
echo "junction_fa = $&ij_fa"

* 2qI through 4kT R g^2 with T = 300 K and g = 10 nS
let rp = 2*1.602177e-19*ijp/(4*1.380649e-23*300*1e-16)
let rn = 2*1.602177e-19*ijn/(4*1.380649e-23*300*1e-16)
set rshot_p = $&rp
set rshot_n = $&rn

* device noise alone
noise v(out) vsigp dec 20 0.5 150
let irn_device_uv = 1e6*inoise_total
echo "irn_device_uv = $&irn_device_uv"

alter rshotp = $rshot_p
alter rshotn = $rshot_n
noise v(out) vsigp dec 20 0.5 150
let irn_uv = 1e6*inoise_total
echo "irn_uv = $&irn_uv"
setplot previous
wrdata noise_density.dat inoise_spectrum
.endc
.end
