servo_crossing, attempt 1
=========================

Circuit
   Sense tails from the PBIAS unit through three divider stages whose mirror devices were five to
   sixteen times longer than their diodes (four lvt pfets of l = 20 um from the l = 4 um unit,
   an nfet diode of l = 4 um against four of l = 20 um, a pfet diode of two l = 4 um units
   against tails of four l = 16 um devices); correction pair of lvt pfets with their wells on
   source followers of the state and VREF.

Run
   ``signoff sim signoff/ember_bridge.toml loop_servo --corner tt,slow_cold,fast_hot`` on the
   uncommitted working tree of 2026-12-25 (schematic).

Figures
   servo_ugf_hz 0.038 at slow_cold, 0.121 at tt, 0.268 at fast_hot. Missed at slow_cold and
   fast_hot.
