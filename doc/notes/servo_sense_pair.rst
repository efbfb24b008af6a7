Servo sense pair at 70 C
========================

Failure
   A bulk-driven sense pair for the servo, with its wells on OUT and VREF, latched at 70 C: with
   OUT at its low rail after power-up the well on OUT forward-biased the pair's source and the
   pair steered its tail the wrong way, so the servo held OUT at the rail (runs of the schematic
   outside the project's benches, while designing).

Cause
   At 70 C a source-to-well junction at 0.3 V forward bias passes more than the pA tail, so the
   pair's transconductance vanishes and then changes sign at the rail.

Fix
   The sense input is gate-driven: a doublet of two lvt pfet pairs on their own tails, one
   device on OUT against eight on VREF and eight on OUT against one on VREF, each device's well
   on its own tail. The offset of VT ln 8 between the two pairs keeps the gain near balance low
   while the whole tail is still there to slew the state.

Residual
   At ff, 0.65 V and 70 C the pair's tail sits below its gates (the lvt devices need a negative
   VSG for 2 pA), so its headroom is small and the two directions of slewing are unequal.
