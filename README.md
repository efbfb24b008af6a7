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
| ember_fb | cells/ember_fb.spice | Cin about 29 pF, Cf about 270 fF, pseudo-resistor stacks, input bias from VREF set by a replica of the input wells' leakage, power-on ties with the replica bias of the tie from OUT (ember_fb_tiebias), input-well diodes |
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
supply ramp. The tie from OUT is an nfet and a pfet whose gates sit one replica VGS from VREF,
about 10 GOhm near balance: with Cin and Cf it leaves a loop that crosses where Cf alone feeds
back, as the main loop does. Away from balance it turns on exponentially, so INN follows VREF's
rise, and an nfet in series holds its current for OUT above TM to about 0.14 nA, so that a large
swing cannot turn it into a switch of a few MOhm (doc/notes/power_on_loop.rst). OUT leaves the
pulse at VREF plus the OTA's offset, plus up to some tens of mV at the cold corners, where INN
still follows VREF's last creep through the tie, and the servo takes that up. Each input has a bias path to VREF of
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

The table below is written by scripts/datasheet.py (`make datasheet`) from the sign-off run that
it names, with the OTA core simulated from its extracted netlist and every other block from its
schematic. The corners are those of the locked limits: tt (0.8 V, 27 C), slow_cold (ss, 0.65 V,
0 C, passives high), fast_hot (ff, 1.0 V, 70 C, passives low), sf_hot (sf, 0.65 V, 70 C) and
fs_cold (fs, 0.65 V, 0 C). Each figure is the worst over the row's corners and conditions; the
datasheet, doc/datasheet.md, gives the pins, the operating conditions and the main curves beside
it. Rows whose figure comes from the model are tagged model.

<!-- results: written by scripts/datasheet.py -->

| Row | Limit | Worst | Where | Source | Status | Run |
|---|---|---|---|---|---|---|
| 20 Hz tone gain, bridge to ADC load, transient, typical (function_tt) | at least 39, at most 41 dB | 40.533 dB | tt | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| 20 Hz tone gain, bridge to ADC load, transient (function) | at least 39, at most 41 dB | 37.583 dB | fs_cold | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Midband gain at 20 Hz (gain) | at least 39, at most 41 dB | 37.39 dB | fs_cold | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Lower -3 dB corner (f_low) | at most 0.3 Hz | 0.19936 Hz | fast_hot | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Upper -3 dB corner (f_high) | at least 150 Hz | 228.07 Hz | slow_cold | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Input pair common source above the input common mode, at either end of the supply range (source_bulk) | at most 100 mV | 74.894 mV | sf_hot vdd=1.0 | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Input-referred noise, 0.5 to 150 Hz (noise) | at most 50 uV | 19.451 uV | fast_hot | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| THD at 300 mV peak-to-peak out, 20 Hz, 0.65 V (thd) | at most 1 % | 12.665 % | fs_cold temp=70 vdd=0.65 | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Loop phase margin with the 2 pF ADC load (phase_margin) | at least 55 deg | 92.027 deg | fast_hot | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Bias current at 90% after a 1 ms supply ramp (startup) | at most 20 ms | 1.0072 ms | slow_cold | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Samples with gain within 1 dB and output DC within 60 mV of mid-rail (yield) | at least 0.9 | 0.925 | slow_cold temp=70, mean of 40 samples | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Supply current, bridge excluded (supply_current) | at most 200 nA | 120.18 nA | tt | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Model integrated noise against the transistors (model_noise) | at most 15 % | 5.1086 % | fs_cold | model | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Midband gain at 0.55 V, slow corner, 0 C (low_supply) | at least 39, at most 41 dB | 36.68 dB | slow_cold vdd=0.55 | extracted | missed on the schematic (stretch) | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Phase margin of the replica gate loop, broken at VG (replica_phase_margin) | at least 55 deg | 64.86 deg | tt | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Phase margin of the output DC servo loop, broken at its sense input (servo_phase_margin) | at least 45 deg | 41.414 deg | fast_hot | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Unity-gain frequency of the output DC servo loop (servo_crossing) | at least 0.09, at most 0.15 Hz | 0.30967 Hz | fast_hot | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Lower -3 dB corner no lower than 0.05 Hz, so that recovery from overload holds at 0 C (f_low_min) | at least 0.05 Hz | 0.01722 Hz | fs_cold | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| OUT's DC against VDD/2 with the servo settled (output_dc) | at least -60, at most 60 mV | 6.3833 mV | slow_cold | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Current from the INN stack into VREF with OUT at either rail (stack_junction) | at most 10 pA | 0.12745 pA | fast_hot | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Phase margin of the OTA's own loop while the power-on pulse holds the ties, with the 2 pF ADC load (power_on_phase_margin) | at least 55 deg | 66.386 deg | fast_hot | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Phase margin of the power-on loop on each of ten mismatch samples (power_on_phase_margin_mismatch) | at least 55 deg | 62.557 deg | fast_hot sample 5 | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Time after a 1 ms supply ramp from which OUT stays within 60 mV of VDD/2 to 600 s (power_on_settling) | at most 3 s |  |  | no value | not measured | signoff run signoff/ember_bridge.toml, revision f5e387d |
| power_on_settling at the typical corner's own 27 C (power_on_settling_tt) | at most 3 s | 0.021143 s | tt offset=-0.01 | extracted | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| THD at 300 mV peak-to-peak out, 20 Hz, at fast_hot's process and passives, 0.65 V and 70 C (thd_fast_hot) | at most 1 % | 1.0461 % | fast_hot temp=70 vdd=0.65 | extracted | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Time after a differential bridge step held for 0.3 s until OUT is back within 60 mV (recover) | at most 3 s | 3.5186 s | sf_hot step=0.02 | extracted | missed on the schematic (stretch) | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Midband gain at 20 Hz from the model's block simulations (model_gain) | at least 39, at most 41 dB | 37.283 dB | fs_cold | model | missed on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Main loop phase margin from the model's two-pole fit of the core's open-loop gain (model_phase_margin) | at least 55 deg | 92.229 deg | fast_hot | model | met on the schematic | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Yield from the model's 1000 draws on the block simulations' mismatch spreads, 0 C (model_yield) | at least 0.9 | 0.863 | slow_cold | model | missed on the schematic (stretch) | signoff run signoff/ember_bridge.toml, revision f5e387d |
| Yield from the model's 1000 draws on the block simulations' mismatch spreads, 70 C (model_yield_hot) | at least 0.9 | 0.894 | slow_cold temp=70 | model | missed on the schematic (stretch) | signoff run signoff/ember_bridge.toml, revision f5e387d |

