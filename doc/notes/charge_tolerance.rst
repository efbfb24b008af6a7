Charge tolerance of the transient benches
=========================================

Failure
   With the power-on ties widened (doc/notes/power_on_ties.rst), the powerup record at
   fast_hot, offset +10 mV, 70 C ended with the post's refusal: OUT 0.43 V below VSS at
   21.67 ms (``signoff sim signoff/ember_bridge.toml powerup --corner tt,slow_cold,fast_hot``,
   extracted core, 2026-12-25). The record shows one step of 2.8 us across the falling edge of
   POR after which VREF sat at -0.70 V, VREFH at 642 V, and every node of the front end below
   VSS; VREFH ran on to 2 kV within the next 6 us.

Cause
   ngspice's truncation-error check on each capacitor compares the charge error of a step with
   the larger of reltol times the charge and chgtol, whose default is 1e-14 C. That is more than
   the charge that the power-on switches and POR's own capacitor move at the edge, so the check
   never refused the step, and the Newton solution at its end was a false one. The kit's
   res_xhigh_po body resistors, which hold VREF and VREFH, then kept it (shared tool notes: such
   resistors can give a false operating point of hundreds of volts).

Fix
   The four transient benches (tran, powerup, recover, mismatch) set chgtol to 1e-16 C. The same
   record, cut to 0.1 s, stays within the rails with chgtol at 1e-16 and 1e-17 (and with reltol
   at 1e-4), and blows up as before without it; the whole 600 s record with chgtol at 1e-16 took
   57 s, no longer than before, and stayed within the rails (ngspice on the run folder's deck,
   extracted core, outside the project's benches).
