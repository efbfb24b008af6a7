Dummies of the input pair
=========================

Failure
   The first drawing of the core ended each finger row of the input pair in a dummy device with
   its gate, source and drain all on S. It passed DRC and LVS, but Magic gave one of these
   dummies, in an INP island, a source area of 128.2 um2 and a perimeter of 910.7 um, the whole
   S net's junction once more, on top of the areas that every finger already carried, and gave
   the other dummies none. In the front end the INP well then took about 104 fA from that
   junction at tt, 27 C, which the INN well did not. Through the input bias path (about 440 GOhm
   at tt) this put 9 mV between the inputs, the servo ran to its rail and OUT sat 368 mV above
   mid-rail at tt and 494 mV at fast_hot (ac bench, extracted core, ``signoff sim
   signoff/ember_bridge.toml ac noise loop --corner tt,slow_cold,fast_hot``).

Cause
   Magic's extraction puts the area and perimeter of a net's diffusion on a device whose source
   and drain are both that net. For most cells this only moves junction capacitance between
   devices of one net. Here the devices on S sit in four wells that are the two inputs, so it
   moves leakage from one input to the other.

Fix
   The dummies are now poly lines on field beside each finger row, 0.5 um long and 0.1 um from
   the last diffusion, which keep the outer gates' surroundings without forming devices. Every
   finger now carries its own half of each shared strip and the outer finger the whole outer
   strip. With the common source still on the outer strips, the extracted core gave OUT within
   7.6 mV of mid-rail at the three corners (same bench and command). The outer strips now carry
   the drains (doc/notes/servo_margin_drawn_junctions.rst): 46.4 um2 of S junction and
   52.2 um2 of D junction a side, the figures that the schematic and the noise bench's junction
   replica use. Each well island is 37.29 x 10.92 um.
