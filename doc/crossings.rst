Crossings
=========

The corners of the sign-off run are tt, slow_cold (ss, 0.65 V, 0 C, passives high) and fast_hot
(ff, 1.0 V, 70 C, passives low). The benches were also run once, outside CI, where the
specification's ranges cross: slow and cold at both ends of the supply, fast and hot at low
supply, passives against transistors, and the mixed corners. The extra corners are defined in
signoff/crossings/ember_bridge.toml, which includes the sign-off configuration, so every bench
simulates the drawn core's extracted netlist with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives
     - Supply
     - Temperature
   * - ss_passives_low
     - ss
     - low
     - 0.65 V
     - 0 C and 70 C
   * - ff_passives_high
     - ff
     - high
     - 0.65 V and 1.0 V
     - 70 C
   * - sf_low_supply, fs_low_supply
     - sf, fs
     - nominal
     - 0.65 V
     - 0 C and 70 C
   * - slow_cold
     - ss
     - high
     - 0.65 V and 1.0 V
     - 0 C
   * - fast_hot
     - ff
     - low
     - 0.65 V
     - 70 C

Runs
----

Each group is one command of ``make crossings`` (ac, noise, loop, loop_replica, loop_servo,
startup, tran and powerup benches), run on revision cbb53db on 2026-12-25, and the tables are
printed from each run's spec/values.csv by scripts/crossings_table.py (``make crossings-table``).
A value is marked missed where it lies outside its row's limits. A row that gave no value at some
condition has no line in a run's values.csv, so it is absent from the table and is listed under
the table instead. The revision after these runs, 86fc030, reduced Cf by 2.3 %, which raises the
midband gain by about 0.35 dB at every corner (ac bench at tt, slow_cold and fast_hot); nothing
else in the circuit changed.

Mixed corners and passives low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/ember_bridge.toml ac noise loop loop_replica loop_servo startup
tran powerup --corner ss_passives_low,sf_low_supply,fs_low_supply --at temp=0,70``

.. list-table::
   :header-rows: 1

   * - Row
     - ss_passives_low, 0.65 V, 0 C
     - ss_passives_low, 0.65 V, 70 C
     - sf_low_supply, 0.65 V, 0 C
     - sf_low_supply, 0.65 V, 70 C
     - fs_low_supply, 0.65 V, 0 C
     - fs_low_supply, 0.65 V, 70 C
   * - function_tt (dB, min 39, max 41)
     - 38.85 missed
     - 39.84
     - 39.9
     - 39.61
     - 37.51 missed
     - 36.14 missed
   * - function (dB, min 39, max 41)
     - 38.85 missed
     - 39.84
     - 39.9
     - 39.61
     - 37.51 missed
     - 36.14 missed
   * - noise (uV, max 50)
     - 14.67
     - 20.66
     - 15.74
     - 20.56
     - 17.01
     - 20.23
   * - thd (%, max 1)
     - 0.5137
     - 0.6687
     - 0.5683
     - 1.033 missed
     - 0.7968
     - 9.659 missed
   * - phase_margin (deg, min 55)
     - 102.5
     - 94.76
     - 93.93
     - 95.58
     - 121.2
     - 117
   * - startup (ms, max 20)
     - 0.9553
     - 0.7867
     - 1.021
     - 0.8377
     - 0.7561
     - 0.696
   * - supply_current (nA, max 200)
     - 116.3
     - 155.2
     - 87
     - 132.1
     - 102.8
     - 139.2

Runs that gave no value:

- sf_low_supply, 0 C: the ac and loop_replica decks found no DC operating point. ngspice fell back
  to its transient operating point in the ac deck and stopped at a singular matrix in the replica
  deck, and the op post refuses both, so gain, f_low, f_high, source_bulk, f_low_min, output_dc,
  stack_junction and replica_phase_margin have no value there. The same corner's tran and powerup
  records, which start from zero, give 39.90 dB and OUT settled 4.5 ms after the ramp.
- ss_passives_low, 0 C: the loop_servo deck found no DC operating point (transient fallback).
- fs_low_supply, 70 C: OUT was still 68 mV from mid-rail at the end of the 600 s powerup record,
  so power_on_settling has no value.

Read with the table:

- fs_low_supply fails at both temperatures. The servo's correction pair is in triode, its state
  sits at the end of its range (-109 mV at 0 C, -94 mV at 70 C, ac bench) and the gain is 37.1
  and 37.4 dB in the ac bench. At 0 C the lower corner is 0.0166 Hz, under the 0.05 Hz of
  f_low_min; at 70 C OUT sits 68 mV high and THD is 9.7 %. Not mended
  (doc/notes/correction_pair_skew.rst), and listed in signoff/pending.
