servo_phase_margin, attempt 3
=============================

Circuit
   Revision 7839dc2 with the correction pair's tail made of 5 PBIAS units in series in place of
   7, which raises the servo's gain by 1.4 at every corner and moves the crossing at fast_hot
   further above the input nodes' zero. A second change, tried on its own, puts the input pair's
   drains, not its common source, on the outer strips of each finger row, which moves the long
   field edges of the outer diffusions off the forward-biased source junction.

Runs
   ``signoff sim signoff/ember_bridge.toml loop_servo ac --corner tt,slow_cold,fast_hot`` on a
   copy of 7839dc2 with the tail change, and on a copy with the drains outside, 2026-12-25
   (extracted core).

Figures
   Tail of 5 units: servo_pm_deg 85.2 at tt, 90.0 at slow_cold, 35.6 at fast_hot (crossing
   0.488 Hz), and the lower corner at fast_hot rises to 0.316 Hz, over the specification's
   0.3 Hz. Drains outside: 85.2, 90.1 and 40.5 degrees at 0.157, 0.099 and 0.304 Hz, with the
   lower corner at fast_hot 0.195 Hz, down from 0.267 Hz. The second change is kept (revision
   01b3093). Missed at fast_hot.
