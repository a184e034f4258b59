.subckt monitor_string8 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sub
XR1 tap1 tap0 sub sky130_fd_pr__res_high_po w=5.73 l=9.76 $ 625 ohm, one 6.25 mV step at 10 uA, wide for a small head share
XR2 tap2 tap1 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR3 tap3 tap2 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR4 tap4 tap3 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR5 tap5 tap4 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR6 tap6 tap5 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR7 tap7 tap6 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
XR8 tap8 tap7 sub sky130_fd_pr__res_high_po w=5.73 l=9.76
.ends monitor_string8

.subckt monitor_mux2 in0 in1 sel selb out well
XM1 out sel in0 well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos only, the wells sit on vwh to avoid most of the body effect
XM2 out selb in1 well sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_mux2

.subckt monitor_mux8 in0 in1 in2 in3 in4 in5 in6 in7 s0 s0b s1 s1b s2 s2b out well
X1 in0 in1 s0 s0b a0 well monitor_mux2
X2 in2 in3 s0 s0b a1 well monitor_mux2
X3 in4 in5 s0 s0b a2 well monitor_mux2
X4 in6 in7 s0 s0b a3 well monitor_mux2
X5 a0 a1 s1 s1b b0 well monitor_mux2
X6 a2 a3 s1 s1b b1 well monitor_mux2
X7 b0 b1 s2 s2b out well monitor_mux2
.ends monitor_mux8

.subckt monitor_comparator inp inn clk enb bias out vdd vss
* preamplifier
XM1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 preampn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sized for offset, the latch behind it is small
XM3 preampp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 vdd preampn vss sky130_fd_pr__res_high_po w=0.35 l=80 $ 0.4 V drop keeps the latch inputs near 1.4 V
XR2 vdd preampp vss sky130_fd_pr__res_high_po w=0.35 l=80
XC1 preampn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ soaks up latch kickback before it reaches the inputs
XC2 preampp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* sense amplifier
XM4 tail2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 drainp preampp tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 drainn preampn tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 outn outp drainp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 outp outn drainn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM13 drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM14 drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers, equal loads on both sides
XM15 set outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the hold latch alone loads the two sides unequally and gives hysteresis
XM16 set outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM17 reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch
XM19 latchb set stack1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM20 stack1 latch vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM21 latchb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 latchb latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 latch reset stack2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM24 stack2 latchb stack3 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM25 stack3 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM26 latch reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 latch latchb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 latch enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
XM29 out latchb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 out latchb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends monitor_comparator

.subckt monitor VCTRL VINT CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SAR DRIVE EN IB HI LO VDD VSS
* enables
* ngspice names are case-blind, so the internal AND of DRIVE and EN must not be called drive
XE1 enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE3 driveb DRIVE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE4 driveb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE5 driveb DRIVE stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE6 stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE7 driveon driveb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE8 driveon driveb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XE9 sarb SAR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE10 sarb SAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock gate
XK1 clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 clkb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 clkb CLK clkstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4 clkstack EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK5 clock clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK6 clock clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inverters
XD1 code0b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2 code0b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 code1b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4 code1b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 code2b CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD6 code2b CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 code3b CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8 code3b CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9 code4b CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD10 code4b CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD11 code5b CODE5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD12 code5b CODE5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input
* IB, the string and the buffer's bias run through standby, because the line and the
* string settle in microseconds and the precharge starts about 0.22 us after wake
XB2 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ long for a low vdd coefficient of the string current

* string current
XS1 VWH IB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* resistor string
XS2 VWL tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 VSS monitor_string8
XS3 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 VSS monitor_string8
XS4 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 VSS monitor_string8
XS5 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 VSS monitor_string8
XS6 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 VSS monitor_string8
XS7 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 VSS monitor_string8
XS8 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 VSS monitor_string8
XS9 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 VWH VSS monitor_string8
XR1 VWL bottom1 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26 $ 34 steps each, same width as the steps so the ratio holds over process
XR2 bottom1 bottom2 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26
XR3 bottom2 bottom3 VSS sky130_fd_pr__res_high_po w=5.73 l=374.26
XR4 bottom3 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=374.26
XC1 VWH VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ holds the references against comparator kickback
XC2 VWL VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* tap decoder
XT1 VWL tap1 tap2 tap3 tap4 tap5 tap6 tap7 CODE0 code0b CODE1 code1b CODE2 code2b group0 VWH monitor_mux8
XT2 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 CODE0 code0b CODE1 code1b CODE2 code2b group1 VWH monitor_mux8
XT3 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 CODE0 code0b CODE1 code1b CODE2 code2b group2 VWH monitor_mux8
XT4 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 CODE0 code0b CODE1 code1b CODE2 code2b group3 VWH monitor_mux8
XT5 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 CODE0 code0b CODE1 code1b CODE2 code2b group4 VWH monitor_mux8
XT6 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 CODE0 code0b CODE1 code1b CODE2 code2b group5 VWH monitor_mux8
XT7 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 CODE0 code0b CODE1 code1b CODE2 code2b group6 VWH monitor_mux8
XT8 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 CODE0 code0b CODE1 code1b CODE2 code2b group7 VWH monitor_mux8
XT9 group0 group1 group2 group3 group4 group5 group6 group7 CODE3 code3b CODE4 code4b CODE5 code5b DAC VWH monitor_mux8

* comparators
* The tails mirror the buffer's nbias diode and stay on in standby with the clock stopped.
* Turned on at wake, the input pairs' gate charge pulled VWH and VWL about 6 mV down,
* and the string took over 200 ns to recover.
XL1 VWL DAC SAR sarb LOREF VWH monitor_mux2
XH1 VCTRL VWH clock enb nbias HI VDD VSS monitor_comparator
XL2 LOREF VCTRL clock enb nbias LO VDD VSS monitor_comparator

* buffer bias
XA1 cascoden IB VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ left running so that drive edges never disturb the string current
XR5 cascoden nbias VSS sky130_fd_pr__res_high_po w=0.35 l=27 $ 0.3 V of cascode headroom at 10 uA
XA2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3 cascodeon nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3S cascodep EN cascodeon VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the cascode branch alone is off in standby, it starts in about 150 ns and is not on IB
XR6 diodep cascodep VSS sky130_fd_pr__res_high_po w=0.35 l=27
XA4 diodep diodep VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* buffer input stage
XA5 tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XA6 common driveon tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XA7 left DAC common VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide for tail headroom at the lowest tap
XA8 right VINT common VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA9 left cascodep leftc VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA10 leftc left VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA11 right cascodep rightc VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA12 rightc right VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA13 left driveon VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA14 right driveon VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink mirror
XA15 copyc right VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA16 sink cascodep copyc VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XA17 sink cascoden sinkc VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA18 sinkc sink VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA19 sink driveb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer output
XA20 outp left VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=6 $ six times the input branch, 480 uA of slew current into c1
XA21 VINT cascodep outp VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=6
XA22 VINT cascoden outn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XA23 outn sink VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
.ends monitor
