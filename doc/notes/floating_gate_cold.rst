Class-AB floating gate near 0 C
===============================

Failure
   With the power-on tie of the class-AB gate QFG made as an nfet switch to PBIAS, OUT's DC at
   slow_cold and 0 C sat about 13 mV from where it sat at 27 C after the servo had settled, and
   the operating point depended on the simulator's gmin (runs of the schematic outside the
   project's benches, while designing).

Cause
   Near 0 C every junction on QFG leaks aA, below the 1e-15 S that ngspice's gmin puts across each
   junction. An nfet's junctions on QFG face the substrate, so gmin pulled QFG towards VSS and
   moved the pull-up's current, which the servo then had to take up.

Fix
   The tie is a pfet_01v8_lvt in the PBIAS well (xqs in ember_ota_core), like the pseudo-resistor
   beside it. Every junction on QFG now faces PBIAS, its own DC level, so neither leakage nor
   gmin moves it, and the tie holds it at PBIAS during the power-on pulse.
