Input bias device width
=======================

Failure
   With the input bias devices and their replica at the minimum width (w = 0.42 um, l = 2 um),
   40 mismatch samples at slow_cold, 0.65 V and 70 C passed 13 times (mismatch bench, schematic,
   full sign-off run of 2026-12-24).

Cause
   Each input sits only VT ln 3 below VREF, about 32 mV at 70 C, set by the ratio of the
   replica's current to the bias devices'. In weak inversion a VT mismatch between the replica and
   the bias devices scales that ratio exponentially, and at the minimum width it moved the two
   inputs' DC levels apart by enough to use up the servo's range. This reading comes from the
   sizes; the samples' node voltages were not kept.

Fix
   All seven devices are ten times wider, w = 4.2 um, with their junction areas to match. The
   mismatch run at slow_cold and 70 C passes 40 of 40 samples (full sign-off run of 2026-12-25).

Later change
   With the rebuilt DC path the devices are w = 12.6 um, l = 1.2 um (W/L = 10.5 against 2.1). At
   ss and 0 C a standard-VT pfet with all of VREF across it passes about 0.12 fA per unit of
   W/L, so at W/L = 2.1 the three bias devices a side could not carry the floor's current and
   the input bias resistance at slow_cold was about 6e13 Ohm, above the DC path's bound of 1e13 Ohm; at
   W/L = 10.5 the ac bench's figure rb_gohm is 9780 GOhm at slow_cold (schematic, 2026-12-25).
   The replica well is 400 um^2, so the bias is 1.3 times the input well's leakage instead of
   1.5, which raises the bias resistance at 70 C and keeps the bias zero under the servo's
   crossing at fast_hot.
