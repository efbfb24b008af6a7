CPU time of a sign-off run at five corners
==========================================

Failure
   With the corners sf_hot and fs_cold in the locked limits and the model bench added, one
   ``signoff run signoff/ember_bridge.toml`` took 27,300 CPU-seconds on this machine with eight
   runs at once, against 3 CPU-hours for all the simulations of one CI run on two cores. By the
   sums of the run folders' times, the mismatch samples (80 runs) took 45 % of it, the tran bench
   (15 runs of a 10 s record) 28 % and the ac bench (16 runs) 13 %. Most of the ac bench's time
   went to its sweep of the INN stack's junction current, whose eleven points each solved the
   whole front end again, each by gmin stepping under the kit's compatibility mode.

Fix
   - The stack's sweep moved to a deck of its own, benches/stack.sp, with the feedback network on
     sources around it; its figure is unchanged (0.0014884 pA at tt and 0.12746 pA at fast_hot,
     as in the ac bench before) and it runs in about 2 s.
   - The tran bench reads its tone at a maximum step of 0.5 ms instead of 0.2 ms. At 0.65 V and
     70 C the two steps read THD of 1.2093 % and 1.2052 % at sf_hot, 0.9773 % and 0.9701 % at
     fast_hot, and 0.4022 % and 0.4031 % at tt, and the same gain to 0.001 dB (tran bench,
     extracted core).
   - The mismatch bench keeps its 8 s record at a maximum step of 2 ms instead of 0.5 ms. Over
     the first 24 samples at 70 C and 24 at 0 C every sample's pass figure was the same as at
     0.5 ms, the gain within 0.023 dB and OUT's DC within 2.9 mV; a step of 1 ms gave the same
     pass figures over 24 and 23 samples, within 0.0076 dB and 3.7 mV (mismatch bench at
     slow_cold, extracted core).
   - At 0 C the mismatch record ends at 4 s, and at 70 C it runs on to 8 s: the deck stops the
     transient at 4 s and resumes it when the devices' temperature is above 35 C. At 0 C the 40
     samples of this deck passed as those of the 8 s record at 0.5 ms, with the gain within
     0.0076 dB and OUT's DC within 4.1 mV; at 70 C its first four samples read the 8 s record's
     figures within 0.58 mV. A 4 s record at 1 ms had kept the pass count at 0 C (38 of 40) but
     passed 25 of 40 at 70 C against 37 of 40, and a 4 s record at 0.5 ms moved OUT's DC at 70 C
     by up to 30 mV in its first four samples: at 70 C a short record ends before the servo has
     settled the offset that the tone's swing leaves.

Power-up records resolved through the pulse
   The powerup bench now keeps every step from the ramp's end to the power-on pulse's release at
   5 us or less (doc/notes/power_on_loop.rst), by the truncation-error control on a dummy 20 kHz
   sine for the first 50 ms, at about half the time points of a breakpoint every 5 us: a
   breakpoint every 5 us took 463 CPU-seconds for one record at tt, 27 C, -10 mV and the dummy
   sine 303 (powerup bench, each run beside one other, on the first version of this tie, without
   its limiter). On that version a maximum step of 200 ms instead of 50 ms after the pulse moved
   settle_s at slow_cold by up to 9 % (0.868 s against 0.796 s at 70 C), so the 50 ms step stays.

   In the sign-off run of revision 3057ec4, with eight runs at once, the run folders' times add up
   to 18,716 s: powerup 8,280 s (22 runs), mismatch 4,067 s (80), tran 2,534 s (15), model 1,411 s
   (6), recover 627 s (10), and every other bench under 400 s. That is over the 3 CPU-hours that
   one CI run on two cores allows, and this change does not bring it back under; signoff/pending
   lists it.

   In the sign-off run of revision f5e387d, eight runs at once, the run folders' times (each
   log's last write against its deck's) add up to about 15,600 s without the model bench:
   powerup 6,351 s, mismatch 4,234 s, tran 3,029 s, recover 457 s and every other bench under
   350 s. The whole CI run took 54 min on eight cores.
