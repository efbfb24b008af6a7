THD at 0.65 V and 70 C
======================

Failure
   THD at 300 mV peak-to-peak, 20 Hz, 0.65 V and 70 C is 1.21 % at sf (crossing runs of revision
   95e1ab2, doc/crossings.rst), against at most 1 %. The same conditions give 0.98 % at
   fast_hot, 0.67 % at slow_cold and 0.40 % at tt (sign-off run of 95e1ab2, extracted core).

Cause, as far as it was followed
   The tran record at tt, 0.65 V, 70 C, rerun with the internal nodes saved (ngspice on the run
   folder's deck, extracted core), puts OUT's distortion mostly in the third harmonic (0.38 %
   against 0.11 % second), and the error between INP and INN carries the same third harmonic,
   so it comes from the OTA's own nonlinearity over the swing, divided by a loop gain at 20 Hz of
   about 9 there. D2 carries 3.4 % third harmonic for the 1.35 mV that it swings, which points to
   the second stage's gain changing over the swing; that stage was not probed further. At sf, OUT's mean in the tone record is
   18 mV above mid-rail and its peak 490 mV, 160 mV under VDD; at tt it is 21 mV below.

Attempts (tran bench, ``signoff sim signoff/crossings/ember_bridge.toml tran --corner
sf_low_supply --at temp=70`` and the sign-off corners, on copies of the tree with the one change,
2026-12-25)
   1. The servo's sense pairs at W/L = 1/28.6 in place of 1/4 (w = 0.42, l = 12), which lifts
      their sources off the mirror diodes at 70 C (doc/notes/correction_pair_skew.rst): 1.27 % at
      sf, 70 C, and worse at tt (0.95 %) and slow_cold (0.92 %) at 70 C; better only at fast_hot
      (0.66 %). Extracted core. Not kept.
   2. Cc halved (drawn at 10.6 um in place of 15 um; the copy's GDS passed DRC and LVS): 1.23 %
      at sf, 70 C, and 0.99 % at fast_hot, 0.41 % at tt and 0.69 % at slow_cold at 70 C. The gain
      at slow_cold rose by only 0.05 dB and f_high by half: the loop gain at 20 Hz is set by the
      OTA's DC gain, not by its bandwidth. Extracted core. Not kept.
   3. Cq, the pull-up's coupling capacitor, at 14 um in place of 10 um, so that the pull-up
      follows more of D2's swing: 1.24 % against 1.32 % for the same schematic without the change
      (``--schematic``; the drawn Cq has no room to grow without moving its neighbours). Not
      kept.

Status
   Missed at sf, 0.65 V, 70 C after three recorded attempts, and listed in signoff/pending. What
   the attempts point to is more DC gain in the OTA at 0.65 V, which is a change of the drawn
   core's devices, not of its compensation.
