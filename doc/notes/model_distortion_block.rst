Distortion block that swung the input wells
===========================================

The model's first distortion block was the core as a unity follower with 300 mV peak to peak at
OUT. Its inputs then swing by 150 mV either way, while the gate loop holds the pair's common source
at its level, so at the low peak the pair's sources sit about 210 mV above their wells and the
source junctions conduct. The model gave 15 % THD at slow_cold, where the transistor bench reads
0.54 %. In the front end the inputs stay at mid-rail, because the loop holds INN on INP.

Fix: inverter.sp drives the OTA as a unity inverter through 1 pF a side with INP at mid-rail, and
the model takes the harmonics of the input error INP - INN, not of OUT. The model's THD at
slow_cold is 0.54 % (model bench, extracted core).