- sf_low_supply, 70 C: THD 1.03 % and servo phase margin 44.4 degrees, both just missed; listed
  in signoff/pending. Before the power-on latch was gated by the ramp (revision 7839dc2) the
  pulse never formed here and OUT took 5.7 s to settle; this revision settles in 1.24 s
  (doc/notes/power_on_pulse.rst).
- ss_passives_low, 0 C: 38.85 dB (tran) and 38.95 dB (ac) on this revision. On revision 86fc030,
  with the smaller Cf, the same corner gives 39.16 dB (tran) and 39.27 dB (ac) (``signoff sim
  signoff/crossings/ember_bridge.toml ac tran loop_servo --corner ss_passives_low --at temp=0``),
  and the loop_servo deck still finds no DC operating point there.
- low_supply is a stretch row at 0.55 V; the group's own supply of 0.65 V is kept and the row's
  lines show the gain at 0.55 V.

Fast process with passives high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/ember_bridge.toml ac noise loop loop_replica loop_servo startup
tran powerup --corner ff_passives_high --at vdd=0.65,1.0``

The thd and power_on_settling rows also run at 0 C, their own second temperature.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_passives_high, 0.65 V, 70 C
     - ff_passives_high, 1 V, 70 C
     - ff_passives_high, 0.65 V, 0 C
   * - function_tt (dB, min 39, max 41)
     - 39.47
     - 40.02
     -
   * - function (dB, min 39, max 41)
     - 39.47
     - 40.02
     -
   * - gain (dB, min 39, max 41)
     - 39.55
     - 40.03
     -
   * - f_low (Hz, max 0.3)
     - 0.08228
     - 0.1252
     -
   * - f_high (Hz, min 150)
     - 264.5
     - 282.1
     -
   * - source_bulk (mV, max 100)
     - 57.83
     - 72.59
     -
   * - noise (uV, max 50)
     - 20.09
     - 20
     -
   * - thd (%, max 1)
     - 0.5135
     - 0.05824
     - 0.2797 / 0.07628 at 1 V
   * - phase_margin (deg, min 55)
     - 96.07
     - 92.4
     -
   * - startup (ms, max 20)
     - 0.6182
     - 0.4672
     -
   * - supply_current (nA, max 200)
     - 117.7
     - 127.8
     -
   * - low_supply (dB, min 39, max 41, stretch)
     - 39.55
     - 40.03
     -
   * - replica_phase_margin (deg, min 55)
     - 70.22
     - 69.79
     -
   * - servo_phase_margin (deg, min 45)
     - 39.25 missed
     - 36.37 missed
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1203
     - 0.1923 missed
     -
   * - f_low_min (Hz, min 0.05)
     - 0.08228
     - 0.1252
     -
   * - output_dc (mV, min -60, max 60)
     - 20.48
     - 5.732
     -
   * - stack_junction (pA, max 10)
     - 0.1267
     - 0.1274
     -
   * - power_on_settling (s, max 3)
     - 0.005849 / 0.005669
     - 0.008081 / 0.007933
     - 0.005662 / 0.008062 at 1 V / 0.005453 / 0.007938 at 1 V

Every run gave a value. The servo's phase margin misses its 45 degrees at both supplies (39.3 and
36.4 degrees), the same cause as at fast_hot (doc/notes/servo_margin_drawn_junctions.rst), and
is listed in signoff/pending. The servo's crossing of 0.19 Hz at 1.0 V is outside the row
servo_crossing, which is out of reach and pending already. With these runs, the low_supply row
shows the gain at the group's supplies, not at 0.55 V.

