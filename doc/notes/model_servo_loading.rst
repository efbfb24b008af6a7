OTA block without the servo at fs_cold
======================================

The model's first OTA block held the core alone, with its own bias, reference and gate loop. At
fs_cold its gain was 39.23 dB against the ac bench's 37.37 dB, and its noise 10.3 % under the noise
bench's. At fs, 0.65 V the servo's correction pair sits in triode (doc/notes/correction_pair_skew.rst)
and loads D1 and D2, which lowers the first stage's gain and changes its noise, and the block left
that load out.

Fix: the OTA block is ember_ota with the servo in place and 1 F on the servo's state, so the
correction pair loads D1 and D2 at its own operating point while the integrator does not act in
the small-signal analyses. The model's gain at fs_cold is 37.28 dB and its noise error 4.8 %
(model bench, extracted core).
