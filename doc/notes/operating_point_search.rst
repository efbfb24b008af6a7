Operating point search and the resistor string
==============================================

Failure
   With the rebuilt DC path the ac bench at tt and 0.65 V returned an operating point with VREF at
   16.8 V, the reference string's taps at thousands of volts and the servo's state at -16.8 V
   (ac bench, schematic, 2026-12-25); its post refused the record because the response had no
   -3 dB corner. The first cut's power-up at fast_hot ended in a state with VREF at 16.8 V too.
   Mid-rail nodesets on VREF, VREFH and every tap of the string did not change the result.

Cause
   The kit's res_xhigh_po model scales each body resistor by 1 + vc1 |V| + vc2 V^2 / l^2 with
   vc1 = -1e-3 per volt, so at a thousand volts across a segment its resistance falls through zero,
   and the string has DC solutions far outside the rails. The options of the project's
   configuration included ``noopiter``, which skips ngspice's first Newton pass from the nodesets
   and starts with gmin stepping; that search wandered into such a solution, and with it the
   nodesets never took effect.

Fix
   ``noopiter`` is gone from the options (``gmin=1e-15 itl1=1000 gminfactor=2``). From the
   nodesets, the ac, noise, loop, loop_replica and loop_servo benches then converge at tt,
   slow_cold and fast_hot and at 0.65 V and 1.0 V to the physical solution (signoff sim of each
   bench, schematic, 2026-12-25), including the slow_cold cases that earlier fell back to
   ngspice's transient operating point (doc/notes/cold_operating_point.rst).
