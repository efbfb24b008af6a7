Leakage and bins of long devices at the corners
===============================================

Failure
   Three slips of device choice met while rebuilding the DC path (runs of the schematic outside
   the project's benches, while designing):

   - a pfet_01v8_lvt of w = 1, l = 20 um passes about 27 pA at VSG = 0 at ff and 70 C, more than
     the 1 pA servo tail that a chain of such devices was meant to divide down to;
   - ngspice rejects the ss card of pfet_01v8 at w = 0.42, l = 20 um (negative pclm), and of
     nfet_01v8 at l = 20 um;
   - reset switches of w = 1, l = 0.15 um on the servo's state gave a -23 mV offset of the sense
     pair at fast_hot, because their leakage depends on their drain voltage.

Fix
   The current dividers use lvt devices only where a bias holds them well on, and standard-VT
   devices at l = 16 um or less where they must stay off; no device is longer than 20 um, and
   standard-VT devices are at most 16 um long. Switches on pA nodes are w = 0.42 um with l of
   0.5 um or more, and the servo's reset switch has an equal device held off on the other
   mirror node, so that both sides of the integrator leak alike.
