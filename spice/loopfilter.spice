.subckt loopfilter VCTRL VINT VSS
XR VCTRL VINT VSS sky130_fd_pr__res_high_po w=1.41 l=50.95 $ standard 1.41 um width, 12 kOhm at 25 C
XC1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33 $ 33 units of 1.82 pF
XC2 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF with the resistor parasitic
.ends loopfilter
