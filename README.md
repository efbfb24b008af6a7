# ember-bridge

ember-bridge is the AC-coupled readout front end for a piezoresistive pulse and strain bridge on a
coin-cell sensor chip, in SKY130 at transistor level. A bulk-driven, self-cascode two-stage OTA
closes a capacitive feedback loop of 40 dB around the bridge and drives a 2 pF ADC sampling
capacitor, from 0.65 V to 1.0 V and 0 C to 70 C.

```
                      VDD (0.65 to 1.0 V)
  bridge
  BRP --||-- INP --------+------------------------------------+
        Cin  |  Cf || stack to VREF          ember_ota         |
             |  replica bias to VREF   bulk-driven pfet pair    |
  BRN --||-- INN --------+  replica gate loop at VG,            +--- OUT --- 2 pF ADC load
        Cin  |  Cf || stack to OUT     self-cascode loads,      |
                                       class-AB output, Cc,     |
                                       output DC servo          |
                        +-------------------------------------+
  ember_bias: PBIAS, NBIAS (10 nA unit)        ember_ref: VREF = VDD/2, VREFH = 0.56 VDD
  ember_por: POR, PORB (power-on pulse: INN to OUT, INP to VREF, servo state to VREF)
```

## Blocks

| Block | File | Function |
|---|---|---|
| ember_bias | cells/ember_bias.spice | beta multiplier, K = 8, 6.7 MOhm of res_xhigh_po, start-up; PBIAS is the 10 nA unit |
| ember_ref | cells/ember_ref.spice | 200 MOhm res_xhigh_po string, VREF = VDD/2 and VREFH, about 5 pF of MIM on each tap |
| ember_por | cells/ember_por.spice | power-on pulse from the supply ramp, 22 to 40 ms, no current once released |
| ember_ota_core | cells/ember_ota_core.spice | bulk-driven pair and tail, self-cascode loads, class-AB output with its floating gate, Cc |
| ember_ota_vgloop | cells/ember_ota_vgloop.spice | replica gate loop that sets the pair's gate VG |
| ember_ota_servo | cells/ember_ota_servo.spice | output DC servo: a bias-timed integrator on OUT against VREF, steering a correction current between the first stage's nodes D1 and D2 |
| ember_fb | cells/ember_fb.spice | Cin about 29 pF, Cf about 270 fF, pseudo-resistor stacks, input bias from VREF set by a replica of the input wells' leakage, power-on ties, input-well diodes |
| ember_ota | cells/ember_ota.spice | joins the core, the gate loop and the servo |
| ember_frontend | cells/ember_frontend.spice | top level |

The configuration lists the leaf blocks; the decks include ember_ota.spice and ember_frontend.spice
for the levels above.

| Block | Ports |
|---|---|
| ember_frontend | VDD VSS BRP BRN OUT VREF PBIAS INP INN (INP and INN as probe points only) |
| ember_ota | VDD VSS INP INN OUT PBIAS NBIAS VREF VREFH POR PORB |
| ember_ota_core | VDD VSS INP INN OUT PBIAS VG D1 D2 PORB |
| ember_ota_vgloop | VDD VSS VGO VGI PBIAS NBIAS VREF VREFH |
| ember_ota_servo | VDD VSS SENSE VREF PBIAS D1 D2 POR |
| ember_fb | BRP BRN INP INN OUT VREF VDD PBIAS VSS POR PORB |
| ember_por | VDD VSS PBIAS POR PORB |
| ember_bias | VDD VSS PBIAS NBIAS |
| ember_ref | VDD VSS VREF VREFH |

VDD and PBIAS on ember_fb feed the replica's floor; POR and PORB carry the power-on pulse to the
ties on INN and INP, the servo's state and the class-AB gate.

### DC path

Every high-impedance node takes its DC from a bias current or a driven node. The servo is one
integrator: a gate-driven sense doublet on OUT and VREF whose tails are the PBIAS unit divided to
about 1.3 pA (tt), into a 40 pF MIM state node, and a bulk-driven correction pair, its wells on the
state and VREF, that steers about 1.4 nA between D1 and D2. The power-on pulse ties INN to OUT and
INP to VREF, holds the state at VREF and ties the class-AB gate to PBIAS for 22 to 40 ms after the
supply ramp, so OUT starts at VREF plus the OTA's offset. Each input has a bias path to VREF of
1.3 times its well's leakage, with a floor from PBIAS that keeps it under 1e13 Ohm near 0 C. Every
well sits on a driven node; the half of the INN stack at OUT has its well on OUT.

