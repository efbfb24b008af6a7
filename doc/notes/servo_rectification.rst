Servo rectification at 70 C
===========================

Failure
   THD at 0.65 V was 3.43 % at fast_hot and 70 C, and missed at all three corners at 70 C
   (tran bench, schematic, full sign-off run of 2026-12-24); at 0 C it was under 0.3 %.

Cause
   The OUT twin's well sat on OUT, so its last junction, at the sense end, saw the whole output
   swing against the well and the VREF twin's did not. At 70 C that junction rectified enough
   current to pull the sense node down, the servo lifted OUT by about 75 mV, and the swing hit
   the pull-down's headroom.

Fix
   Each twin's well hangs between two equal MIM capacitors, one from OUT and one from VSS, and
   takes its DC through the junction at its driven end. Both twins' end junctions then see the
   same half swing and rectify alike.

   With the tone starting at time zero, the wells still take about 0.5 s to settle, and OUT's DC
   moves by up to 50 mV meanwhile: a 0.3 s record read 1.72 % at tt and 1.97 % at fast_hot, both
   at 70 C (tran bench, schematic, 2026-12-25). The tran bench now runs 1.2 s and measures the
   last four periods: 0.55 % at tt, 0.36 % at slow_cold and 0.94 % at fast_hot, all at 70 C and
   0.65 V (full sign-off run of 2026-12-25, schematic).

Residual
   0.94 % at fast_hot is close to the 1 % limit, and a change of tone amplitude moves OUT's DC for
   about half a second at 70 C.

Superseded
   This note describes the first cut's leakage-timed servo, which was replaced as a whole when
   the DC path was rebuilt (doc/notes/power_up_latch.rst).
