.subckt ember_ref VDD VSS VREF VREFH

* divider, 50 segments of 4 MOhm, VREF at 25 and VREFH at 28 from VSS
xr1 T1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr2 T2 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr3 T3 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr4 T4 T3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr5 T5 T4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr6 T6 T5 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr7 T7 T6 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr8 T8 T7 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr9 T9 T8 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr10 T10 T9 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr11 T11 T10 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr12 T12 T11 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr13 T13 T12 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr14 T14 T13 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr15 T15 T14 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr16 T16 T15 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr17 T17 T16 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr18 T18 T17 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr19 T19 T18 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr20 T20 T19 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr21 T21 T20 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr22 T22 T21 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr23 T23 T22 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr24 T24 T23 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr25 VREF T24 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr26 T26 VREF VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr27 T27 T26 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr28 VREFH T27 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr29 T29 VREFH VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr30 T30 T29 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr31 T31 T30 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr32 T32 T31 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr33 T33 T32 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr34 T34 T33 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr35 T35 T34 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr36 T36 T35 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr37 T37 T36 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr38 T38 T37 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr39 T39 T38 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr40 T40 T39 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr41 T41 T40 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr42 T42 T41 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr43 T43 T42 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr44 T44 T43 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr45 T45 T44 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr46 T46 T45 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr47 T47 T46 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr48 T48 T47 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr49 T49 T48 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3
xr50 VDD T49 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=542.3

* decoupling, about 5 pF a tap, in plates under the kit's 30 um limit
xcref1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcref2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcref3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcrefh1 VREFH VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcrefh2 VREFH VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
xcrefh3 VREFH VSS sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6

.ends
