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
startup, tran and powerup benches), run on revision 95e1ab2 on 2026-12-25 with ``-j 2`` and an
``--out`` folder of its own so that the four groups ran side by side, and the tables are printed
from each run's spec/values.csv by scripts/crossings_table.py (``make crossings-table``). A value
is marked missed where it lies outside its row's limits. A row that gave no value at some
condition has no line in a run's values.csv, so it is absent from the table and is listed under
the table instead.

The revision after these runs, bd47819, changed no circuit and no deck: it changed how the op
post reads a singular matrix that an abandoned gmin stepping met before a later one completed
(doc/notes/operating_point_search.rst). The one run here that this affects is the ac bench at
slow_cold and 0.65 V, which is the sign-off corner itself; its figures on bd47819 are in the
README's results table.

Mixed corners and passives low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/ember_bridge.toml ac noise loop loop_replica loop_servo startup
tran powerup --corner ss_passives_low,sf_low_supply,fs_low_supply --at temp=0,70``

The thd and power_on_settling rows run at their own temperatures, 0 and 70 C, which are those of
the group.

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
     - 39.21
     - 40.18
     - 40.25
     - 39.94
     - 37.54 missed
     - 36.35 missed
   * - function (dB, min 39, max 41)
     - 39.21
     - 40.18
     - 40.25
     - 39.94
     - 37.54 missed
     - 36.35 missed
   * - gain (dB, min 39, max 41)
     - 39.27
     - 40.27
     - 40.3
     - 40.08
     - 37.37 missed
     - 37.62 missed
   * - f_low (Hz, max 0.3)
     - 0.1712
     - 0.176
     - 0.114
     - 0.1371
     - 0.01674
     - 0.09338
   * - f_high (Hz, min 150)
     - 356.9
     - 382.1
     - 247.8
     - 302.4
     - 312.2
     - 350.4
   * - source_bulk (mV, max 100)
     - 44.82 / 62.34 at 1 V
     - 59.86 / 74.47 at 1 V
     - 64.5 / 62.48 at 1 V
     - 60.08 / 74.33 at 1 V
     - 39.19 / 60.6 at 1 V
     - 65.28 / 78.35 at 1 V
   * - noise (uV, max 50)
     - 14.67
     - 20.69
     - 15.74
     - 20.58
     - 17.02
     - 20.25
   * - thd (%, max 1)
     - 0.6054
     - 0.7653
     - 0.691
     - 1.209 missed
     - 1.119 missed
     - 10.18 missed
   * - phase_margin (deg, min 55)
     - 103.2
     - 95.12
     - 94.23
     - 95.94
     - 123
     - 118.4
   * - startup (ms, max 20)
     - 0.9512
     - 0.7853
     - 1.02
     - 0.8381
     - 0.7565
     - 0.6966
   * - supply_current (nA, max 200)
     - 116.2
     - 155.1
     - 87
     - 132
     - 102.8
     - 139.2
   * - replica_phase_margin (deg, min 55)
     - 67.51
     - 63.8
     - 92.19
     - 66.01
     - 65.9
     - 79.85
   * - servo_phase_margin (deg, min 45)
     - 90.14
     - 47.61
     - 90.15
     - 45.39
     - 86.15
     - 85.65
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1672 missed
     - 0.2675 missed
     - 0.1257
     - 0.2069 missed
     - 0.0185 missed
     - 0.02615 missed
   * - f_low_min (Hz, min 0.05)
     - 0.1712
     - 0.176
     - 0.114
     - 0.1371
     - 0.01674 missed
     - 0.09338
   * - output_dc (mV, min -60, max 60)
     - 6.856
     - 10.58
     - 13.39
     - 12.69
     - 5.081
     - 68.32 missed
   * - stack_junction (pA, max 10)
     - 0.0006696
     - 0.1216
     - 0.0006687
     - 0.1204
     - 0.0006661
     - 0.1427

Runs that gave no value:

- power_on_settling at fs_low_supply, 70 C, both offsets: OUT was 68 mV from mid-rail at the end
  of the 600 s powerup record.
- low_supply (a stretch row, ac bench at 0.55 V) at sf_low_supply, 0 C: ngspice fell back to its
  transient operating point, which the op post refuses.

Read with the table:

- fs_low_supply fails at both temperatures: gain 37.37 dB (0 C) and 37.62 dB (70 C), f_low
  0.0167 Hz at 0 C, and at 70 C OUT 68 mV high with 10.2 % THD. The servo's correction pair is in
  triode there. Five attempts are recorded in doc/notes/correction_pair_skew.rst; not mended, and
  listed in signoff/pending.
- sf_low_supply, 70 C: THD 1.21 % against 1 %, with OUT's mean 18 mV above mid-rail and its
  peak at 490 mV. Attempts are recorded in doc/notes/thd_low_supply_hot.rst; listed in
  signoff/pending. The servo's phase margin there is 45.4 degrees, just met.
- The ac, loop_replica and loop_servo decks now find a DC operating point at sf, 0 C and at ss
  with passives low, 0 C, where revision cbb53db found none.
