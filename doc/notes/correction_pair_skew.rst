Servo correction pair at the skewed corners
===========================================

Failure
   At fs, 0.65 V, the servo's state runs to the end of its range (-108 mV at 0 C, -88 mV at
   70 C), its crossing falls to 0.017 to 0.028 Hz, the midband gain drops to 37.1 dB and, at
   70 C, OUT sits 70 mV above mid-rail with 8.6 % THD (crossing runs of revision cbb53db,
   doc/crossings.rst).

Cause
   The correction pair's gates were at VSS, so its common source S2 sat one lvt pfet VSG above
   ground, while D1 and D2 sit one nfet load diode voltage above ground. The two move apart
   with the skew between the pfet and the nfet. In the ac bench's operating point at 0.65 V
   (schematic core, ``signoff sim signoff/crossings/ember_bridge.toml ac --corner
   slow_cold,fast_hot,tt,sf_low_supply,ss_passives_low,fs_low_supply --at temp=0,70 --at
   vdd=0.65 --schematic``), S2 stood above D1 by 131 mV at tt and 0 C, 183 mV at slow_cold,
   277 mV at sf and 0 C, but only 12 mV at fs at 0 C and at 70 C. There the pair is in triode:
   its 1.4 nA no longer steers, and its drains load the first stage's output, which takes the
   gain with it. At sf and 0 C, S2 is 0.48 V, within 0.1 V of the node above it in its tail.

Attempts (ac bench unless named, ``signoff sim signoff/crossings/ember_bridge.toml ac --corner
fs_low_supply,sf_low_supply,slow_cold,tt,fast_hot --at temp=0,70 --at vdd=0.65 --schematic``
on a copy of the tree with the one change, 2026-12-25)
   1. Standard-VT pfets for the pair: S2 rises past what its seven-unit tail can supply at
      0.65 V, and OUT goes to the rail at most corners.
   2. The correction current into the self-cascode's middle nodes X1 and X2, about 30 mV above
      VSS, in place of D1 and D2: the pair stays in saturation at fs, but OUT still sits 82 mV
      high at fs and 70 C, and the servo's margin falls to 33 degrees at 70 C at tt, slow_cold
      and fast_hot (same command, with loop_servo).
   3. The pair's gates on VG, the input pair's gates, at the same W/L of 1/16: S2 then sits one
      input-pair VSG plus the ratio of current densities above the input pair's source, about
      0.49 V at every corner. fs at 0 C recovers (39.41 dB, f_low 0.046 Hz, state at -33 mV),
      but S2 stands 166 mV above the wells of the state and VREF, and at 70 C the forward
      junctions put 0.7 pA on the state, about half the sense tail: OUT sits 92 mV low at tt,
      74 mV low at slow_cold and 297 mV low at fs.
   4. Gates on VG with the pair at the input pair's current density, W/L = 5.6 (w = 11.2,
      l = 2): S2 follows the input pair's source, 30 to 40 mV above VREF, and 0.09 V or more
      above D1. fs at 0 C: 39.37 dB, f_low 0.063 Hz, state at -26 mV; every other case within
      12 mV of mid-rail at 0 and 70 C. fs at 70 C: OUT 261 mV low, and the tran and powerup
      benches at fs (``signoff sim signoff/crossings/ember_bridge.toml tran powerup --corner
      fs_low_supply --at temp=0,70 --at vdd=0.65 --schematic``) give 39.13 dB with 1.44 % THD
      at 0 C, and at 70 C 35.6 dB with 24.8 % THD and OUT ending 261 mV low after 600 s. The
      record shows OUT following the input nodes' slow bias settling down to the rail within 3 s
      of the pulse, while the state moves only 10 mV: the servo's sense pair has its sources at
      its mirror diodes' voltage (SA 134.3 mV, NA 134.3 mV) and so no gain. At pA and 70 C the
      lvt sense pfets need a VSG below zero, so their sources sit under OUT and VREF, while the
      nfet mirror diodes stand 0.13 V above VSS at fs. The same operating points show SA - NA of
      5 mV at fs and 0 C, 8 mV at ff, 0.65 V and 70 C, and 30 mV at tt and 70 C.
      With the extracted core, in a sign-off run of revision 502bf44 (``signoff run
      signoff/ember_bridge.toml``, stopped once these figures were in): f_low 0.303 Hz at
      fast_hot against at most 0.3, THD 1.60 % at fast_hot, 0.65 V, 70 C, and mismatch yield
      36 of 40 at slow_cold and 0 C and 10 of the first 14 samples at 70 C, with OUT 62 to
      273 mV off in the misses there. With S2 only 30 to 40 mV above the wells, a state driven
      100 mV below VREF forward-biases the well junction at 70 C, which narrows the servo's
      range. Not kept; the pair is back on VSS at W/L = 1/16.
   5. With 4, the sense pairs at W/L of 1/28.6 in place of 1/4 (w = 0.42, l = 12) to lift their
      sources: SA - NA grows to 106 mV at tt and 70 C and 38 mV at ff, 0.65 V, 70 C, but stays
      at 24 mV at fs and 0 C and none at fs and 70 C, where OUT sits 168 mV low. The sources
      rose by 19 mV at fs and 0 C, against about 60 mV that the W/L alone would give in weak
      inversion; what else carries the pA there was not looked into. Not kept.
      With standard-VT sense pfets in place of lvt, the sources reach VDD at 0 C and the sense
      tails stop (0.01 pA). Not kept.

Status
   Not mended. Gating the pair from VG mends fs at 0 C but costs f_low and THD at fast_hot and
   yield at 70 C; at fs and 70 C nothing tried holds OUT, because the servo's sense pair needs
   sources that stay above its mirror diodes there, where the lvt pfets at pA need a VSG below
   zero and the nfet diodes stand 0.13 V up. fs at 0.65 V stays in signoff/pending with the
   figures of the crossing runs.
