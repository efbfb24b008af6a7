Servo loop stability
====================

Failure
   Broken at its OUT input with the main loop closed, the output DC servo has a phase margin of
   -86.8 degrees at tt (crossing at 11.8 mHz), -26.6 degrees at fast_hot (0.62 Hz) and 35.4 degrees
   at slow_cold (0.17 mHz), against the 45 degrees of the row servo_phase_margin (loop_servo
   bench, schematic, full sign-off run of 2026-12-25). Without the replica's floor it was
   6.7 degrees at tt and -0.2 degrees at fast_hot. The tran bench cannot show it: it runs 1.2 s,
   and at tt the servo's crossing has a period near 85 s. A negative margin with no
   right-half-plane pole in the open loop means an unstable servo loop; no transient long enough
   to show the oscillation was run.

Cause
   The servo injects a current into the first stage, which the closed main loop carries to OUT
   like an input offset. That path's gain is the main loop's noise gain: 1 + R_f / R_b at DC,
   where R_b is the input bias devices' small-signal resistance and R_f the feedback stack's, and
   Cin / Cf in the band. Between the pole at R_f Cf and the zero at R_b Cin it falls as 1 / f.
   At tt without the floor the servo's loop gain falls from 48.5 dB at DC to -36 dB in the band,
   which puts R_f near 2 x 10^6 times R_b, and with the twin low-pass's own pole the loop carries
   two poles below its crossing (-150 degrees at 0.5 mHz, -173 degrees at the 3.2 mHz crossing).

   Both resistances come from leakage, the bias from the wells' junctions and the stack from hvt
   subthreshold current, so their ratio moves by decades over temperature, and no fixed servo gain
   or twin capacitance puts the crossing where only one pole acts.

   The servo's small-signal figures are also fragile. At fast_hot the loop_servo deck gives a
   crossing at 0.62 Hz and -26.6 degrees in sign-off (one thread), and -25.8 degrees with
   mid-rail nodesets on the sense nodes under ngspice's default threads; with those nodesets under
   one thread its loop gain was -42 dB and flat; that run's operating point was not printed.
   A likely reading, not yet checked, is that the twins'
   stacks sit a few tens of mV from their wells, where their conductance moves by decades for a
   small shift.

Status
   Open, with the row servo_phase_margin in signoff/pending.

Next
   A hand estimate, not yet simulated: the servo is stable with one pole at its crossing if its
   in-band gain without the twin, gm_s / gm_1 times Cin / Cf, is near one half, so that it crosses
   at about half of f_z = 1 / (2 pi R_b Cin), and if the twin's corner lies above that crossing.
   Both ask for a much weaker gm cell (tens of dB below today's) and a twin whose resistance tracks
   R_b, for example a stack of devices biased from the same replica, so that the ratio of the two
   corners holds over temperature. The DC loop gain is then about half of f_z over the main loop's
   pole at R_f Cf, thousands at tt, still enough to hold OUT's DC.

Superseded
   This note describes the first cut's leakage-timed servo, which was replaced as a whole when
   the DC path was rebuilt (doc/notes/power_up_latch.rst).