- ss_passives_low, 0 C: 39.21 dB (tran) and 39.27 dB (ac), met.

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
     - 39.8
     - 40.39
     -
   * - function (dB, min 39, max 41)
     - 39.8
     - 40.39
     -
   * - gain (dB, min 39, max 41)
     - 39.89
     - 40.39
     -
   * - f_low (Hz, max 0.3)
     - 0.08335
     - 0.1274
     -
   * - f_high (Hz, min 150)
     - 254.7
     - 270.2
     -
   * - source_bulk (mV, max 100)
     - 59.86
     - 74.16
     -
   * - noise (uV, max 50)
     - 20.1
     - 20.02
     -
   * - thd (%, max 1)
     - 0.6338
     - 0.06727
     - 0.3138 / 0.08438 at 1 V
   * - phase_margin (deg, min 55)
     - 96.48
     - 92.64
     -
   * - startup (ms, max 20)
     - 0.6145
     - 0.4592
     -
   * - supply_current (nA, max 200)
     - 117.8
     - 127.8
     -
   * - low_supply (dB, min 39, max 41, stretch)
     - 39.89
     - 40.39
     -
   * - replica_phase_margin (deg, min 55)
     - 70.2
     - 69.78
     -
   * - servo_phase_margin (deg, min 45)
     - 40.08 missed
     - 37.2 missed
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1216
     - 0.1956 missed
     -
   * - f_low_min (Hz, min 0.05)
     - 0.08335
     - 0.1274
     -
   * - output_dc (mV, min -60, max 60)
     - 20.44
     - 5.719
     -
   * - stack_junction (pA, max 10)
     - 0.1267
     - 0.1274
     -
   * - power_on_settling (s, max 3)
     - 0.005926 / 0.005725
     - 0.008097 / 0.007986
     - 0.005772 / 0.008089 at 1 V / 0.005583 / 0.007972 at 1 V

Every run gave a value. The servo's phase margin misses its 45 degrees at both supplies (40.1 and
37.2 degrees), the same cause as at fast_hot (doc/notes/servo_margin_drawn_junctions.rst), and
is listed in signoff/pending. The servo's crossing of 0.196 Hz at 1.0 V is outside the row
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
     - 39.47
     - 40.56
     -
   * - function (dB, min 39, max 41)
     - 39.47
     - 40.56
     -
   * - noise (uV, max 50)
     - 16.06
     - 15.23
     -
   * - thd (%, max 1)
     - 0.538
     - 0.08478
     - 0.6734 / 0.05408 at 1 V
   * - phase_margin (deg, min 55)
     - 99.55
     - 91.69
     -
   * - startup (ms, max 20)
     - 0.9722
     - 0.7019
     -
   * - supply_current (nA, max 200)
     - 85.83
     - 97.91
     -
   * - replica_phase_margin (deg, min 55)
     - 68.69
     - 65.63
     -
   * - servo_phase_margin (deg, min 45)
     - 90.07
     - 87.73
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1031
     - 0.1279
     -
   * - power_on_settling (s, max 3)
     - 0.00491 / 0.004714
     - 0.008083 / 0.007964
     - 0.005771 / 0.008084 at 1 V / 0.005583 / 0.007977 at 1 V

Runs that gave no value: the ac bench at 0.65 V, whose log holds a singular matrix met by
ngspice's dynamic gmin stepping before true gmin stepping completed; the op post of this
revision refused it, so gain, f_low, f_high, source_bulk, low_supply, f_low_min, output_dc and
stack_junction have no value at 0.65 V here. On bd47819 the same deck's point is accepted (the
sign-off corner slow_cold, README). Every other run gave a value, and every binding row is met
at 1.0 V.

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
     - 40.04
     -
   * - function (dB, min 39, max 41)
     - 40.04
     -
   * - gain (dB, min 39, max 41)
     - 40.17
     -
   * - f_low (Hz, max 0.3)
     - 0.1236
     -
   * - f_high (Hz, min 150)
     - 386.6
     -
   * - source_bulk (mV, max 100)
     - 59.95
     -
   * - noise (uV, max 50)
     - 20.68
     -
   * - thd (%, max 1)
     - 0.9773
     - 0.4156
   * - phase_margin (deg, min 55)
     - 95.79
     -
   * - startup (ms, max 20)
     - 0.6379
     -
   * - supply_current (nA, max 200)
     - 159.2
     -
   * - low_supply (dB, min 39, max 41, stretch)
     - 40.17
     -
   * - replica_phase_margin (deg, min 55)
     - 65.91
     -
   * - servo_phase_margin (deg, min 45)
     - 41.46 missed
     -
   * - servo_crossing (Hz, min 0.09, max 0.15)
     - 0.1833 missed
     -
   * - f_low_min (Hz, min 0.05)
     - 0.1236
     -
   * - output_dc (mV, min -60, max 60)
     - 16.4
     -
   * - stack_junction (pA, max 10)
     - 0.1267
     -
   * - power_on_settling (s, max 3)
     - 0.003232 / 0.003129
     - 0.003146 / 0.003029

Every run gave a value. The servo's phase margin, 41.5 degrees, misses as at fast_hot's own
1.0 V, and the crossing of 0.18 Hz is outside servo_crossing; every binding row is met, THD at
0.977 % closest to its limit.

Disposition
-----------

.. list-table::
   :header-rows: 1

   * - Case
     - Outcome
   * - fs, 0.65 V, 0 and 70 C
     - Function, gain, THD, f_low_min, output_dc and power_on_settling missed; not mended after
       five recorded attempts, pending as crossing_fs_low_supply.
   * - sf, 0.65 V, 70 C
     - Power-on pulse mended on revision cbb53db. THD 1.21 % missed; pending as
       crossing_sf_low_supply.
   * - sf, 0.65 V, 0 C, and ss with passives low, 0.65 V, 0 C
     - Every deck finds a DC operating point on this revision; every binding row met.
   * - ss with passives low, 0.65 V, 0 and 70 C
     - Every binding row met.
   * - ff with passives high, 0.65 and 1.0 V, 70 C, and ff, 0.65 V, 70 C
     - Servo margin 37.2 to 41.5 degrees, under the row servo_phase_margin, which is pending at
       fast_hot for the same cause.
   * - ss, 1.0 V, 0 C
     - Every row met.

None of these cases is a corner of the sign-off configuration: each would fail rows there that
the pending list already carries for the same cause.
