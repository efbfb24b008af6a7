servo_phase_margin, attempt 2
=============================

Circuit
   Revision 7839dc2 with VREFH taken from the 27th tap of the reference string in place of the
   28th, so that the replica loop puts the pair's common source 0.04 VDD rather than 0.06 VDD
   above VREF. The pair's source-to-well junctions then conduct less at 70 C and the input
   nodes' resistance rises.

Run
   ``signoff sim signoff/ember_bridge.toml loop_servo ac --corner tt,slow_cold,fast_hot`` on a
   copy of that revision with the one change, 2026-12-25 (extracted core).

Figures
   servo_pm_deg 84.5 at tt, 90.0 at slow_cold, 35.4 at fast_hot (crossing 0.365 Hz). The gate
   VG falls to 45.6 mV at slow_cold, below the error amplifier's 50 mV floor, and the midband
   gain there to 38.81 dB, under the specification's 39 dB. Missed at fast_hot, and the gain
   row is lost at slow_cold.
