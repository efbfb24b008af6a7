servo_crossing, attempt 3
=========================

Circuit
   As attempt 2, with the class-AB pull-up at w = 2.9 um, and the correction pair's wells on the
   state and VREF directly, with no source followers. Then the correction pair at W/L = 1/16
   and Cin of about 29 pF with Cf of about 270 fF, the circuit of this revision.

Run
   ``signoff sim signoff/ember_bridge.toml loop_servo --corner tt,slow_cold,fast_hot`` on the
   uncommitted working tree of 2026-12-25, and the full ``signoff run signoff/ember_bridge.toml``
   of the same tree (schematic).

Figures
   With the wells on the state and VREF: servo_ugf_hz 0.123 at slow_cold, 0.183 at tt, 0.270 at
   fast_hot; servo_pm_deg 90.0, 84.9 and 50.0. With the pull-up resized but the followers still
   in place, slow_cold fell to 0.056 Hz. The circuit of this revision, in the full sign-off run:
   0.103, 0.158 and 0.239 Hz, servo_pm_deg 90.1, 85.7 and 50.9. Missed at tt and fast_hot.
