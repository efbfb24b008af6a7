Headroom of the servo's correction pair at 0.65 V
=================================================

Failure
   With the correction pair of standard-VT pfet_01v8 devices, the ac bench at slow_cold found a
   DC solution with OUT 230 mV below VDD/2 and the servo's state at VSS (ac bench, schematic,
   ``signoff sim signoff/ember_bridge.toml ac --corner slow_cold`` of 2026-12-25). At tt and 0.65 V
   the state sat 75 mV below its midpoint.

Cause
   The pair's gates sit at VSS, so its common source needs VSG of about one threshold. At ss,
   0 C and 0.65 V that is more than the supply leaves above the tail, which ran in triode with
   7 mV across it and passed 0.21 nA instead of about 1.5 nA. The servo's range fell to about
   1.2 mV at the input, less than the OTA's systematic offset there, and in the DC solution, where
   the input bias resistance of about 6e13 Ohm has had all the time it needs, the residual offset
   times the DC noise gain put OUT 230 mV low. The 600 s power-up record does not show it,
   because at 0 C the input nodes' time constant is about 20 minutes.

Fix
   The correction pair is pfet_01v8_lvt. At slow_cold the tail then passes about 1 nA, the state
   sits 122 mV below its midpoint and OUT 2.4 mV above VDD/2 in the same operating point
   (ngspice on the ac bench's netlist, schematic).

Second failure
   With lvt devices of w = 2, l = 2 um and their gates at VSS, at ff, 0.65 V and 70 C the pair's
   common source sat at 0.14 V, 10 mV above D1 and D2. The pair ran in triode, its drains loaded
   the first stage's output, and the midband gain there was 37.57 dB (ac bench,
   ``signoff sim signoff/ember_bridge.toml ac --corner fast_hot`` at 0.65 V, schematic); a 20 s
   tran record at the same conditions read 37.50 dB.

Fix
   The pair is w = 0.5, l = 8 um, W/L = 1/16, whose higher VSG lifts the common source about
   0.12 V at the same current; its bulk transconductance, which sets the servo's gain, does not
   depend on W/L in weak inversion. The midband gain at ff, 0.65 V and 70 C is then 39.85 dB,
   and 40.34 dB at 1.0 V (same bench, schematic).