THD is read over the last four periods of a 10 s record of a steady 20 Hz tone that starts at 0.2 s, a fixed 3 mV peak to peak at the bridge, once the servo has settled the DC shift that the tone's swing brings at its sense pair. In that record OUT swings, peak to peak: tt temp=0 vdd=0.65, 295 mV; tt temp=70 vdd=0.65, 305 mV; slow_cold temp=0 vdd=0.65, 281 mV; slow_cold temp=70 vdd=0.65, 303 mV; fast_hot temp=0 vdd=0.65, 304 mV; fast_hot temp=70 vdd=0.65, 299 mV; sf_hot temp=0 vdd=0.65, 308 mV; sf_hot temp=70 vdd=0.65, 297 mV; fs_cold temp=0 vdd=0.65, 227 mV; fs_cold temp=70 vdd=0.65, 185 mV. That is short of 300 mV at tt temp=0 vdd=0.65, slow_cold temp=0 vdd=0.65, fast_hot temp=70 vdd=0.65, sf_hot temp=70 vdd=0.65, fs_cold temp=0 vdd=0.65 and fs_cold temp=70 vdd=0.65, where the fixed tone meets less than 40 dB of gain. Read over 4 periods that end every 0.25 s to the record's end, THD stays above 1 % for a while after the tone begins: it is at or under 1 % only from 2.00 s at slow_cold temp=70 vdd=0.65, 1.25 s at sf_hot temp=0 vdd=0.65, 1.00 s at tt temp=70 vdd=0.65 and 1.00 s at slow_cold temp=0 vdd=0.65 on. It is above 1 % in the last window at fast_hot temp=70 vdd=0.65, sf_hot temp=70 vdd=0.65, fs_cold temp=0 vdd=0.65 and fs_cold temp=70 vdd=0.65.

<!-- end of results -->

