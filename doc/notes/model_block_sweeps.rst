Block sweeps at femtoamperes and under the kit's compatibility mode
===================================================================

Two faults of the model's first block decks, both met at slow_cold.

The input level was found from the current that the OTA block's source on INP delivered to the
pair's junctions. At 0 C those junctions carry a few fA, below the operating point's current
tolerance, and the source's current wandered by several fA from point to point, so the network's
and the wells' currents crossed zero nowhere in the sweep and the bench stopped. The junction
currents are now read from the replicas of the drawn junctions, whose currents the device model
computes from the node voltages, as the noise bench's injector does.

ngspice runs every deck with ``ngbehavior=hsa``, which signoff sets for this kit. Under it each
point of a dc sweep of the OTA block or of the servo started a dynamic gmin stepping: 61 points of
the wells' sweep took 82 s, and the servo's two sweeps 54 s at slow_cold, against about 1 s each
without the mode. The wells are now read at eight single operating points and the servo swept in
25 mV and 5 mV steps.
