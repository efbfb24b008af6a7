# Measurement cases

`datasheet/` is typed in for `tests/test_datasheet.py`. `table.md` and `values.csv` hold three rows at tt and slow_cold: gain on the configured netlists, model_noise from the model bench (missed), and power_on_settling on the schematic at two bridge offsets. `limits.toml` and `config.toml` define those rows; the configuration includes the limits and declares ember_ota_core drawn. `ac.dat` holds frequency, real and imaginary columns with magnitudes 5, 100, 100 and 10, which are 14.0, 40, 40 and 20 dB. `powerup.dat` holds time, OUT, time and VDD. `model.json` is a model bench record for tt, and `readme.md` carries the results markers. The noise record and the slow_cold records are left out of the run on purpose.

`records_channel.json` is typed in for `tests/test_records.py`: one channel of the model's JSON form. Its gain and corners are near the typical corner's; its distortion, headroom, noise split, servo range and bias corner are round values chosen for the test, not results.

`crossings_limits.toml` and `crossings_values.csv` are typed in for `tests/test_crossings_table.py`: two corners, three rows, a value at a supply of its own and two bridge offsets that share a cell, with some values outside their limits.

The other files are ngspice 45 output (data and logs) kept as known answers for `tests/test_measure.py`. Each one is made by the deck beside it, run in batch mode from this folder, and must be regenerated together with the deck if the deck changes.

| Deck | Command | Files written |
| --- | --- | --- |
| `wrdata_layout.sp` | `ngspice -b wrdata_layout.sp` | `wrdata_tran.txt`, `wrdata_ac.txt`, `wrdata_ac_names.txt` |
| `tian_rc.sp` | `ngspice -b tian_rc.sp` | `tian_voltage.txt`, `tian_current.txt` |
| `op_diode.sp` | `ngspice -b op_diode.sp > op_diode.log 2>&1` | `op_diode.log` |
| `op_fallback.sp` | `ngspice -b op_fallback.sp > op_fallback.log 2>&1` | `op_fallback.log` |

## Column layout

By default `wrdata` writes the scale column before every vector. A real vector then takes one column and a complex vector two (real, imaginary), so `wrdata f v(half) i(vt)` after a transient run gives `time v(half) time i(vt)` and `wrdata f v(out) i(va)` after an AC run gives `frequency re im frequency re im`. With `set wr_singlescale` the scale is written once, and with `set wr_vecnames` a first line names the columns, repeating the name of a complex vector (`wrdata_ac_names.txt` uses both).

## Circuits

`wrdata_layout.sp` drives a 1 kΩ to 1 kΩ divider with a 1 V, 1 kHz sine for the transient vectors and a 1 kΩ, 1 µF low-pass with a 1 V AC source for the AC vectors. Both have closed-form answers.

`tian_rc.sp` is a single-loop transconductor (gm = 10 µS) loaded by 10 MΩ and 10 pF, fed back through 1 MΩ into a 1 MΩ and 100 pF input node. The loop is broken at the input node by the two-run probe (`vprobe fb in`, `iprobe 0 fb`), and the two AC runs are selected with `alter`. Because the only path from the input node back to the break runs through the transconductor, the loop gain is the return ratio of the transconductor, gm Zo / (1 + Yin (Zo + Rf)).

`op_diode.sp` is a diode and 1 kΩ resistor on 5 V, whose operating point Newton iteration finds directly. `op_fallback.sp` is the same circuit with `optran 0 0 0` switching off Newton iteration, gmin stepping and source stepping, so ngspice takes the operating point from its transient fallback and writes `Transient op started` in the log.
