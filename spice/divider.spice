.subckt divider_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nand a b y vdd vss wn=0.84 wp=0.84
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_nor a b y vdd vss wn=0.42 wp=0.84
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt divider_tg a y en enb vdd vss wn=0.84 wp=1.26
XMN a en y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a enb y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* inverted majority, mirror form
.subckt divider_majb a b c y vdd vss wn=0.84 wp=1.68
XMN1 y a na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 na b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN3 y c nc vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN4 nc a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN5 nc b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 y a pa vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 pa b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP3 y c pc vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP4 pc a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP5 pc b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* rising-edge flop, both latches cleared by rstb low
.subckt divider_flop d ck ckb rstb q qb vdd vss
Xmaster_in d m1 ckb ck vdd vss divider_tg wn=0.84 wp=1.26 $ pmos 1.5x for a symmetric pass
Xmaster m1 rstb m2 vdd vss divider_nand wn=1.26 wp=1.26 $ stacked pull-down on the forward path
Xmaster_keep m2 mf vdd vss divider_inv wn=0.42 wp=0.42 $ keeper is clocked, so minimum size
Xmaster_fb mf m1 ck ckb vdd vss divider_tg wn=0.42 wp=0.42
Xslave_in m2 s1 ck ckb vdd vss divider_tg wn=0.84 wp=1.26 $ pmos 1.5x for a symmetric pass
Xslave s1 q vdd vss divider_inv wn=0.84 wp=1.68 $ drives the next stage and the taps
Xslave_keep q rstb qb vdd vss divider_nand wn=0.84 wp=0.84 $ holds the slave at 0 in reset
Xslave_fb qb s1 ckb ck vdd vss divider_tg wn=0.42 wp=0.42
.ends

.subckt divider CLK NSEL0 NSEL1 RSTB FB VDD VSS
* clock phases
Xclk_in CLK clkn VDD VSS divider_inv wn=1 wp=2 $ light load on the restorer
Xclk_true clkn ck VDD VSS divider_inv wn=2.5 wp=5 $ about 45 fF of transmission gates and wire
Xclk_comp ck ckb VDD VSS divider_inv wn=2.5 wp=5
Cwire_ck ck VSS 6f $ wire along seven flops
Cwire_ckb ckb VSS 6f $ wire along seven flops

* length select
Xsel1_inv NSEL1 nsel1b VDD VSS divider_inv
Xsel0_inv NSEL0 nsel0b VDD VSS divider_inv
Xsel10 nsel1b sel10 VDD VSS divider_inv
Xsel6 NSEL1 NSEL0 sel6 VDD VSS divider_nor
Xsel6_inv sel6 sel6b VDD VSS divider_inv
Xsel8 NSEL1 nsel0b sel8 VDD VSS divider_nor
Xsel8_inv sel8 sel8b VDD VSS divider_inv

* feedback tap
Xtap6 q3 tap sel6 sel6b VDD VSS divider_tg
Xtap8 q4 tap sel8 sel8b VDD VSS divider_tg
Xtap10 q5 tap sel10 nsel1b VDD VSS divider_tg
Xtap_inv tap d1 VDD VSS divider_inv wn=1 wp=2 $ drives stage 1 and the majority gate

* second stage breaks illegal patterns with d2 = maj(q1, q2, d1)
Xfix q1 q2 d1 d2b VDD VSS divider_majb
Xfix_inv d2b d2 VDD VSS divider_inv wn=0.84 wp=1.68

* reset synchroniser
* RSTB low clears every flop without a clock. Its rise is sampled by sync1, and
* the counter leaves reset on the second edge after that, so the first FB edge
* comes on the third CLK edge after the release whatever its phase.
Xrst_in RSTB rstn VDD VSS divider_inv wn=1 wp=2 $ with rst_buf, matches the clock path so that sync1 samples RSTB within 3 ps of the CLK pin edge
Xrst_buf rstn rst VDD VSS divider_inv wn=2 wp=4
Xsync1 VDD ck ckb rst r1 r1b VDD VSS divider_flop
Xsync2 r1 ck ckb rst r2 r2b VDD VSS divider_flop
Xrst_pre r2 crstn VDD VSS divider_inv wn=0.84 wp=1.68
Xrst_drv crstn crst VDD VSS divider_inv wn=2 wp=4 $ ten nand inputs of the counter, about 35 fF
Cwire_rst crst VSS 5f $ wire

* counter
Xstage1 d1 ck ckb crst q1 qb1 VDD VSS divider_flop
Xstage2 d2 ck ckb crst q2 qb2 VDD VSS divider_flop
Xstage3 q2 ck ckb crst q3 qb3 VDD VSS divider_flop
Xstage4 q3 ck ckb crst q4 qb4 VDD VSS divider_flop
Xstage5 q4 ck ckb crst q5 qb5 VDD VSS divider_flop

* output driver
Xout_pre q1 fbn VDD VSS divider_inv wn=0.84 wp=1.68
Xout fbn FB VDD VSS divider_inv wn=2 wp=4 $ 40 fF of pfd, fb_clk and wire
.ends
