Servo crossing over the corners
===============================

Failure
   The row servo_crossing holds the servo's crossing between 0.09 and 0.15 Hz at every
   corner. The servo is an integrator whose gain is set by bias currents, so its
   crossing follows the PBIAS unit current (7.6 nA at slow_cold, 10.3 nA at tt, 14.4 nA at
   fast_hot in the loop_servo deck's operating point), the state capacitor's corner and the
   main loop's noise gain, a spread of about two before any error of the current dividers.

Attempts (loop_servo bench, schematic, ``signoff sim signoff/ember_bridge.toml loop_servo
--corner tt,slow_cold,fast_hot``, 2026-12-25)
   1. Sense tails from divider stages whose mirror devices were five to sixteen times longer
      than their diodes: 0.038 Hz at slow_cold, 0.121 Hz at tt, 0.268 Hz at fast_hot.
   2. Each mirror built of units as long as its diode: 0.053, 0.153 and 0.232 Hz. The second
      stage's ratio still moved from 1/36 at tt to 1/70 at slow_cold, because the last stage's
      standard-VT diode, at the tails' current density in l = 64 um, needed all but 18 mV of the
      0.65 V supply. With that stage's diode and tails at l = 4 um, so that the chain keeps about
      0.1 V: 0.085, 0.138 and 0.215 Hz, phase margin 44.7 degrees at fast_hot. The tails then
      track the unit current (0.88, 1.27 and 2.05 pA).
   3. Once the class-AB pull-up was resized (doc/notes/pull_up_ratio.rst) the state at slow_cold
      sat higher, the source followers on the correction pair's wells left their current
      sources 32 mV there, and slow_cold fell to 0.056 Hz. With the wells on the state and VREF
      directly: 0.123 Hz at slow_cold, 0.183 Hz at tt and 0.270 Hz at fast_hot, phase margin
      90.0, 84.9 and 50.0 degrees. With the correction pair at W/L = 1/16
      (doc/notes/servo_correction_headroom.rst) and Cin of about 29 pF with Cf of about 270 fF,
      the circuit of this revision: 0.103, 0.158 and 0.239 Hz, phase margin 90.1, 85.7 and 50.9
      degrees (full sign-off run, schematic).

Status
   Missed at tt and fast_hot after three attempts; the row stands in signoff/pending and is
   recorded as out of reach (doc/attempts/servo_crossing_1.rst to _3.rst). Scaling the servo's
   gain down would centre the crossing (0.066 to 0.153 Hz for a factor of 0.64) but moves
   fast_hot's crossing towards the input bias zero, which at 70 C the pair's source-to-well
   junction sets, and the phase margin there falls (44.7 degrees at 0.215 Hz in attempt 2, with
   Cin = 20 pF). The lower corner, which the crossing sets, meets its rows: f_low from 0.103 Hz
   (slow_cold) to 0.152 Hz (fast_hot) against at least 0.05 Hz and at most 0.3 Hz (ac bench,
   full sign-off run, schematic).
