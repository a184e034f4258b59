.subckt vco_ring_inv a y vreg vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low vt, twice min length against flicker
XMP y a vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ min length because the pfet threshold sits near the bottom of the window
.ends

.subckt vco_bank node b0 b1 b2 vss
XC0 node p0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XC1 node p1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=4.6
XC2 node p2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XS0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom-plate switch sees full gate drive
XS1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt vco_tap a y vreg vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low vt so the tap still swings at 0.8 V and -40 C
XMP y a vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt vco_inv a y vp vss wn=0.5 wp=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vp vp sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt vco_reg VCTRL EN enb IB VREG VDD VSS

* bias from IB
XMB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 nb1 IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 nbias enb nb1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* error amplifier
XMT tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA
XM1 da VREG tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 gate VCTRL tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 da da VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short, long pfets leave the pair no headroom at 1.71 V
XM4 gate da VDD VDD sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
XM5 gate gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small diode share keeps the gate pole above crossover
XMOFF gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device and output
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ l=0.2 for output resistance, which sets the supply rejection
XMBL VREG nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bleed keeps pass gm up at light load
XMDIS VREG enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD VREG VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ dominant pole of the regulator, 12.8 pF
.ends

.subckt vco VCTRL EN BAND0 BAND1 BAND2 IB RING VDD VSS

* enable
xenb EN enb VDD VSS vco_inv wn=0.5 wp=1

xreg VCTRL EN enb IB VREG VDD VSS vco_reg

* ring and bank
xr1 n1 n2 VREG VSS vco_ring_inv
xr2 n2 n3 VREG VSS vco_ring_inv
xr3 n3 n1 VREG VSS vco_ring_inv
xk1 n1 BAND0 BAND1 BAND2 VSS vco_bank
xk2 n2 BAND0 BAND1 BAND2 VSS vco_bank
xk3 n3 BAND0 BAND1 BAND2 VSS vco_bank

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
.ends vco
