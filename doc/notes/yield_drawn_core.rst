Yield with the drawn core
=========================

Failure
   With the extracted core in the chain, 25 of 40 mismatch samples passed at slow_cold, 0.65 V
   and 0 C (sign-off run of revision cbb53db), against 38 of 40 on the
   schematic of revision 6819c94. Most of the misses were samples whose gain lay just under
   39 dB.

Cause
   At slow_cold the main loop's gain at 20 Hz is about 5.5 and nearly real, because 20 Hz lies
   close to the OTA's dominant pole there, so the closed-loop gain sits about 1.4 dB under
   Cin/Cf. The extracted core's open-loop gain at 20 Hz is 1.4 dB lower than the schematic's
   (core_gain, 55.4 dB against 56.9 dB), which took the nominal gain at slow_cold from 39.4 dB to
   39.2 dB, and mismatch spreads it by a few tenths of a dB.

Fix
   Cf of 11.17 um in place of 11.43 um centres the gain between 39.5 dB at slow_cold and
   40.7 dB at fast_hot (ac bench). In the full sign-off run of revision 86fc030, 33 of 40
   samples pass at 0 C: three miss on gain (38.82 to 38.93 dB) and four on OUT's DC (171 to
   318 mV, all above mid-rail), which was read then as an offset beyond what the servo's 1.4 nA
   correction can take back.

Second cause
   The four samples that missed on OUT's DC were not out of the servo's range. Their records
   show OUT at the upper rail 10 ms after the supply ramp, inside the power-on pulse, and coming
   back at a few tens of mV per second after it: the power-on ties could not make INN follow
   VREF's rise (doc/notes/power_on_ties.rst).

Second fix
   The power-on ties are four times wider. In the sign-off run of revision 95e1ab2 (``signoff
   run signoff/ember_bridge.toml``, extracted core), 38 of 40 samples pass at 0 C, both misses on
   gain (38.89 and 38.93 dB), and 37 of 40 at 70 C, where samples 5, 7 and 34 miss on OUT's DC
   (202, -115 and -77 mV) as they did before the change. The row yield is met at both
   temperatures.

Status
   Met. The gain at slow_cold and 0 C still sits about 0.5 dB under 40 dB, because the main
   loop's gain at 20 Hz there is set by the OTA's DC gain; halving Cc raised it by only 0.05 dB
   (doc/notes/thd_low_supply_hot.rst).
