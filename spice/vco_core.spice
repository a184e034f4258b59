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

.subckt vco_core VREG EN enb BAND0 BAND1 BAND2 RING VDD VSS

* enable
xenb EN enb VDD VSS vco_inv wn=0.5 wp=1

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
XCT2 t2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ dummy load balances the ring, the smallest mim drawn
XCT3 t3 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ dummy load balances the ring, the smallest mim drawn
xl1 li lo VDD VSS vco_inv wn=1 wp=2
XRF lo lf VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ self bias, about 600 kOhm
XGN lf EN li VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGP lf enb li VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLOFF li enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl2 lo l2 VDD VSS vco_inv wn=1 wp=2
xl3 l2 l3 VDD VSS vco_inv wn=2 wp=4
xl4 l3 RING VDD VSS vco_inv wn=4 wp=8
.ends vco_core
