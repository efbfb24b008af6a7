Servo correction pair at the skewed corners
===========================================

Failure
   At fs, 0.65 V, the servo's state runs to the end of its range (-108 mV at 0 C, -88 mV at
   70 C), its crossing falls to 0.017 to 0.028 Hz, the midband gain drops to 37.1 dB and, at
   70 C, OUT sits 70 mV above mid-rail with 8.6 % THD (crossing runs, doc/crossings.rst).

Cause
   The correction pair's gates are at VSS, so its common source S2 sits one lvt pfet VSG above
   ground, while D1 and D2 sit one nfet load diode voltage above ground. The two move apart
   with the skew between the pfet and the nfet. In the ac bench's operating point at 0.65 V
   (schematic core, ``signoff sim signoff/crossings/ember_bridge.toml ac --corner
   slow_cold,fast_hot,tt,sf_low_supply,ss_passives_low,fs_low_supply --at temp=0,70 --at
   vdd=0.65 --schematic``), S2 stands above D1 by 131 mV at tt and 0 C, 183 mV at slow_cold,
   277 mV at sf and 0 C, but only 12 mV at fs at 0 C and at 70 C. There the pair is in triode:
   its 1.4 nA no longer steers, and its drains load the first stage's output, which takes the
   gain with it. At sf and 0 C, S2 is 0.48 V, within 0.1 V of the node above it in its tail.

Tried
   1. Standard-VT pfets for the pair: S2 rises past what its seven-unit tail can supply at
      0.65 V, and OUT goes to the rail at most corners (same command).
   2. The correction current into the self-cascode's middle nodes X1 and X2, about 30 mV above
      VSS, in place of D1 and D2: the pair stays in saturation at fs, but OUT still sits 82 mV
      high at fs and 70 C, and the servo's margin falls to 33 degrees at 70 C at tt, slow_cold
      and fast_hot (same command, with loop_servo).
   No single W/L of the pair fits the spread: fs needs about 80 mV more of S2, and sf has none to
   give.

Status
   Not mended. The pair's gates need a bias that follows the load diode's voltage, so that
   S2 - D1 depends on the pfet alone. fs at 0.65 V is listed in signoff/pending with its figures.
