Servo margin with the drawn pair's junctions
============================================

Failure
   With the drawn core in every bench, the servo's phase margin at fast_hot fell from 50.9
   degrees (schematic, full sign-off run of revision 6819c94) to 32.5 degrees, its crossing rose
   from 0.239 to 0.409 Hz, and the lower corner at fast_hot from 0.152 to 0.267 Hz (loop_servo
   and ac benches, extracted core, revision 7839dc2, ``signoff sim signoff/ember_bridge.toml
   loop_servo ac --corner tt,slow_cold,fast_hot``). tt and slow_cold hardly moved.

Cause
   The schematic gave each pair finger a perimeter of 0.29 um against its 40 um width. The kit's
   models count the gate edge in the perimeter, so those devices had no sidewall junction at
   all. The drawn fingers carry their real sidewalls, and at 70 C the pair's source junction,
   forward biased by the 50 to 70 mV that the replica loop puts between S and the wells, sets the
   input nodes' resistance R_in. In the main loop's noise gain, which the servo's correction
   sees, the stacks give a pole at 1/(2 pi R_f C_f) and the input nodes a zero at
   1/(2 pi (R_in || R_f) C_tot). At fast_hot R_f/R_in is far above C_tot/C_f, so the zero lies
   well above the pole and the servo's integrator falls at 40 dB a decade between them. The
   crossing lands just above that region.

Attempts
   Three are recorded in doc/attempts/servo_phase_margin_1.rst to _3.rst. Less servo gain moves
   the crossing into the region (28.3 degrees). More gain moves it out but lifts the lower
   corner over 0.3 Hz (35.6 degrees, 0.316 Hz). A lower VREFH helps little (35.4 degrees) and
   costs the gate loop its headroom at slow_cold. Putting the pair's drains rather than its
   source on the outer strips of each finger row takes the long field edges off the forward
   junction: 40.5 degrees at 0.304 Hz, with the lower corner at fast_hot back to 0.195 Hz. That
   layout is kept.

Status
   The row servo_phase_margin (at least 45 degrees) is missed at fast_hot and stands in
   signoff/pending. A real fix must keep R_f/R_in near C_tot/C_f at 70 C, for example with an
   input bias path whose conductance at 70 C is set by the stacks' own junctions rather than the
   pair's, and belongs to a revision of the DC path.
