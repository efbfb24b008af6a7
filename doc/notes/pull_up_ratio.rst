Class-AB pull-up ratio and the servo's range
============================================

Failure
   With the rebuilt servo, OUT ended 247 mV below VDD/2 after a 600 s power-up at fast_hot,
   0.65 V and 70 C, at both bridge offsets (powerup bench, ``signoff sim
   signoff/ember_bridge.toml powerup --corner fast_hot --at vdd=0.65 --at temp=70``, schematic,
   2026-12-25), and the ac bench's operating point there agreed. The servo's state sat at its
   lower limit. At tt its state sat 40 mV below its midpoint and at fast_hot, 1.0 V, 152 mV.

Cause
   The pull-up of the class-AB stage is four pairs of w = 2, l = 4 um devices in series, meant to
   carry four units, the first stage's tail. In simulation a series pair carries 0.79 of what
   one device of twice the length carries, so the pull-up gave 30 nA at tt while the pull-down,
   two copies of the first-stage load composite, takes twice D1's 20 nA with D2 at D1. D2 had
   to sit about 9 mV below D1 (tt) to balance the two, and the servo had to make up that
   difference in the first stage. At ff, 0.65 V and 70 C the difference was larger than the
   correction pair's range.

Fix
   The pull-up devices are w = 2.9 um. In the same operating points the state then sits 2 mV
   below its midpoint at tt, 30 mV above at slow_cold, 29 mV below at fast_hot and 44 mV below at
   fast_hot, 0.65 V (ngspice on the ac bench's netlists, schematic), and OUT is within 3 mV of
   VDD/2 at all four.
