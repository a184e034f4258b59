.subckt vco_reg VCTRL EN enb IB VREG VDD VSS

* bias from IB
XB1 IB EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same mirror as the monitor's string feed, so the taps track its window
XB3 bias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 nbias bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=2
XB5 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB6 nbf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB7 nbias nbf VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ the drain junctions of XB4 carry supply ripple onto nbias, filtered here at about 0.4 MHz
XB8 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4

* reference string, VR0 on top and VMID 32 steps below
XS1 top bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XS2 top s1 VSS sky130_fd_pr__res_high_po w=5.73 l=175.45 $ 16 steps of the monitor's 625 Ohm unit
XS3 s1 mid VSS sky130_fd_pr__res_high_po w=5.73 l=175.45
XS4 mid s2 VSS sky130_fd_pr__res_high_po w=5.73 l=175.45
XS5 s2 s3 VSS sky130_fd_pr__res_high_po w=5.73 l=175.45
XS6 s3 s4 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26 $ 34 steps, as the monitor's bottom resistors
XS7 s4 s5 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26
XS8 s5 s6 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26
XS9 s6 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=374.26

* reference filters
XF1 top vr0 VSS sky130_fd_pr__res_high_po w=0.35 l=90
XF2 mid vmid VSS sky130_fd_pr__res_high_po w=0.35 l=90
XF3 vr0 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ about 7 pF, corner near 0.2 MHz
XF4 vmid VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* mapping pairs
* three equal degenerated pairs, two of them on VREG, set the slope of 0.5 by count rather than by a resistor ratio
XA1 da VCTRL sa1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA2 o1 vmid sa2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA3 sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.07 $ about 20 kOhm, keeps the pair linear over 0.2 V
XA4 sa1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long and wide, must stay saturated at VWL
XA5 sa2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC1 o1 VREG sb1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2 da vr0 sb2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3 sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.07
XC4 sb1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC5 sb2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD1 o1 VREG sc1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 da vr0 sc2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 sc1 sc2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.07
XD4 sc1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD5 sc2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load
XL1 da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low vt pfet, a standard one leaves the VREG pairs in triode near 1.35 V
XL2 o1 da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second stage and miller network
XE1 gate o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ current density of the mirror, so o1 sits at da
XE2 gate nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4
XE3 gate rz VSS sky130_fd_pr__res_high_po w=0.35 l=15 $ about 16 kOhm, the nulling resistor sets the gain above the zero; twice that let the extracted loop oscillate from 0.8 mA
XE4 rz o1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XOFF gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device and output
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ wide for 0.36 V of dropout at 1.71 V
XBL VREG nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ bleed keeps pass gm up at light load
XDIS VREG enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD VREG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44 $ about 80 pF, dominant pole and the rejection at 10 MHz
.ends
