Model records
=============

The behavioural model of the front end was run on a synthetic bridge record of 10 minutes sampled at
2 kHz, once for each corner's parameters. The bridge holds a pulse at 1.2 Hz with three harmonics (1
mV peak to peak), breathing strain at 0.25 Hz (0.5 mV peak to peak), baseline wander below 0.05 Hz
(1.5 mV rms), a static offset of 8 mV and 6 motion artefacts. Of these, 3 are excursions of 2 to 30
mV lasting 0.1 to 2 s and 3 are baseline shifts of 10 to 50 mV that stay. The record uses seed 1,
and each corner's input-referred noise is added with seed 2.

THD is taken from a separate noiseless 20 Hz tone whose bridge amplitude gives 300 mV peak to peak
at OUT, over 20 periods after ten time constants of the lower corner. The recovery from an artefact
is the time after its end from which the mean of OUT over the next 1 s stays within 60 mV of VDD/2
up to the next artefact or the end of the record. OUT counts as in range when it lies more than 1 mV
inside its saturation limits. The goals are THD of at most 1 %, every recovery within 3 s and at
least 0.99 of the time in range, and a value that misses its goal is marked as missed.

The page was written by ``python3 model/records.py build/model/spec/model/tt/model.json
build/model/spec/model/slow_cold/model.json build/model/spec/model/fast_hot/model.json
build/model/spec/model/sf_hot/model.json build/model/spec/model/fs_cold/model.json --minutes 10
--out doc/model_records.rst --plot doc/model_spectrum.png``. The model bench ran under make model on
revision a547b71, with the OTA core extracted, and the records on revision 5fe5d16, whose changes to
the model touch only its input checks.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD at 300 mV pp, %
     - Recovery, median, s
     - Recovery, largest, s
     - Fraction in range
     - Never recovered
   * - tt
     - 0.070
     - 8.65 (missed)
     - 24.06 (missed)
     - 0.9338 (missed)
     - 0 of 6
   * - slow_cold
     - 0.516
     - never (missed)
     - never (missed)
     - 0.0935 (missed)
     - 4 of 6 (missed)
   * - fast_hot
     - 0.062
     - 1.37
     - 2.48
     - 0.9946
     - 0 of 6
   * - sf_hot
     - 0.881
     - 1.78
     - 3.23 (missed)
     - 0.9918
     - 0 of 6
   * - fs_cold
     - 1.438 (missed)
     - never (missed)
     - never (missed)
     - 0.6790 (missed)
     - 3 of 6 (missed)

Spectrum
--------

The largest peaks of OUT's spectrum at tt are listed below, from a Welch density with a resolution
of 0.0305 Hz. The rms is summed over 5 bins around each peak.

.. list-table::
   :header-rows: 1

   * - Frequency, Hz
     - RMS at OUT, mV
   * - 1.200
     - 26.409
   * - 0.243
     - 16.861
   * - 2.400
     - 14.685
   * - 3.600
     - 8.056
   * - 0.482
     - 4.376
   * - 4.800
     - 4.016
