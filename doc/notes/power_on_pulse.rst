Length of the power-on pulse
============================

Failure
   With a pulse of about 3 ms, OUT jumped towards a rail at release at slow_cold in power-up runs
   of the schematic made while designing, outside the project's benches.

Cause
   While the pulse ties the servo's state and INP to VREF, VREF drives the 40 pF state capacitor
   and Cin as well as its own decoupling through the 200 MOhm string, so it settles with a time
   constant of about 3.5 ms. A pulse that ends before VREF has settled stores the difference on
   Cf and on the state.

Fix
   The pulse's ramp current runs through ten long copies of the bias unit in series into
   12.7 pF, so it ends 34 ms after the supply ramp at tt (startup bench, por_ms, schematic,
   ``signoff sim signoff/ember_bridge.toml startup --corner tt`` of 2026-12-25).

Failure at sf and 70 C
   At sf, 0.65 V and 70 C the pulse never formed: POR peaked at 0.274 V 0.44 ms into the supply
   ramp and fell to zero, the startup bench's por_fall found no falling edge, and OUT took
   5.7 s to settle after the ramp (crossing runs of revision 7839dc2, doc/crossings.rst).

Cause
   Early in the ramp, before the bias unit conducts, the threshold detector's load cannot pull
   SENSE up, and PORB's weak pull-up lifts PORB with VDD. The latch, gated by PORB, then held
   SENSE low for good.

Fix
   The latch's nfet sits in series with one gated by RAMP, so it can hold SENSE low only once the
   ramp has passed the detector's trip point. With that change the pulse lasts 21.4 ms at sf,
   0.65 V, 70 C and OUT settles 1.24 s after the ramp (``signoff sim
   signoff/crossings/ember_bridge.toml startup --corner sf_low_supply --at temp=0,70`` and the
   same with powerup --at temp=70, extracted core, 2026-12-25).
