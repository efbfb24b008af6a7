Transient method and step size of the long records
==================================================

Failure
   Early power-up runs of the rebuilt DC path with the default trapezoidal method and a maximum
   step of a few ms released the power-on pulse too early and left OUT on a rail at tt, while the
   same deck with a 1 ms maximum step settled. These runs of the schematic were made outside the
   project's benches while designing.

Cause
   The power-on pulse is timed by a 12.7 pF capacitor charged by about 0.2 nA through a chain of
   long devices, and its threshold detector switches in microseconds. With trapezoidal
   integration and a long step ngspice stepped over that edge and over the settling of the pA
   nodes it drives, and the truncation error control did not hold it back.

   Later, with the default absolute current tolerance of 1 pA, one power-up run (tt, 0 C,
   -10 mV) jumped at the release of the power-on pulse to a state with VREF at -0.83 V and OUT at
   -0.45 V within one 3 us step, which no current in the circuit can do to VREF's 15 pF; the
   powerup post refused the record (powerup bench, schematic, 2026-12-25). Many nodes here carry
   fA to pA, so a 1 pA residual lets Newton accept a point that does not satisfy their currents.

Fix
   Every long record (tran, mismatch, powerup, recover) uses ``.options method=gear trtol=1
   abstol=1e-15``. The failing power-up case, rerun for 0.2 s with abstol = 1e-15, settled in
   4.9 ms with no excursion, as it did with reltol = 1e-4 instead (ngspice on the bench's
   netlist).
   With it a maximum step of 50 ms gives the same power-up waveform as a 1 ms step, and a 600 s
   power-up record takes a few minutes of one core. Records that read a tone keep a maximum step
   of 0.5 ms (tran) or 2 ms (mismatch), which read the same figures as the 0.2 ms and 0.5 ms
   that they used before (doc/notes/bench_cpu_time.rst).

Length of the tone record
   After the tone starts, the servo takes seconds to settle the offset that the tone's swing
   leaves at its sense pair. On the circuit as it stood before its last two changes (the
   correction pair's W/L and Cin of 29 pF), tran records of 2, 10 and 20 s at 0.65 V and 70 C
   read 4.65 %, 0.70 % and 0.70 % THD at fast_hot and 1.65 %, 0.85 % and 0.84 % at slow_cold
   (tran bench, schematic, 2026-12-25). The tran bench therefore runs 10 s. The mismatch bench
   runs 8 s; that record length was not compared with a longer one.
