servo_crossing, attempt 2
=========================

Circuit
   Each divider mirror built of units as long as its diode: the unit / 7 by seven l = 4 um units
   in series, / 40 by ten l = 20 um diodes against four in series, / 32 by 32 l = 4 um pfet
   diodes against one l = 4 um tail. Correction pair as in attempt 1.

Run
   ``signoff sim signoff/ember_bridge.toml loop_servo --corner tt,slow_cold,fast_hot`` on the
   uncommitted working tree of 2026-12-25 (schematic).

Figures
   servo_ugf_hz 0.085 at slow_cold, 0.138 at tt, 0.215 at fast_hot; servo_pm_deg 44.7 at
   fast_hot. With the last stage at l = 16 um instead (an intermediate step) 0.053, 0.153 and
   0.232 Hz. Missed at slow_cold and fast_hot.