The n-well to substrate diodes use the project model in cells/ember_nwell.model, typed in from the
kit's ps2nw card. Every deck runs at `gmin=1e-15` (doc/gmin_check.rst), and the long transient
records use `method=gear trtol=1 abstol=1e-15` (doc/notes/transient_method.rst).

## Layout

The OTA core, the block that holds the matching, is drawn by layout/ember_ota_core.py with
klayout.db and is simulated from its extracted netlist in every bench; the other blocks are
still schematics. The input pair is a cross-quad of four n-well islands (INN, INP over INP, INN),
each island 16 fingers of w = 10 um, l = 2 um with the drains on the outer strips and poly
dummies beside each row, and each well tied to its input by its own n-tap strip. The
self-cascode loads are interdigitated in one substrate ring with the output nfets below them,
and Cc and the floating gate's capacitor sit side by side at the lower left.

![ember_ota_core](doc/ember_ota_core.png)

| Figure | Value |
|---|---|
| Size | 102.80 x 68.87 um, 7079 um2 (ember_ota_core.area_um2) |
| Wiring capacitance, extracted | 1054 fF (ember_ota_core.wiring_fF) |
| Input well, each side | two islands of 37.29 x 10.92 um, 814 um2 |
| Input pair junctions, each side | S 46.4 um2, D 52.2 um2 |

signoff/ember_ota_core.toml holds the core alone: DRC in the kit's KLayout deck and Magic's
rules, LVS by netgen, capacitance-only extraction, and one row on the extracted core,
core_gain, its open-loop gain at 20 Hz into the 2 pF load with its own bias, reference and gate
loop (benches/core.sp), at least 55 dB, a loop gain of 5 with the feedback factor of 1/112.
The core's estimated wire loads are gone from its schematic, and its PBIAS well's diode to
substrate sits in ember_bias, because Magic extracts no well diode. The input wells' diodes in
ember_fb take the drawn areas. Magic's netlist has 96 fF from each input to VSS, which includes
the wells' capacitance that these diodes also carry, so part of it is counted twice; 96 fF
against Cin of 29 pF moves the gain by under 0.03 dB. The noise bench sizes its
junction shot-noise injector from a replica of the drawn pair's junctions held at the core's own
node voltages, since the extracted devices have no names to probe.

## Results

The extracted columns come from the sign-off run of `.ci/run` on a clean clone of revision
bd47819, 2026-12-25 (`signoff run signoff/ember_bridge.toml`), with the OTA core simulated from
its extracted netlist and every other block from its schematic. The schematic columns come from
`signoff sim signoff/ember_bridge.toml tran ac noise loop loop_replica loop_servo startup
--corner tt,slow_cold,fast_hot --schematic --samples 0` on the same revision, in which the core
is its schematic without estimated wire loads; the mismatch, powerup and recover benches were not
run on the schematic. Corners are those of the locked limits (tt: 0.8 V, 27 C; slow_cold: ss,
0.65 V, 0 C, res and cap high; fast_hot: ff, 1.0 V, 70 C, res and cap low). THD is at 0.65 V and
yield at slow_cold and 0.65 V, at the temperature shown; source_bulk is the worse of 0.65 V and
1.0 V; power_on_settling is the worst of -10 and +10 mV bridge offset at 0 and 70 C.

