* 20 Hz, 3 mV peak to peak split over the two output arms
* the tone starts at 0.2 s, after the power-on pulse, so that no sample of it is held on Cin
vsigp brp bpi dc 0 sin(0 0.75m 20 0.2)
vsign brn bni dc 0 sin(0 0.75m 20 0.2 0 180)
