Loop of the power-on mode
=========================

Failure
   While the power-on pulse lasts, the OTA is a feedback amplifier of its own: INN tied to OUT,
   INP to VREF, the 2 pF ADC load on OUT. With the tie from TM to OUT a plain nfet switch with its
   gate on POR (w = 1.68, l = 0.5), that loop had a phase margin of -3.2 degrees at 3.8 kHz at tt
   (loop_por bench, extracted core), 0.9 at sf_hot, 7.4 at fast_hot, 21 at slow_cold and 30 at
   fs_cold. The powerup bench of that time took steps of up to a few ms through the pulse and
   showed none of it. With every step through the pulse held to 5 us or less, the same circuit at
   tt, 27 C, -10 mV offset left OUT outside the 60 mV window until 3.70 s after the ramp (powerup
   bench, extracted core; 8.39 s with a breakpoint every 5 us instead, the same oscillation frozen
   at another phase), against the 3 s of the row power_on_settling. At 0 and 70 C, where that row
   ran, the same bench settled in 5 ms.

Cause
   The Miller capacitor is sized for the main loop's noise gain of about 113, where the loop
   crosses at 170 to 380 Hz. As a unity follower the OTA crosses near 6 kHz, where its own higher
   poles leave 8 degrees even with an ideal tie (loop_por deck with the tie replaced by 1 Ohm, tt).
   The tie's few MOhm with Cin's 29 pF on INN add a pole near 0.7 kHz at tt inside that crossing.
   The tie's conductance follows VDD/2 against the nfet's threshold and ran from 3.2 nS at
   slow_cold to 4.4 uS at fast_hot for the two switches in series (operating point of the
   loop_por deck), a range of 1400, so no width of switch puts that pole safely above the crossing
   at every corner: ties eight times wider with 10 pF of extra Miller capacitance while the pulse
   lasts gave 48 to 57 degrees at tt, sf_hot and fast_hot but 17 at slow_cold and fs_cold, and
   ties 32 times wider 29 to 31 there.

Fix
   The tie works the other way: it is weak enough near balance that its zero with Cf,
   1 / (2 pi R Cf), lies well under the loop's crossing, so the power-on loop crosses where Cf
   alone feeds back, as the main loop does. Resistors of 5, 20 and 50 GOhm in its place gave 68 to
   113 degrees at the five corners, 2 GOhm 49 to 62, 1 GOhm 36 to 49 and 0.2 GOhm 14 to 30 (loop_por
   deck with the tie replaced). The tie from TM to OUT is now an nfet and a pfet whose gates sit
   one replica VGS from VREF: replicas of the two devices with their sources on VREF each carry
   about 1 pA from the PBIAS unit (ember_fb_tiebias), so near balance the pair is about VT / 2 pA.
   Away from balance the device whose source is on OUT's side turns on exponentially, so INN
   follows VREF's rise while OUT sits near a rail. The INN to TM and INP to VREF switches are
   unchanged, so INN and INP still leak alike once released.

   Three things had to follow. (1) Unlimited, that exponential tie became a switch of a few MOhm
   whenever OUT swung far from TM, and at fast_hot, 70 C the loop kept up a rail-to-rail
   oscillation at 4.1 kHz through the pulse and released OUT at the rail, 5.5 s to settle. An
   nfet in series, its gate one replica VGS above VREF, now holds the current for OUT above TM to
   about 0.14 nA, so for that direction the tie is never below about 1.6 GOhm, and the same case
   settles within the pulse. A second limiter for OUT below TM, an nfet with its gate one VGS above
   OUT, took the tie's headroom at 0.65 V and 0 C whenever OUT sat high: INN fell 13 mV behind
   VREF's rise and OUT sat at the rail through the pulse at slow_cold, so it was taken out. (2) The
   1 pA replicas move their gate nodes quickly only from one side: at slow_cold, 0 C the pfet's
   gate took 25 ms to come down from where the supply ramp had coupled it. Plates of about 100 fF
   couple TGN and the sink's gate up and TGP down, and the mirror's units are small (w = 0.42,
   l = 1), so the gates settle within a few ms. (3) The off-state devices that pull the gates to
   the rails once released are standard-VT nfets and an hvt pfet of l = 4: lvt devices of l = 0.5
   there leaked 4 nA at fast_hot through the pfet replica and lifted VREF to 0.69 V; and TA is
   pulled down at the release, where its diodes kept the limiter's balancing sink on VREF running
   for tens of ms and pulled VREF 10 mV low. Once released, the limiter's middle node TL and the
   chain's own nodes first sat between off devices only, and the ac bench's DC solution fell to
   ngspice's transient operating point at slow_cold, 1.0 V and 0.55 V, and with the chain's foot
   held at VSS still at tt, 1.0 V (sign-off run of 3beed75). TL is now held at VREF, the mirrors'
   nodes at the rails, and the chain from PBIAS runs all the time into TA, which PORB holds down
   once released, so its 1.4 nA goes to VSS; the ac bench then finds a DC solution at all of its
   16 points (ac bench, extracted core). lvt
   devices of l = 4 and 8 in place of the off-state pulls pulled TGN 0.3 V down and TGP 0.36 V up
   at fast_hot, 70 C while the pulse lasted, so those stay standard-VT and hvt. The tie devices themselves are small and long (nfet
   lvt 0.42 / 1, pfet lvt 0.42 / 4), because a replica cannot set a current below what its device
   passes at VGS = 0: a pfet lvt 1.68 / 0.5 passes far more than 1 pA there at fast_hot, and the
   tie's conductance came out at 16 nS.

What remains
   Near the end of the pulse VREF still creeps by about 0.1 mV/ms at the cold corners, and INN
   follows it through the tie, so OUT releases up to about 55 mV from VREF plus the offset there
   (slow_cold, 0 C), and the servo takes that up after the release. At 70 C INN's well leakage,
   about 1 pA, flows through the tie while the pulse lasts and leaves OUT a few mV to a few tens
   of mV off in the same way.

Runs
   Sign-off run of revision 3beed75 (extracted core): power_on_phase_margin 66.4 degrees at
   fast_hot, 72.6 at sf_hot, 80.8 at tt, 90.8 at slow_cold and 102.8 at fs_cold, and 62.7 at the
   worst of ten mismatch samples at fast_hot; the fault power_on_follower, which puts the switch
   of a few MOhm back, reads -3.2 degrees at tt. power_on_settling settles within 0.53 s at every
   point but fs_cold, 70 C (the servo's correction pair in triode, pending), 21 to 24 ms at tt,
   with the pulse releasing at 21 to 41 ms. Revision 4f80e59 changed only the tie bias's released
   state after that run: the loop_por bench reads the same margins to 0.1 degree, the ac bench
   finds a DC solution at all 16 points where 3beed75 fell to the transient operating point at tt,
   1.0 V, and the supply current at tt is 120.2 nA (tran bench), against 118.7 nA before this
   change. The tran bench at fast_hot, 0.65 V, 70 C reads THD 1.05 % (0.97 % with the switch of a
   few MOhm), listed in signoff/pending.
