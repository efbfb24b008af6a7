Pseudo-resistor wells on their own nodes
========================================

Failure
   With every stack device in its own n-well tied to its own source, the DC operating point of the
   whole front end did not converge at ``gmin=1e-15``. ngspice fell back to a transient operating
   point and returned states that were not at rest (VREF at 50 mV, 1.4 uA of supply current). Where
   the operating point did converge, the stacks' inner nodes sagged towards VSS. A 16-device
   pfet_01v8_hvt stack with both ends at 0.5 V sagged by 174 mV at fast_hot with l = 0.35 um and
   collapsed to VSS with l of 0.7 um or more (stack bench of the feedback block, schematic).

Cause
   Each well leaks to the substrate. The leakage must flow through the neighbouring devices'
   reverse-biased drain junctions, which saturate near 76 fA at 70 C, so the middle of a stack
   has no path that can carry it. The servo's low-pass twins and the floating gate of the
   class-AB pull-up have the same structure.

Fix
   The devices of a stack share one well on a driven, quiet node. The feedback stacks' wells are on
   VREF, each servo twin's well is on its own driven end (OUT or VREF), and the floating-gate
   pseudo-resistor's well is on PBIAS. The junctions then sit near zero bias and the wells' leakage
   comes from a driven node. The operating point now converges by gmin stepping at tt, and the
   servo's sense nodes sit within 0.01 mV of their driven ends at every corner (row servo_sense).

Residual
   The OUT twin's last junction saw the output swing against its well, and at 70 C it rectified
   enough current into the sense node to move OUT; the servo rectification note has the
   measurement and the fix.

Later change
   With one well on VREF for all sixteen devices of the INN stack, the junction at OUT's end
   forward-biased into the VREF well whenever OUT went towards VDD. The INN stack now has two
   wells: the eight devices at INN's end on VREF and the eight at OUT's end on OUT. With a single
   device in the OUT well the current into VREF with OUT swept from rail to rail was 11.5 pA at
   fast_hot; with eight it is 0.127 pA (ac bench, row stack_junction, schematic, 2026-12-25).
   The servo's twins no longer exist (doc/notes/power_up_latch.rst).