| Row | Limit | extracted tt | extracted slow_cold | extracted fast_hot | schematic tt / slow_cold / fast_hot | Status |
|---|---|---|---|---|---|---|
| function_tt: 20 Hz tone gain, tran, dB | 39 to 41 | 40.53 | | | 40.68 (tt) | met |
| function: 20 Hz tone gain, tran, dB | 39 to 41 | 40.53 | 39.47 | 40.66 | 40.68 / 39.76 / 40.66 | met |
| gain: midband gain, ac, dB | 39 to 41 | 40.54 | 39.52 | 40.66 | 40.69 / 39.83 / 40.66 | met |
| f_low: lower -3 dB corner, Hz | at most 0.3 | 0.150 | 0.101 | 0.199 | 0.153 / 0.107 / 0.199 | met |
| f_high: upper -3 dB corner, Hz | at least 150 | 298 | 228 | 412 | 320 / 237 / 448 | met |
| source_bulk: pair source above input, mV | at most 100 | 62.4 | 63.1 | 74.3 | 60.4 / 59.7 / 74.1 | met |
| noise: input-referred, 0.5 to 150 Hz, uV | at most 50 | 15.4 | 16.1 | 21.0 | 15.4 / 16.0 / 20.9 | met |
| thd at 0 C, % | at most 1 | 0.54 | 0.54 | 0.42 | 0.61 / 0.63 / 0.46 | met |
| thd at 70 C, % | at most 1 | 0.40 | 0.67 | 0.98 | 0.42 / 0.73 / 0.98 | met |
| phase_margin: main loop, 2 pF load, deg | at least 55 | 92.4 | 99.5 | 92.0 | 91.3 / 97.0 / 92.0 | met |
| startup: bias at 90 % after 1 ms ramp, ms | at most 20 | 0.63 | 0.97 | 0.49 | 0.63 / 0.97 / 0.50 | met |
| yield at 0 C | at least 0.9 | | 0.95 (38 of 40) | | not run | met |
| yield at 70 C | at least 0.9 | | 0.925 (37 of 40) | | not run | met |
| supply_current at 0.8 V, 27 C, nA | at most 200 | 118.7 | | | 118.7 (tt) | met |
| model_noise: model against transistors | at most 15 % | | | | | pending: no model yet |
| low_supply (stretch): gain at 0.55 V, dB | 39 to 41 | | 36.69 | | 37.02 at slow_cold | missed; a stretch row gates nothing |
| replica_phase_margin (project), deg | at least 55 | 64.9 | 68.7 | 65.5 | 65.6 / 69.3 / 66.2 | met |
| servo_phase_margin (project), deg | at least 45 | 85.5 | 90.1 | 41.4 | 85.7 / 90.1 / 41.3 | missed at fast_hot, pending |
| servo_crossing (project), Hz | 0.09 to 0.15 | 0.163 | 0.103 | 0.310 | 0.165 / 0.107 / 0.309 | missed, out of reach after three attempts (pending) |
| f_low_min (project), Hz | at least 0.05 | 0.150 | 0.101 | 0.199 | 0.153 / 0.107 / 0.199 | met |
| output_dc (project), mV | within 60 | 2.3 | 7.1 | 3.7 | 2.3 / 6.6 / 3.7 | met |
| stack_junction (project), pA | at most 10 | 0.0015 | 0.0007 | 0.127 | 0.0015 / 0.0007 / 0.127 | met |
| power_on_settling (project), s | at most 3 | 0.0053 | 0.0058 | 0.0045 | not run | met |
| recover (project, stretch) at 2 mV / 20 mV, s | at most 3 | 0.0009 / 0.66 | 0.0011 / 0.0019 | 0.61 / 2.89 | not run | met; gates nothing |

The core's own configuration, signoff/ember_ota_core.toml, passes DRC, LVS and its row core_gain
on the extracted core: 62.2 dB at tt, 55.4 dB at slow_cold and 64.1 dB at fast_hot, at least
55 dB (`signoff run signoff/ember_ota_core.toml`, same day).

The sign-off run ends in SIGNOFF OPEN: what fails stands in signoff/pending with its reason. Read
with it:

- Drawing the core changed three things. The pair's source junctions, which the schematic had
  left without sidewalls, now set the input nodes' resistance at 70 C, so the servo's margin at
  fast_hot fell under its 45 degrees (doc/notes/servo_margin_drawn_junctions.rst). The
  extracted core's gain at 20 Hz at slow_cold is 55.4 dB, against 56.9 dB for the schematic
  before it was drawn (core bench), which Cf of 11.17 um makes up for
  (doc/notes/yield_drawn_core.rst). And the dummies of the first drawing shifted junction
  leakage between the inputs (doc/notes/pair_dummies.rst), which the poly dummies removed.
- Mismatch samples at slow_cold and 0 C that ended with OUT far from mid-rail had gone to the
  rail inside the power-on pulse, when the ties could not make INN follow VREF's rise; the ties
  are four times wider (doc/notes/power_on_ties.rst), and yield is met at 0 and 70 C.
- The servo's crossing follows its bias current, the state capacitor and the main loop's noise
  gain, and spreads by about three over the corners, so it cannot sit inside 0.09 to 0.15 Hz
  everywhere (doc/notes/servo_crossing.rst). The lower corner it sets meets both of its rows.
- The crossings of the specification's ranges outside these corners are recorded in
  doc/crossings.rst; fs at 0.65 V fails several rows, and THD at sf, 0.65 V, 70 C is 1.21 %;
  both stand in signoff/pending.
- Other printed figures (ac bench, extracted core): the servo's state sits -0.5 mV (tt),
  37.6 mV (slow_cold) and -12.3 mV (fast_hot) from its midpoint; its sense tail is 0.88 pA at
  slow_cold and 1.81 pA at fast_hot; the input bias resistance from the bias devices'
  conductance is 10,500 GOhm at slow_cold; the power-on pulse ends 22.6 ms (fast_hot) to 40.5 ms
  (slow_cold) after the start of the supply ramp (startup bench, por_ms).

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 kit, ngspice and signoff
installed, and run the work:

