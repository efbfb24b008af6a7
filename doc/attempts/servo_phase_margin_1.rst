servo_phase_margin, attempt 1
=============================

Circuit
   Revision 7839dc2 (drawn core with the input pair's common source on the outer strips), with
   the correction pair's tail made of 14 PBIAS units in series in place of 7, which halves the
   servo's gain at every corner.

Run
   ``signoff sim signoff/ember_bridge.toml loop_servo ac --corner tt,slow_cold,fast_hot`` on a
   copy of that revision with the one change, 2026-12-25 (extracted core).

Figures
   servo_pm_deg 78.4 at tt, 90.2 at slow_cold, 28.3 at fast_hot; servo_ugf_hz 0.085, 0.051 and
   0.287. The same revision without the change gives 83.6, 90.0 and 32.5 degrees at 0.158, 0.100
   and 0.409 Hz. A lower crossing lies closer to the pole and zero pair that the input nodes
   make at 70 C, so the margin at fast_hot falls. Missed at fast_hot.