Slow and cold at both ends of the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/ember_bridge.toml ac noise loop loop_replica loop_servo startup
tran powerup --corner slow_cold --at vdd=0.65,1.0``

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold, 0.65 V, 0 C
     - slow_cold, 1 V, 0 C
     - slow_cold, 0.65 V, 70 C
   * - function_tt (dB, min 39, max 41)
     - 39.13
     - 40.19
     -
   * - function (dB, min 39, max 41)
     - 39.13
     - 40.19
     -
   * - gain (dB, min 39, max 41)
     - 39.18
     - 40.19
     -
   * - f_low (Hz, max 0.3)
     - 0.101
     - 0.1171
     -
   * - f_high (Hz, min 150)
     - 236.8
     - 257.5
     -
   * - source_bulk (mV, max 100)
     - 46.99
     - 63.15
     -
   * - noise (uV, max 50)
     - 16.06
     - 15.23
     -
   * - thd (%, max 1)
     - 0.4533
     - 0.07953
     - 0.5905 / 0.04937 at 1 V
   * - phase_margin (deg, min 55)
     - 99.05
     - 91.5
     -
   * - startup (ms, max 20)
     - 0.9763
     - 0.707
     -
   * - supply_current (nA, max 200)
     - 85.84
     - 97.94
     -
   * - low_supply (dB, min 39, max 41, stretch)
     - 39.18
     - 40.19
     -
   * - replica_phase_margin (deg, min 55)
     - 68.69
     - 65.63
     -
   * - servo_phase_margin (deg, min 45)
     - 90.08
     - 87.64
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.09927
     - 0.1225
     -
   * - f_low_min (Hz, min 0.05)
     - 0.101
     - 0.1171
     -
   * - output_dc (mV, min -60, max 60)
     - 5.755
     - 1.466
     -
   * - stack_junction (pA, max 10)
     - 0.0006687
     - 0.0009333
     -
   * - power_on_settling (s, max 3)
     - 0.02418 / 0.02398
     - 0.008028 / 0.007905
     - 0.005536 / 0.008058 at 1 V / 0.00531 / 0.007938 at 1 V

Every run gave a value and every binding row is met at both supplies. The gain at 0.65 V is
39.13 dB (tran) on this revision, and 39.5 dB (ac) with the smaller Cf of revision 86fc030.

Fast and hot at low supply
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/ember_bridge.toml ac noise loop loop_replica loop_servo startup
tran powerup --corner fast_hot --at vdd=0.65``

.. list-table::
   :header-rows: 1

   * - Row
     - fast_hot, 0.65 V, 70 C
     - fast_hot, 0.65 V, 0 C
   * - function_tt (dB, min 39, max 41)
     - 39.71
     -
   * - function (dB, min 39, max 41)
     - 39.71
     -
   * - gain (dB, min 39, max 41)
     - 39.82
     -
   * - f_low (Hz, max 0.3)
     - 0.1218
     -
   * - f_high (Hz, min 150)
     - 402.8
     -
   * - source_bulk (mV, max 100)
     - 57.93
     -
   * - noise (uV, max 50)
     - 20.65
     -
   * - thd (%, max 1)
     - 0.7491
     - 0.3636
   * - phase_margin (deg, min 55)
     - 95.4
     -
   * - startup (ms, max 20)
     - 0.6385
     -
   * - supply_current (nA, max 200)
     - 159.2
     -
   * - low_supply (dB, min 39, max 41, stretch)
     - 39.82
     -
   * - replica_phase_margin (deg, min 55)
     - 65.93
     -
   * - servo_phase_margin (deg, min 45)
     - 40.52 missed
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1809 missed
     -
   * - f_low_min (Hz, min 0.05)
     - 0.1218
     -
   * - output_dc (mV, min -60, max 60)
     - 16.41
     -
   * - stack_junction (pA, max 10)
     - 0.1267
     -
   * - power_on_settling (s, max 3)
     - 0.003183 / 0.003074
     - 0.00305 / 0.00293

Every run gave a value. The servo's phase margin, 40.5 degrees, misses as at fast_hot's own
1.0 V, and the crossing of 0.18 Hz is outside servo_crossing; every binding row is met. OUT's DC
settles within 3.2 ms of the ramp, so the first cut's DC moving through the THD window does not
recur at these corners.

Disposition
-----------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - fs, 0.65 V, 0 and 70 C
     - Function, gain, THD, f_low_min, output_dc and power_on_settling missed; not mended,
       pending as crossing_fs_low_supply.
   * - sf, 0.65 V, 70 C
     - Power-on pulse mended. THD 1.03 % and servo margin 44.4 degrees missed; pending as
       crossing_sf_low_supply.
   * - sf, 0.65 V, 0 C, and ss with passives low, 0.65 V, 0 C
     - No DC operating point in the ac, loop_replica and loop_servo decks, while the transient
       records from zero settle; pending as crossing_operating_point.
   * - ss with passives low, 0.65 V, 0 C
     - Gain 38.85 dB on revision cbb53db, 39.16 dB on 86fc030; met there.
   * - ff with passives high, 0.65 and 1.0 V, 70 C, and ff, 0.65 V, 70 C
     - Servo margin 36.4 to 40.5 degrees, under the row servo_phase_margin, which is pending at
       fast_hot for the same cause.
   * - ss, 1.0 V, 0 C
     - Every row met.

None of these cases is a corner of the sign-off configuration: each would fail rows there that
the pending list already carries for the same cause.
