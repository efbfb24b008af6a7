Operating point near 0 C
========================

Failure
   At slow_cold (ss, 0 C) the DC solution of several decks failed by gmin and source stepping and
   ended in ngspice's transient operating point, which the post refuses. In the mismatch run at
   slow_cold and 0 C, 15 of 40 samples gave no value (mismatch bench, schematic) once the input
   bias devices were widened to 4.2 um.

Cause
   Near 0 C the wells leak a few aA and the replica, and with it the input bias devices, runs on
   that current. The inputs then sit behind resistances near 10^15 Ohm, as large as the
   simulator's gmin of 1e-15 S, and Newton steps lose them. The plain bias pfets cannot carry more
   than about 0.3 fA each at ss and 0 C with VREF across them, whatever sinks VB.

Attempts
   1. A floor under the replica: a long pfet pair on the PBIAS unit into wide nfet diodes and one
      lvt nfet of l = 20 um sinking from VB. The mismatch runs without a value fell to 5 of 80,
      all at 0 C, and the slow_cold decks converged, but that nfet
      passes 0.42 pA at ff and 70 C with VGS near zero, more than the replica's own leakage, and
      f_low at fast_hot rose from 0.18 Hz to 0.33 Hz (ac bench, schematic).
   2. lvt bias pfets: at 0 C the floor then sets 47 fA, but at fast_hot the bias devices conduct
      at VSG = 0 and tie the inputs to VREF (operating point only, schematic).
   3. The sink as three l = 20 um nfets in series: 0.20 pA at fast_hot and 0.65 fA at slow_cold
      (operating point of the ac deck, schematic), and f_low at fast_hot is 0.264 Hz (ac bench,
      schematic). This is the floor in ember_fb now. With it alone the
      slow_cold ac, loop and noise decks still failed; with dynamic gmin stepping at
      gminfactor = 2 instead of ngspice's 10 they converge, and the main loop deck converges at
      every corner only at gminfactor = 3, which it sets for itself. Three of the 80 mismatch
      runs at 0 C still fail (six with gminfactor = 3). Spice3 gmin stepping with 100 steps and
      an rshunt of 1e16 or 1e17 Ohm each helped some decks and broke others, and were not kept.
      A per-deck gminfactor for the mismatch deck (1.5, 2.5, 3, 4 or 6) left 5 to 9 of the 40
      samples at 0 C without a value.
   4. Nodesets at mid-rail on the servo's two sense nodes. Run alone with ngspice's default
      threads, the three failing samples then converged, with OUT 8 to 31 mV below mid-rail
      (mismatch deck, operating point only, schematic). In the sign-off run, with one thread,
      the same three still failed, and the servo loop deck at fast_hot landed on an operating
      point where its loop gain was -42 dB and flat, so the nodesets were taken out again.

Status
   Closed by the later change below.

Later change
   With the rebuilt DC path, the input bias devices at W/L = 10.5 and without ``noopiter`` in the
   options (doc/notes/operating_point_search.rst) every op-based bench converges at slow_cold,
   and the mismatch bench takes OUT's DC from a power-up transient, not from an operating point,
   so every sample gives a value at 0 C and at 70 C.
