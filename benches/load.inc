* 2 pF ADC sampling capacitor in two plates
xload1 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
xload2 out 0 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
