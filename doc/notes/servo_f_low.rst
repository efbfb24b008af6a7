Servo and the lower corner
==========================

Failure
   f_low was 2.22 Hz at fast_hot against the specification's 0.3 Hz (ac bench, schematic, full
   sign-off run of 2026-12-24), with two 30 x 30 um MIM capacitors on the OUT twin's sense node.

Cause
   At 70 C the sense node's own junction, about 0.5 TOhm, sets the twin low-pass's resistance, so
   with 3.6 pF its corner and the servo's crossing sit near 2 Hz. The servo then takes the signal
   for a DC error and cuts the lower band.

Fix
   Eighteen 30 x 30 um capacitors on the OUT twin's sense node, about 16 pF, nine times the VREF
   twin's. f_low at fast_hot is 0.264 Hz with the replica's floor (0.18 Hz without it), against
   0.3 Hz (ac bench, schematic, 2026-12-25).

Cost
   About 14,400 um^2 of MIM more than the MIM budget, and a servo that is slower at every
   corner. It does not make the servo loop stable (servo loop stability note).

Superseded
   This note describes the first cut's leakage-timed servo, which was replaced as a whole when
   the DC path was rebuilt (doc/notes/power_up_latch.rst).
