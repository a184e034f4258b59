.subckt vco_ring_inv a y vreg vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=4.1 l=0.3 nf=1 ad=1.19 as=1.19 pd=8.78 ps=8.78 $ low vt, twice min length against flicker
XMP y a vreg vreg sky130_fd_pr__pfet_01v8 w=16.4 l=0.15 nf=1 ad=4.76 as=4.76 pd=33.38 ps=33.38 $ min length, an equally strong pfet at twice the length has about four times the gate load
.ends

.subckt vco_bank node b0 b1 b2 vss
XC0 node p0 sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05 $ weights under binary in the lsb and over in the msb even out the band steps
XC1 node p1 sky130_fd_pr__cap_mim_m3_1 w=3.4 l=6.3
XC2 node p2 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=7.35
XS0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch sees full gate drive
XS1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

.subckt vco_tap a y vreg vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt keeps the tap switching near mid-swing at 1.15 V and -40 C
XMP y a vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt vco_inv a y vp vss wn=0.5 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt vco_reg VCTRL EN enb IB VREG VDD VSS

* bias from IB
XB1 IB EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same mirror as the monitor's string feed, so the taps track its window
XB3 bias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 nbias bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=2
XB5 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB6 nbf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB7 nbias nbf VSS sky130_fd_pr__res_high_po w=0.35 l=180 $ the drain junctions of XB4 carry supply ripple onto nbias, filtered here at about 0.4 MHz
XB8 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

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
XF3 vr0 VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ about 7 pF, corner near 0.2 MHz
XF4 vmid VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* mapping pairs
* three equal degenerated pairs, two of them on VREG, set the slope of 0.5 by count rather than by a resistor ratio
XA1 da VCTRL sa1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA2 o1 vmid sa2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XA3 sa1 sa2 VSS sky130_fd_pr__res_high_po w=1 l=60 $ about 20 kOhm, keeps the pair linear over 0.2 V
XA4 sa1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long and wide, must stay saturated at VWL
XA5 sa2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC1 o1 VREG sb1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC2 da vr0 sb2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XC3 sb1 sb2 VSS sky130_fd_pr__res_high_po w=1 l=60
XC4 sb1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC5 sb2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD1 o1 VREG sc1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD2 da vr0 sc2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XD3 sc1 sc2 VSS sky130_fd_pr__res_high_po w=1 l=60
XD4 sc1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XD5 sc2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* mirror load
XL1 da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ low vt pfet, a standard one leaves the VREG pairs in triode near 1.35 V
XL2 o1 da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* second stage and miller network
XE1 gate o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ current density of the mirror, so o1 sits at da
XE2 gate nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4
XE3 gate rz VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ nulling resistor sets the gain above the zero
XE4 rz o1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XOFF gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device and output
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=1 ad=87 as=87 pd=600.58 ps=600.58 $ wide for 0.36 V of dropout at 1.71 V
XBL VREG nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ bleed keeps pass gm up at light load
XDIS VREG enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD VREG VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4 $ about 80 pF, dominant pole and the rejection at 10 MHz
.ends

.subckt vco_core VREG EN enb BAND0 BAND1 BAND2 RING VDD VSS

* ring and bank
xr1 n1 n2 VREG VSS vco_ring_inv
xr2 n2 n3 VREG VSS vco_ring_inv
xr3 n3 n1 VREG VSS vco_ring_inv
xk1 n1 BAND0 BAND1 BAND2 VSS vco_bank
xk2 n2 BAND0 BAND1 BAND2 VSS vco_bank
xk3 n3 BAND0 BAND1 BAND2 VSS vco_bank
cw1 n1 VSS 15f $ wire
cw2 n2 VSS 15f $ wire
cw3 n3 VSS 15f $ wire

* level restorer
xt1 n1 t1 VREG VSS vco_tap
xt2 n2 t2 VREG VSS vco_tap
xt3 n3 t3 VREG VSS vco_tap
XCT1 t1 li sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCT2 t2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ dummy load balances the ring
XCT3 t3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ dummy load balances the ring
xl1 li lo VDD VSS vco_inv wn=1 wp=2
XRF lo lf VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ self bias, about 600 kOhm
XGN lf EN li VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP lf enb li VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOFF li enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 lo l2 VDD VSS vco_inv wn=1 wp=2
xl3 l2 l3 VDD VSS vco_inv wn=2 wp=4
xl4 l3 RING VDD VSS vco_inv wn=4 wp=8
.ends vco_core

.subckt vco VCTRL EN BAND0 BAND1 BAND2 IB RING VDD VSS

* enable
xenb EN enb VDD VSS vco_inv wn=0.5 wp=1

xreg VCTRL EN enb IB VREG VDD VSS vco_reg
xcore VREG EN enb BAND0 BAND1 BAND2 RING VDD VSS vco_core
.ends vco
