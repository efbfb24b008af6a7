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
