Power-on ties during VREF's rise
================================

Failure
   In the sign-off run of revision 86fc030 (extracted core), four of the 40 mismatch samples at
   slow_cold, 0.65 V and 0 C ended the 8 s record with OUT 171 to 318 mV above mid-rail. Their
   records show OUT at the upper rail 10 ms after the supply ramp, still inside the power-on
   pulse, and coming back at a few tens of mV per second after it.

Cause
   While the pulse lasts, VREF is still rising, at about 10 mV/ms at first, and the ties hold INP
   to VREF through one nfet and INN to OUT through two in series (the T that matches their
   leakage once released). With its gate at VDD and its source near mid-rail, each switch has a
   VGS near 0.33 V at 0.65 V, and at ss and 0 C it passes only a fraction of a nA. Following VREF
   takes about 0.3 nA into Cin. INN's pair of switches saturated in samples where they came out
   weak: INN fell behind INP, the OTA drove OUT to the rail in trying to pull INN up, and the
   pulse ended with INN 15 mV under INP. A probe of sample 21 (its deck rerun with INP, INN, OUT,
   VREF, POR and the state saved to 0.3 s) shows INN at 305 mV against INP at 321 mV at release,
   while in sample 1, which passed, INN follows INP to within 0.1 mV with OUT 10 to 20 mV above
   VREF.

Fix
   The three ties are four times wider, w = 1.68 at l = 0.5, which gives four times the current
   for the same VGS and keeps INN's and INP's off switches equal. The eight samples 1, 2, 16, 21,
   25, 29, 33 and 39 at slow_cold and 0 C, rerun from their own decks (extracted core) with
   only the ties changed, end with OUT within 40 mV of mid-rail; 2 and 33 still miss on gain
   (38.93 and 38.89 dB); the whole sign-off run is in doc/notes/yield_drawn_core.rst. By
   hand, each switch now releases about 4 fC of channel charge, and the INP switch's charge
   cancels most of the INN switch's as common mode.
