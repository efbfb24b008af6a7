gmin check at fast_hot
======================

Every deck runs with ``gmin=1e-15``, because ngspice's default of 1 pS across each junction is larger
than the pseudo-resistor stacks and the well junctions that set this design's low-frequency behaviour.
To show that the figures then follow the circuit and not the simulator, the ac bench was run at
fast_hot (ff, 1.0 V, 70 C, res and cap low) at ``gmin=1e-15`` and at ``gmin=1e-16`` with
``make gmin-check``. Both runs are of the schematic, on 2026-12-25, with the netlists of this
revision (rebuilt DC path, options ``gmin itl1=1000 gminfactor=2``). Earlier records, on the first
cut's netlists, gave the same agreement (f_low 0.264022 and 0.264105 Hz; 1.7271 and 1.7256 Hz).

At 1e-16 the operating point and the AC sweep converged, but one point of the stack sweep that
follows them (OUT swept from rail to rail, for stack_vref_pa) passed through a singular-matrix
warning during gmin stepping, and the bench's op post refuses any log with that warning, so
signoff gave no row values for that run. The band figures below at 1e-16 were read from the same
run's ac.dat with ``python3 scripts/measure.py band ac.dat --reference 20``; the DC figures are those
the deck printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - gmin 1e-15
     - gmin 1e-16
   * - gain_db
     - 40.2929
     - 40.2929
   * - f_low_hz
     - 0.152388
     - 0.152477
   * - f_high_hz
     - 437.662
     - 437.648
   * - vsb_mv
     - 77.510
     - 77.459
   * - vin_dc_mv
     - -23.326
     - -23.259
   * - out_dc_mv
     - 3.713
     - 3.663
   * - servo_state_mv
     - -12.274
     - -12.293
   * - stack_vref_pa
     - 0.12747
     - 0.12661

The lower corner moves by 0.06 % and the DC levels by less than 0.1 mV, so 1e-15 is low enough at
fast_hot. The check was not run at slow_cold, where the junction currents are of the order of
gmin itself; there the levels may depend on gmin.
