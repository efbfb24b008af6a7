Input well diode counted twice in the noise bench
=================================================

The noise bench adds the shot noise of the input nodes' junctions through a noise-only injector
sized from the operating point, because BSIM4 gives its junctions none. The injector summed the
currents of the pair's source and drain junctions on each well and the current of the well's own
diode to substrate (``dinp``, ``dinn``). The diode is a plain ngspice ``d`` element, and ngspice
gives such a diode the shot noise 2qI of its own current, so that current was counted twice.

A breakdown of the output noise by device at fast_hot (``noise`` with a summary point, extracted
core) showed each well diode at 5.3 uV input-referred beside the injector's 8.7 uV, and the
injector's current matched the replica's junctions plus the diode.

Fix: the injector carries the pair's junctions alone. irn_uv at fast_hot fell from 20.95 uV to
19.45 uV (``signoff sim signoff/ember_bridge.toml noise --corner fast_hot``, extracted core); the
cold corners, where the junctions carry femtoamperes, did not move.
