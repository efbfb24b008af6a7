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

Singular matrix in an abandoned stepping method
   With the power-on ties widened (doc/notes/power_on_ties.rst), the ac bench at slow_cold
   logged "singular matrix: check node xfe.xref.t6" in ngspice's dynamic gmin stepping, which
   then gave up, and true gmin stepping completed (sign-off run of revision 95e1ab2, extracted
   core). The op post refused the record for the words "singular matrix", although the point
   came from a completed gmin stepping and is a DC solution; gain, f_low, f_high, source_bulk,
   f_low_min, output_dc and stack_junction had no value at slow_cold.

   Tried in the decks first: nodesets on all 47 taps of the reference string at k/50 of VDD
   made slow_cold converge without the warning but sent tt and slow_cold at 1.0 V to the
   transient fallback (``signoff sim signoff/ember_bridge.toml ac noise loop loop_replica
   loop_servo --corner tt,slow_cold,fast_hot``); ``gminsteps=10`` in place of the dynamic
   method failed at slow_cold and tt at 1.0 V alike (ngspice on the run folders' decks). Neither
   is kept.

   The op post now reads a singular matrix as the end of the stepping method that met it: the
   point stands only if a later gmin or source stepping of the same analysis completes, and a
   singular matrix after that, or one that only another analysis follows with a completed
   stepping, is refused as before. The transient fallback, an iteration limit, an abort and a
   timestep too small are refused wherever they appear. Known-answer tests: the slow_cold log's
   first analysis (tests/cases/op_gmin_after_singular.log) is accepted, and the same with a
   later singular matrix, with the completion moved into the next analysis, or with no
   completion, is refused.
