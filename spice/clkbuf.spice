.subckt clkbuf_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt clkbuf IN OUT VDD VSS
xfirst IN mid VDD VSS clkbuf_inv wn=1 wp=2.5 $ small input load on the ring restorer
xlast mid OUT VDD VSS clkbuf_inv wn=3 wp=7.5 $ about 70 fF of load and wire
.ends clkbuf
