# ember-bridge

Written by scripts/datasheet.py (`make datasheet`) from the sign-off run that its Results section names.

ember-bridge is the readout front end for a piezoresistive pulse and strain bridge on a coin-cell sensor chip, designed at transistor level in SKY130. The bridge outputs are AC-coupled into a bulk-driven, self-cascode two-stage OTA, whose capacitive feedback sets a gain of 40 dB, and the class-AB output stage drives the 2 pF sampling capacitor of an ADC. An output DC servo holds OUT at VREF, which is half the supply, and a power-on pulse starts the loop from mid-rail after the supply ramp. The bias, the reference and the power-on pulse are made on chip. The corners of the operating conditions span 0.65 to 1 V and 0 to 70 C.

## Pins

The pins are the ports of ember_frontend.

| Pin | Direction | Type | Range |
|---|---|---|---|
| VDD | input | supply | 0.65 to 1.0 V |
| VSS | input | ground | 0 V |
| BRP | input | analog | Positive bridge output, AC-coupled through Cin. Any DC level from VSS to VDD, a static offset against BRN within 10 mV, and a signal of up to 3 mV peak-to-peak differential |
| BRN | input | analog | Negative bridge output, AC-coupled through Cin, with the same range as BRP |
| OUT | output | analog | VDD/2 plus 40 dB of the bridge signal, up to 300 mV peak-to-peak into the 2 pF ADC sampling capacitor |
| VREF | output | reference | VDD/2 from a 200 MOhm string with about 5 pF on chip, for high-impedance loads only |
| PBIAS | output | bias | Gate voltage of the 10 nA pfet unit, below VDD, for the gates of pfet mirrors only |
| INP | probe | analog | Non-inverting OTA input, held near VREF by teraohm bias paths. A probe point only, to be left unconnected |
| INN | probe | analog | Inverting OTA input, held at INP by the loop through teraohm feedback stacks. A probe point only, to be left unconnected |

## Operating conditions

Every row of the results is checked at each of these corners unless it names its own corners or conditions, which then appear in its Where column.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 0.8 V | 27 C | typical |
| slow_cold | ss | 0.65 V | 0 C | res high, cap high |
| fast_hot | ff | 1 V | 70 C | res low, cap low |
| sf_hot | sf | 0.65 V | 70 C | typical |
| fs_cold | fs | 0.65 V | 0 C | typical |

## Results

Every value comes from signoff run signoff/ember_bridge.toml, revision f5e387d. The drawn cell ember_ota_core is simulated from the extracted netlist and every other block from its schematic, which the Source column calls extracted. Rows marked model take their figure from the behavioural model of the front end, whose parameters come from block simulations with the same netlists. Worst is the value with the least margin against its limit, and Where gives the corner and conditions at which it was found. A row that is not met keeps the status that the run gave it, in the run's own words, which say on the schematic whenever any block of a bench is a schematic.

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

## Model against transistors

Each cell gives the model's figure and then the transistors' at the corner's own supply and temperature: the ac bench for the gain and corners, the loop bench for the margin and the noise bench, run inside the model bench, for the noise. All come from signoff run signoff/ember_bridge.toml, revision f5e387d.

| Corner | Gain at 20 Hz, dB | Upper corner, Hz | Lower corner, Hz | Phase margin, deg | Noise, 0.5 to 150 Hz, uV |
|---|---|---|---|---|---|
| tt | 40.56 / 40.54 | 297.7 / 298.5 | 0.176 / 0.1501 | 92.25 / 92.43 | 15.57 / 15.42 |
| slow_cold | 39.59 / 39.51 | 226.1 / 228.1 | 0.1283 / 0.1044 | 99.02 / 99.57 | 16.26 / 16.06 |
| fast_hot | 40.66 / 40.66 | 406 / 412.1 | 0.2027 / 0.1994 | 92.23 / 92.03 | 19.16 / 19.45 |
| sf_hot | 40.11 / 40.08 | 295.9 / 302.5 | 0.1457 / 0.138 | 95.18 / 95.95 | 19.49 / 19.4 |
| fs_cold | 37.28 / 37.39 | 318 / 312 | 0.04392 / 0.01722 | 122 / 122.4 | 17.84 / 16.97 |

## Curves

![Gain from the bridge to OUT for 1 V differential at the bridge](datasheet/gain.png)

Figure 1. Gain from the bridge to OUT for 1 V differential at the bridge. From the ac bench at tt, slow_cold, fast_hot, sf_hot and fs_cold (extracted), signoff run signoff/ember_bridge.toml, revision f5e387d.

![Input-referred noise density](datasheet/noise.png)

Figure 2. Input-referred noise density. From the noise bench at tt, slow_cold, fast_hot, sf_hot and fs_cold (extracted), signoff run signoff/ember_bridge.toml, revision f5e387d.

![Power-up settling of OUT against mid-rail](datasheet/powerup.png)

Figure 3. Power-up settling of OUT against mid-rail. From the powerup bench at tt, slow_cold, fast_hot, sf_hot and fs_cold with offset at -0.01 and 0.01 and temp at 0 and 70 (extracted), signoff run signoff/ember_bridge.toml, revision f5e387d.

![THD against output swing from the model](datasheet/thd.png)

Figure 4. THD against output swing from the model. From the model bench at tt, slow_cold, fast_hot, sf_hot and fs_cold (model), signoff run signoff/ember_bridge.toml, revision f5e387d.

## Layout

![ember_ota_core](ember_ota_core.png)

The drawn OTA core, ember_ota_core, rendered from its GDS. Every row marked extracted simulates its extracted netlist.
