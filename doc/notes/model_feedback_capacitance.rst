Feedback capacitance read with VREF and OUT driven together
===========================================================

The model's first gain at tt was 39.73 dB against the ac bench's 40.54 dB. The feedback network's
block took Cf from the current that VREF and OUT, both driven at once, pushed into each input. On
the INN side that current also held the bias devices' and the lower stack half's coupling to
VREF, whose wells sit on VREF, so Cf_n read 284 fF against 256 fF from OUT alone, and the model's
Cin/Cf fell from 113.5 to 102.4.

Fix: fb.sp drives one port at a time, VREF for Cf_p and OUT for Cf_n. The model's gain at tt is
40.56 dB (model bench, extracted core).
