ember-bridge model block: the core's open-loop response, input noise and input-well currents
.include seed.spice
.include header.spice
.include sample.spice
.include cells.spice
.include ota_open.inc

* the pair's junctions on each input well, one device with the drawn source and drain areas of
* its side, held at the core's own terminal voltages by sensing sources, as in the noise bench
bjps jps 0 v=v(xota.xcore.s)
bjpd jpd 0 v=v(xota.d2)
bjpg jpg 0 v=v(xota.vg)
bjpw jpw 0 v=v(inp)
xjp jpd jpg jps jpw sky130_fd_pr__pfet_01v8_lvt w=320 l=2 as=46.4 ad=52.2 ps=329.28 pd=370.44
bjns jns 0 v=v(xota.xcore.s)
bjnd jnd 0 v=v(xota.d1)
bjng jng 0 v=v(xota.vg)
bjnw jnw 0 v=v(inn)
xjn jnd jng jns jnw sky130_fd_pr__pfet_01v8_lvt w=320 l=2 as=46.4 ad=52.2 ps=329.28 pd=370.44

.control
op
let mid = v(vdd)/2
set mid = "$&mid"
let out_error_mv = 1000*(v(out) - v(vdd)/2)
let state_mv = 1000*(v(xota.xservo.state) - v(vref))
let d1_v = v(xota.d1)
let d2_v = v(xota.d2)
echo "out_error_mv = $&out_error_mv"
echo "state_mv = $&state_mv"
echo "d1_v = $&d1_v"
echo "d2_v = $&d2_v"

* open-loop responses from INN, from INP and from a current into D2
ac dec 10 0.1 1meg
wrdata ota_inn.dat v(out) v(inn) i(vinn)
alter @vsig[acmag] = 0
alter @vinp[acmag] = 1
ac dec 10 0.1 1meg
wrdata ota_inp.dat v(out) v(inp) i(vinp)

* input capacitance with both inputs moving together, as they do in the closed loop
alter @vsig[acmag] = 1
ac lin 1 20 20
wrdata ota_common.dat i(vinp) i(vinn)
alter @vsig[acmag] = 0
alter @vinp[acmag] = 0
alter @id2[acmag] = 1
ac dec 10 0.1 1meg
wrdata ota_d2.dat v(out)
alter @id2[acmag] = 0
alter @vsig[acmag] = 1

* input-referred voltage noise, with both inputs on ideal sources
noise v(out) vsig dec 10 0.5 150
setplot previous
wrdata ota_noise.dat inoise_spectrum

* the pair's junction currents on each input well at levels about mid-rail, INN following INP
* through the DC loop; they are read from the replicas, because at 0 C the current of the source
* on INP is below the operating point's current tolerance. Single operating points, because a dc sweep of this loop fell back to gmin stepping at
* every point and took a minute and a half
foreach shift -0.1 -0.08 -0.06 -0.045 -0.03 -0.015 0 0.02
  let level = $mid + $shift
  alter @vinp[dc] = $&level
  op
  let p_source = @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibs]
  let p_drain = @m.xjp.msky130_fd_pr__pfet_01v8_lvt[ibd]
  let n_source = @m.xjn.msky130_fd_pr__pfet_01v8_lvt[ibs]
  let n_drain = @m.xjn.msky130_fd_pr__pfet_01v8_lvt[ibd]
  echo "well: $shift $&p_source $&p_drain $&n_source $&n_drain"
end
.endc
.end
