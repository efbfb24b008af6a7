* four 10k arms on their own excitation, ending at bpi and bni
* the excitation is vdd in dc and small-signal analyses; a transient uses only its pwl, the
* supply's 1 ms ramp from zero
.param offset=0
vexc exc 0 dc {vdd} pwl(0 0 1m {vdd})
rarm1 exc bpi 10k
* the lower arm on bpi sets a static offset of {offset} between bpi and bni
rarm2 bpi 0 {10k*(0.5 + offset/vdd)/(0.5 - offset/vdd)}
rarm3 exc bni 10k
rarm4 bni 0 10k
