.subckt refrx_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt refrx_nand a b y vdd vss wn=0.84 wp=0.84
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt refrx_nor a b y vdd vss wn=0.42 wp=1.26
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt refrx_tg a y en enb vdd vss wn=0.42 wp=0.84
XMN a en y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a enb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* falling-edge flop, cleared while clr is high
.subckt refrx_flop d ck ckb clr clrb q vdd vss
Xmaster_in d m1 ck ckb vdd vss refrx_tg
Xmaster m1 clrb m2 vdd vss refrx_nand
Xmaster_keep m2 mf vdd vss refrx_inv
Xmaster_fb mf m1 ckb ck vdd vss refrx_tg
Xslave_in m2 s1 ckb ck vdd vss refrx_tg
Xslave s1 clr q vdd vss refrx_nor
Xslave_keep q sf vdd vss refrx_inv
Xslave_fb sf s1 ck ckb vdd vss refrx_tg
.ends

.subckt refrx INP INN EN REFCLK VDD VSS

* enable
Xenb EN enb VDD VSS refrx_inv
Xenbuf enb enbuf VDD VSS refrx_inv

* tail reference
XMS rtop enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB rtop tailgate VSS sky130_fd_pr__res_high_po w=0.35 l=22 $ about 45 uA, so the receiver needs no bias input
XM0 tailgate tailgate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMOFF tailgate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair with rcmf load
XMB tail tailgate VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 170 uA, low vdsat for a 1.0 V common mode
XM11 n1 INP tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM12 n2 INN tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM13 n1 cm VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14 n2 cm VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XR1 n1 cm VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR2 n2 cm VSS sky130_fd_pr__res_high_po w=0.35 l=10

* differential to single-ended
XM23 d21 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21 d21 d21 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM24 n3 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22 n3 d21 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shutdown
XOFF1 n1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 n2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF3 n3 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tapered chain
Xc1 n3 clkb VDD VSS refrx_inv wn=0.42 wp=0.84
Xc2 clkb clk VDD VSS refrx_inv wn=0.84 wp=1.68
Xgate clk ready gated VDD VSS refrx_nand wn=1.68 wp=1.68
Xout gated REFCLK VDD VSS refrx_inv wn=2 wp=4

* start-up hold-off
* REFCLK is released on the fourth falling clk edge. EN must fall while REFCLK is low, or the last high phase is cut short
Xcount1 VDD clk clkb enb enbuf q1 VDD VSS refrx_flop
Xcount2 q1 clk clkb enb enbuf q2 VDD VSS refrx_flop
Xcount3 q2 clk clkb enb enbuf q3 VDD VSS refrx_flop
Xcount4 q3 clk clkb enb enbuf ready VDD VSS refrx_flop
.ends refrx
