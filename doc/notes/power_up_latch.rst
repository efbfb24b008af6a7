Power-up latch of the leakage-timed servo
=========================================

Failure
   After a 1 ms supply ramp from zero (transient with uic) with a static bridge offset of -10, 0
   or +10 mV, OUT of the first cut was at a rail 1800 s later at tt, slow_cold and fast_hot, in
   9 cases of 9. At tt it left the rail after 5259 s and then swung from rail to rail with a
   period near 880 s. From the benches' own operating point a 2 mV differential bridge artefact
   of 0.3 s sent OUT to the low rail within 80 s at tt, and at fast_hot OUT oscillated with no
   signal at all. These runs of the schematic were made outside the project's benches.

Cause
   Every time constant and level of the first cut's DC path came from junction leakage, which
   grows about 36,000 times from 0 C to 70 C. Its servo sensed OUT and VREF through two low-pass
   twins whose sense nodes both started at 0 V; the smaller one charged first, the gm cell
   steered its whole current to one side and turned the pull-down off, and the other node then
   charged at about 86 uV/s. The latch was stored charge, not a second DC solution. Each twin's
   well took its DC through the junction at its driven end and acted as a peak detector, which is
   what an artefact rectified. The servo's loop gain reached OUT through the main loop's noise
   gain, which fell as 1/f between the stack pole and the input bias zero, so two poles lay below
   its crossing and its margin was negative at tt and fast_hot.

Fix
   The DC path was rebuilt so that every high-impedance node takes its DC from a bias current or
   a driven node:

   - the servo is one integrator, a sense pair on OUT and VREF whose tails are the PBIAS unit
     divided to about 1 pA, into a 40 pF MIM state node, and a bulk-driven correction pair that
     steers about 1.4 nA (tt) between the first-stage nodes D1 and D2 (ember_ota_servo);
   - a power-on pulse from the same supply (ember_por) ties INN to OUT and INP to VREF, holds the
     servo's state at VREF and ties the class-AB gate to PBIAS for about 34 ms after the ramp at
     tt (startup bench, por_ms), and draws no current once released;
   - every well sits on a driven node; the INN stack's device at OUT has a well of its own on OUT.

   With it, after the ramp OUT stays within 60 mV of VDD/2 from 24 ms at worst (slow_cold at 0 C)
   to the end of the 600 s record, at the three corners, at 0 and 70 C and at both offsets
   (powerup bench, row power_on_settling, schematic, full sign-off run of 2026-12-25). An earlier
   state of the rebuilt path, before the changes in doc/notes/pull_up_ratio.rst and
   doc/notes/servo_crossing.rst, took up to 2.49 s (slow_cold at 70 C).
