ember-bridge model block: the servo's transconductances, state capacitance and offset
.include seed.spice
.include header.spice
.include sample.spice
.include conditions.spice
.include cells.spice

* the servo with its sense input, VREF and the first stage's outputs on sources, and its state
* held by a source of its own; d_level is D1 and D2 from the OTA block
vdd vdd 0 {vdd}
xbias vdd 0 pbias nbias ember_bias
vref vref 0 {vdd/2}
vsense sense 0 {vdd/2}
vd1 d1 0 {d_level}
vd2 d2 0 {d_level}
vpor por 0 0
xservo vdd 0 sense vref pbias d1 d2 por ember_ota_servo
vstate hold 0 dc {vdd/2} ac 0
rstate hold xservo.state 1

.control
op
let mid = v(vdd)/2
let state_low = 0.05
let state_high = v(vdd) - 0.05
let sense_low = mid - 0.1
let sense_high = mid + 0.1
set state_low = "$&state_low"
set state_high = "$&state_high"
set sense_low = "$&sense_low"
set sense_high = "$&sense_high"

* correction current, D2 against D1, as the state moves from rail to rail; coarse steps,
* because each point of a dc sweep of this block starts a gmin stepping at the cold corners
dc vstate $state_low $state_high 25m
wrdata servo_correction.dat i(vd1) i(vd2)

* current into the state as the sense input moves, the state at mid-rail
dc vsense $sense_low $sense_high 5m
wrdata servo_sense.dat i(vstate)

* capacitance of the state node
alter @vstate[acmag] = 1
ac lin 1 0.01 0.01
let c_state = imag(i(vstate))/(2*pi*0.01)
echo "c_state = $&c_state"

* the state's own swing: released, with the sense input 0.1 V to either side of VREF
alter rstate = 1e18
alter @vsense[dc] = $sense_high
op
let state_high = v(xservo.state)
echo "state_high = $&state_high"
alter @vsense[dc] = $sense_low
op
let state_low = v(xservo.state)
echo "state_low = $&state_low"
.endc
.end