The run named in the table, of revision f5e387d, ends in SIGNOFF OPEN: every row that misses stands
in signoff/pending with its figure and reason. Read with it:

- The corners sf_hot and fs_cold joined the locked limits, and the front end misses several rows
  at fs_cold: the servo's correction pair sits in triode at fs, 0.65 V and loads the first
  stage's outputs, so the gain falls to about 37.4 dB, f_low to 0.017 Hz, THD rises above 1 %
  at 0 C and to about 13 % at 70 C, and after power-up OUT stays 75 mV from mid-rail at 70 C
  (doc/notes/correction_pair_skew.rst). At sf_hot THD at 70 C is 1.02 %
  (doc/notes/thd_low_supply_hot.rst), and at fast_hot, 0.65 V, 70 C 1.05 % (row thd_fast_hot):
  once released, the power-on tie bias's replicas leak into VREF and move it by up to 11 mV at
  70 C. A mend of that leakage was left out, because it worsened THD at sf_hot and fs_cold, 70 C
  (doc/notes/vref_leakage.rst).
- The power-on pulse makes the OTA a feedback amplifier of its own; its loop keeps at least
  62.5 degrees at every corner and on mismatch samples (rows power_on_phase_margin and
  power_on_phase_margin_mismatch), and the powerup bench steps 5 us or less through the pulse. The servo's margin misses at fast_hot and its crossing
  is out of reach (doc/notes/servo_margin_drawn_junctions.rst, doc/notes/servo_crossing.rst).
- The noise bench counts the input wells' diodes once; ngspice already gives them shot noise
  (doc/notes/noise_diode_shot.rst).
- The model's noise lies within 5.2 % of the noise bench's at every corner, its gain within 0.1 dB
  of the ac bench's, its upper corner and phase margin within a few percent of the transistors'
  (doc/datasheet.md). Its yield estimate (stretch rows) reads lower than the 40 transistor
  samples, because its normal draws of the servo's state have longer tails than the samples.
- The model's long records (doc/model_records.rst, `make model`) show the front end holding OUT
  at a rail after lasting baseline shifts larger than the servo's range at 0 C, where only the
  input bias path returns it.
- The simulations of one CI run were cut to fit two cores: the stack junction's sweep has a deck
  of its own, and the tone and mismatch records take longer steps with the same figures
  (doc/notes/bench_cpu_time.rst). The powerup bench's steps of 5 us or less through the pulse
  have since put a sign-off run back over the 3 CPU-hours of a CI run on two cores (pending
  ci_cpu_time).

The core's own configuration, signoff/ember_ota_core.toml, passes DRC, LVS and its row core_gain
on the extracted core at its three corners (`signoff run signoff/ember_ota_core.toml`, in the
same CI run).

## Set-up and use

Two commands do all the set-up on a fresh machine with the SKY130 kit, ngspice and signoff
installed, and run the work:

```
make sim          # the whole front end on transistors, 20 Hz tone, typical corner
make test         # known-answer tests of the measurement scripts, then signoff run
```