```
make sim          # the whole front end on transistors, 20 Hz tone, typical corner
make test         # known-answer tests of the measurement scripts, then signoff run
```

`make sim CORNER=slow_cold VDD=0.65 TEMP=0` selects another corner and conditions (corner names
are those of signoff/ember_bridge.limits.toml: tt, slow_cold, fast_hot). `make yield` runs the 40
fixed-seed mismatch samples at the slow corner at 0 C and 70 C, `make powerup CORNER=...` the
power-up bench at one corner, and `make gmin-check` repeats the recorded run of
doc/gmin_check.rst. `make layout` draws the OTA core into build/gds/ember_ota_core.gds,
`make extract` runs DRC, LVS, extraction and the core's own row on it (`signoff run
signoff/ember_ota_core.toml`), `make layout-png` redraws doc/ember_ota_core.png from the GDS, and
`make crossings` runs the benches at the crossings of doc/crossings.rst, outside CI. The targets
`make model` and `make datasheet` are not built yet and fail with a message.

The Python packages are in requirements.txt (numpy, scipy, matplotlib, pytest, klayout).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part
of this repository. `make test` runs `signoff run` on each configuration in signoff/. Its last line
decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason, and that list is printed by CI.

The locked limits are signoff/ember_bridge.limits.toml, an equal copy of the project's lock. The
configuration signoff/ember_bridge.toml adds the benches and the project's own rows:

| Row | Figure | Limit | Why |
|---|---|---|---|
| replica_phase_margin | loop_replica.replica_pm_deg | at least 55 deg | the replica gate loop, broken at VG |
| servo_phase_margin | loop_servo.servo_pm_deg | at least 45 deg | the servo loop, broken at the servo's sense input with the main loop closed |
| servo_crossing | loop_servo.servo_ugf_hz | 0.09 to 0.15 Hz | the servo's crossing, which sets the lower corner |
| f_low_min | ac.f_low_hz | at least 0.05 Hz | recovery from overload at 0 C |
| output_dc | ac.out_dc_mv | within 60 mV | OUT's DC against VDD/2 with the servo settled |
| stack_junction | ac.stack_vref_pa | at most 10 pA | current from the INN stack into VREF with OUT swept from rail to rail |
| power_on_settling | powerup.settle_s | at most 3 s | time after a 1 ms ramp from which OUT stays within 60 mV of VDD/2 to the end of a 600 s record, bridge offset -10 and +10 mV, 0 and 70 C |
| recover (stretch) | recover.recover_s | at most 3 s | time to return within 60 mV after a 2 mV or 20 mV bridge step held 0.3 s |

The powerup post fails a record that ends early and any of 21 saved nodes (every loop's state
and every teraohm node) more than 0.1 V outside the rails. The main loop bench breaks OUT with
the feedback network, the load and the servo's sense input on the far side, and reads the phase
from 20 Hz (doc/notes/loop_benches.rst). The ac bench also prints servo_state_mv, the servo
state's DC against its midpoint, vin_dc_mv, the stacks' largest sag and rb_gohm, the input bias
resistance from the bias devices' conductance.

Three planted faults are patches applied to a copy of the project. The two circuit faults change
the core's schematic and its layout script alike, so the copy's drawn core still matches and its
extraction is what the benches simulate.

| Fault | Slip | Aimed at | Caught |
|---|---|---|---|
| tests/faults/well_to_source.patch | the INP device's wells tied to its own source, as in a gate-driven cell | spec:function_tt | yes |
| tests/faults/miller_node.patch | Cc returned to D1, the mirror's diode node | spec:phase_margin | no, listed in signoff/pending |
| tests/faults/merged_wells.patch | the upper INN and INP well islands drawn touching | lvs of ember_ota_core | yes |

With Cc on D1 the main loop gain's phase leads by about 94 degrees at its crossing, the loop post
refuses to call that a margin, and signoff does not count a row with no value as caught; the
midband gain in the ac bench does not move, and the 10 s tran record of function_tt with the loop
oscillating did not finish in 25 minutes (schematic, revision 6819c94).

## Documents

doc/design_review.rst is the design review table, with the test or run that covers each
finding. doc/crossings.rst records the benches run at the crossings of the specification's
ranges, outside CI. doc/notes/ holds one note for each design failure met, with its cause and
fix, and doc/attempts/ the records of the attempts behind each row that stays missed.
doc/ember_ota_core.png is written from the GDS by layout/render.py (`make layout-png`).
