VREF moved by the power-on tie bias
===================================

Failure
   THD at fast_hot's process and passives, 0.65 V, 70 C reads 1.05 % in the sign-off run of
   3beed75 and 1.046 % in that of f5e387d, whose circuit is d8efb86's (tran bench, extracted
   core), against at most 1 %. With the power-on tie of a few MOhm (f79498e) the same bench reads
   0.970 %. The row thd is pending for other corners, so this point now has a row of its own,
   thd_fast_hot.

Cause
   Once the pulse is released, the replicas of the tie bias (ember_fb_tiebias) keep their sources
   on VREF while their gates and drains are pulled to the off rails: the limiter's replica xrl1
   (nfet lvt, w = 8.4, l = 0.5) sits at VGS = 0 with VREF across it and takes current from VREF,
   and the pfet replica xrp puts current in. At 70 C that is 0.1 to 0.25 nA into a node of about
   50 MOhm. Operating point of the ac bench at 0.65 V, 70 C on d8efb86 (extracted core): at ff
   xrl1 takes 102 pA and xrp puts in 85 pA, and VREF sits 1.25 mV under VDD/2; at sf xrl1 takes
   130 pA and VREF sits 7.1 mV low; at fs xrp puts in 244 pA and VREF sits 10.7 mV high. At the
   ac bench's own 16 points VREF sits up to 7.6 mV low (sf_hot, 1.0 V); on f79498e it sits within
   0.24 mV everywhere. The servo moves OUT's DC with VREF. At ff, 0.65 V, 70 C OUT's DC under the
   full-scale tone is about 50 mV under mid-rail, and THD there rises by about 0.035 % for each mV
   that OUT's DC falls (Analysis below).

Attempt 1, left out
   Circuit: the sources of xrn, xrp and xrl1 and the drain of the balancing sink xlb moved to a
   node R of their own, joined to VREF while the pulse lasts by an nfet lvt switch (w = 4,
   l = 0.5, gate POR). Once released, R and GL1 are pulled to VDD by hvt pfets of l = 4 (gate
   POR), where neither the limiter's replica nor the pfet replica has a voltage across it and
   the switch is off with VGS = -VREF; the limiter xtl1 then only joins TM and TL, both held at
   VREF. A first cut with a pfet switch for the nfet replicas, R held at VSS, failed: in the VDD
   well its VGS is VREF with body effect, it conducted 0.23 nS at sf, 0 C (device deck, W/L = 1),
   R sat 30 mV under VREF, the limiter was starved, and at sf_hot, 0 C OUT stayed within 70 mV
   of VDD to the end of the 10 s record (THD 29 %); in a well on VREF it would conduct 3.4 nS
   there but leak 5 pA from VREF at fs, 70 C. The devices of ember_fb_tiebias that attempt 1
   changed or added:

   .. code-block:: spice

      xrn TGN TGN R VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
      xrp TGP TGP R VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
      xlb R TA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
      xrl1 GL1 GL1 R VSS sky130_fd_pr__nfet_01v8_lvt w=8.4 l=0.5 as=2.44 ad=2.44 ps=17.38 pd=17.38
      xsr R POR VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
      xrh R POR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
      xol1 GL1 POR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

   Figures (extracted core, ``signoff sim`` on the working tree of 2026-12-26 with the change):

   - VREF within 0.43 mV of VDD/2 at all 16 points of the ac bench (worst sf_hot, 0.55 V;
     0.24 mV on f79498e), and -0.27, -0.32 and -0.30 mV at ff, sf and fs at 0.65 V, 70 C, where
     the switch leaks under 0.003 pA (ac bench). Of what is left at 70 C, about 0.1 mV more than
     on f79498e, about 1 pA each flows through xtl3 and xtn3, which hold TL and TM at VREF; where
     it comes from was not followed further.
   - power_on_phase_margin 80.8 degrees at tt, 90.8 at slow_cold, 66.4 at fast_hot, 72.6 at
     sf_hot and 102.8 at fs_cold, and 62.5 at the worst of the mismatch samples (fast_hot),
     against 62.7 in the sign-off run of 3beed75 and the same to 0.1 degree at each corner
     (loop_por bench).
   - THD at 0.65 V (tran bench), against d8efb86: fast_hot, 70 C 0.998 % against 1.046 %,
     within the row; sf_hot, 70 C 1.202 % against 1.016 %; fs_cold, 70 C 18.04 % against
     12.67 %; slow_cold, 70 C 0.649 % against 0.617 %; tt, 70 C 0.398 % against 0.388 %. The five
     points at 0 C moved by under 0.003 %.

   Left out because it worsens two listed misses of the row thd by over a tenth: sf_hot, 70 C
   from 1.01 % (listed from the sign-off run of 3beed75; 1.016 % on d8efb86) to 1.20 %, and
   fs_cold, 70 C from 12.72 % (12.67 %) to 18.0 %.

Analysis
   sf_hot's 1.01 % was made by the leak itself. On f79498e, whose VREF sits within 0.21 mV of
   VDD/2 at sf_hot, the same bench reads 1.205 %. On attempt 1 with an ideal sink on VREF added
   to the bench, sf_hot, 70 C reads 1.202, 1.104 and 1.009 % for 0, 70 and 140 pA, while
   fast_hot, 70 C reads 0.998, 1.122 and 1.251 % (tran bench, extracted core). OUT's DC under the
   tone is about 18 mV above mid-rail at sf_hot and 50 mV below it at fast_hot, so the two points
   want VREF moved in opposite directions: on these figures fast_hot holds 1 % only with VREF no
   lower than in attempt 1, and sf_hot only with VREF some 7 mV lower, so no one position of VREF
   holds both. Any mend that keeps VREF at VDD/2 once released returns sf_hot, 70 C to about
   1.20 %.

   fs_cold, 70 C is not settled in the 10 s record: over the four periods before 2, 4, 6, 8 and
   10 s it reads 18.0, 19.7, 17.7, 15.3 and 12.7 % on d8efb86, 23.0, 23.6, 22.0, 20.1 and 18.0 %
   on attempt 1 and 14.3, 16.5, 14.8, 12.5 and 10.3 % on f79498e. There the servo's correction
   pair sits in triode and the figure is still falling at 10 s; why VREF's 10.7 mV offset at fs
   lowers it, and why f79498e reads lower than attempt 1 with VREF at VDD/2 in both, was not
   followed further.

Status
   thd_fast_hot misses at 1.05 % and is listed in signoff/pending. The circuit is unchanged. The
   ac bench prints vref_mv, VREF against VDD/2, at each of its points.

Runs
   Device deck: lvt pfet and nfet of w = 1, l = 1 at the five process corners and 0, 27 and
   70 C, an operating point in ngspice outside signoff. Every other figure: ``signoff sim
   signoff/ember_bridge.toml`` with the benches tran, ac or loop_por on d8efb86, on f79498e and on
   the working tree with attempt 1 (the ideal sinks as a current source from VREF added to a copy
   of the tran bench), all with the OTA core extracted, 2026-12-26.