`make sim CORNER=slow_cold VDD=0.65 TEMP=0` selects another corner and conditions (corner names
are those of signoff/ember_bridge.limits.toml: tt, slow_cold, fast_hot, sf_hot, fs_cold).
`make yield` runs the 40 fixed-seed mismatch samples at the slow corner at 0 C and 70 C,
`make powerup CORNER=...` the power-up bench at one corner, and `make gmin-check` repeats the
recorded run of doc/gmin_check.rst. Each of these draws the OTA core first, since every bench
simulates its extraction. `make layout` draws the core into build/gds/ember_ota_core.gds,
`make extract` runs DRC, LVS, extraction and the core's own row on it (`signoff run
signoff/ember_ota_core.toml`), `make layout-png` redraws doc/ember_ota_core.png from the GDS, and
`make crossings` runs the benches at the crossings of doc/crossings.rst, outside CI.

`make model` runs the model bench at the five corners and the model's ten-minute sensor records,
and writes doc/model_records.rst and doc/model_spectrum.png. `make datasheet` writes
doc/datasheet.md, its plots in doc/datasheet/ and the README's results table from the last
sign-off run of the front end, and makes that run first when the folder holds none of this
revision.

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
| power_on_phase_margin | loop_por.por_pm_deg | at least 55 deg | the OTA's own loop while the power-on pulse holds the ties, broken at OUT, with the 2 pF load |
| power_on_phase_margin_mismatch | loop_por.por_pm_deg | at least 55 deg | the same on each of ten fixed-seed mismatch samples at tt and fast_hot |
| power_on_settling | powerup.settle_s | at most 3 s | time after a 1 ms ramp from which OUT stays within 60 mV of VDD/2 to the end of a 600 s record, bridge offset -10 and +10 mV, 0 and 70 C |
| power_on_settling_tt | powerup.settle_s | at most 3 s | the same at tt's own 27 C |
| thd_fast_hot | tran.thd_pct | at most 1 % | the row thd's point at fast_hot, 0.65 V, 70 C, apart from the row thd's pending entry |
| recover (stretch) | recover.recover_s | at most 3 s | time to return within 60 mV after a 2 mV or 20 mV bridge step held 0.3 s |
| model_gain | model.gain_db | 39 to 41 dB | the model's 20 Hz gain from its block simulations |
| model_phase_margin | model.pm_deg | at least 55 deg | the model's main loop margin from the core's open-loop gain |
| model_yield, model_yield_hot (stretch) | model.yield | at least 0.9 | the model's 1000-draw yield at slow_cold, 0 C and 70 C |

The powerup post fails a record that ends early, any of 23 saved nodes (every loop's state
and every teraohm node) more than 0.1 V outside the rails, and a record with any step longer than
5 us from the ramp's end to the power-on pulse's release, so that a loop ringing while the pulse
lasts is not stepped over; it prints release_ms, the release. The main loop bench breaks OUT with
the feedback network, the load and the servo's sense input on the far side, and reads the phase
from 20 Hz (doc/notes/loop_benches.rst). The ac bench also prints servo_state_mv, the servo
state's DC against its midpoint, vref_mv, VREF against VDD/2, vin_dc_mv, the stacks' largest sag
and rb_gohm, the input bias resistance from the bias devices' conductance.

Four planted faults are patches applied to a copy of the project; the two faults of the core are
each aimed at a transistor row and at a row of the model. Those two change the core's schematic
and its layout script alike, so the copy's drawn core still matches and its extraction is what the
benches and the model's blocks simulate. power_on_follower changes the feedback network, a
schematic block.

| Fault | Patch | Slip | Aimed at |
|---|---|---|---|
| well_to_source | tests/faults/well_to_source.patch | the INP device's wells tied to its own source, as in a gate-driven cell | spec:function_tt |
| well_to_source_model | the same | the same | spec:model_gain |
| miller_node | tests/faults/miller_node.patch | Cc returned to D1, the mirror's diode node | spec:phase_margin |
| miller_node_model | the same | the same | spec:model_phase_margin |
| merged_wells | tests/faults/merged_wells.patch | the upper INN and INP well islands drawn touching | lvs of ember_ota_core |
| power_on_follower | tests/faults/power_on_follower.patch | the power-on tie from OUT a plain switch with its gate on POR | spec:power_on_phase_margin |

With Cc on D1 the main loop gain's phase leads by about 94 degrees at its crossing, the loop post
refuses to call that a margin, and signoff does not count a row with no value as caught, so
miller_node stands in signoff/pending. The model sees the same slip as a right-half-plane pole in
the two-pole fit of the core's open-loop gain, and its margin is negative.

## Model

model/ holds the Python model of the front end (doc/model.rst). The command bench `model`
simulates the OTA, the feedback network, the servo, the reference and a unity inverter through
the corner's header and netlist, fits the closed-loop gain, the corners, the phase margin, the
noise densities, the distortion and the mismatch spreads, and runs the noise bench beside it for
the row model_noise. model/records.py runs the long sensor records from the parameters that the
bench writes.

## Documents

doc/datasheet.md is the datasheet, written by `make datasheet`. doc/model.rst describes the model
and doc/model_records.rst holds its long records, written by `make model`. doc/design_review.rst
is the design review table, with the test or run that covers each finding. doc/crossings.rst
records the benches run at the crossings of the specification's ranges, outside CI. doc/notes/
holds one note for each design failure met, with its cause and fix, and doc/attempts/ the records
of the attempts behind each row that stays missed. doc/ember_ota_core.png is written from the GDS
by layout/render.py (`make layout-png`).
