.subckt vco_reg VCTRL EN enb CPEN IB VREG VSENSE VDD VSS VSSREF

* bias from IB
XB1 IB EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2 bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same mirror as the monitor's string feed, so the taps track its window
XB3 bias EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 xb4 bias VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ the only load on the bias line besides its diode, so the line starts in time
XB5 nca bias xb4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode from the bias line holds XB4 near the monitor feed's 0.55 V, whatever the supply

* input mirror
* self-biased cascodes keep the string current from moving with the supply, which the dropout check needs
XN1 nca ncb VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ 0.25 V at 10 uA sets the cascodes' drain room
XN2 ncb nca nn1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 nn1 ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small units, the input node has only 10 uA to start with
XN4 ncb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN5 nn2 ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XN6 pc nca nn2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XN7 nn3 ncb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XN8 pct nca nn3 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* string feed
XP1 pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=1.8 $ 0.2 V at 80 uA, the feed's drain room
XP2 pp1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8 $ 80 uA slews the 48 feed gates in time at ss
XP3 pg pc pp1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8
XP4 pg EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail bias
* its own feed, so the string feed's gates do not slow it
XP5 pgt pct VSS sky130_fd_pr__res_high_po w=0.35 l=11
XP6 pp2 pgt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XP7 pgt pct pp2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XP8 pgt EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 pt1 pgt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 $ 160 uA charges the 50 pF of sink gates within about 200 ns of wake
XT2 nbias pct pt1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XT3 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=8 $ sink units at their 20 uA
XT4 nbf enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT5 nbias nbf VSS sky130_fd_pr__res_high_po w=0.35 l=1800 $ about 1.8 MOhm into some 50 pF of sink gates, corner near 2 kHz
XT6 nbf VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=4

* reference string, VR0 on top and VMID 32 steps below
* 48 times the monitor's current through 1/48 of its resistance, so the taps charge their filters within the wake
XS1 ps1 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=48 $ wide for a low saturation voltage, the pair needs under 0.4 V at 1.71 V
XS10 top pc ps1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=48
XS2 top s1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.76 m=3 $ 16 steps, three of the monitor's 625 Ohm units in parallel
XS3 s1 mid VSS sky130_fd_pr__res_high_po w=5.73 l=9.76 m=3
XS4 mid s2 VSS sky130_fd_pr__res_high_po w=5.73 l=9.76 m=3
XS5 s2 s3 VSS sky130_fd_pr__res_high_po w=5.73 l=9.76 m=3
XS6 s3 s4 VSS sky130_fd_pr__res_high_po w=5.73 l=22.22 m=3 $ 34 steps
XS7 s4 s5 VSS sky130_fd_pr__res_high_po w=5.73 l=22.22 m=3
XS8 s5 s6 VSS sky130_fd_pr__res_high_po w=5.73 l=22.22 m=3
XS9 s6 VSSREF VSS sky130_fd_pr__res_high_po w=5.73 l=22.22 m=3

* reference filters
* the pairs' gate-drain capacitance couples supply ripple into the taps, and VMID's share cancels part of VR0's while its capacitor stays near a third of VR0's
XF1 top vr0 VSS sky130_fd_pr__res_high_po w=0.35 l=7200 $ about 7.2 MOhm, corner near 5 kHz, with a larger one the vco bench's operating point does not converge
XF2 mid vmid VSS sky130_fd_pr__res_high_po w=0.35 l=7200 $ corner near 16 kHz, VMID reaches VREG at half weight
XF3 vr0 VSSREF sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=3 $ 4.5 pF, enough for the noise at 100 kHz and small enough to charge within the wake
XF4 vmid VSSREF sky130_fd_pr__cap_mim_m3_1 w=30 l=22.5 m=1 $ 1.35 pF

* filter bypass while CPEN is low
XI1 cpenb CPEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2 cpenb CPEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF5 top CPEN vr0 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider ones leave more charge on the taps when they open
XF6 top cpenb vr0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the taps start from ground at wake, where the pfet alone is off
XF7 mid CPEN vmid VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XF8 mid cpenb vmid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF9 nbias cpenb nbf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 Ohm into the sink gates

* mapping pairs
* three equal degenerated pairs, two of them on VSENSE, set the slope of 0.5 by count rather than by a resistor ratio
XA1 da VCTRL sa1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 $ 320 uA a side, the pairs' noise falls as the root of their current
XA2 o1 vmid sa2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XA3 sa1 sa2 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3 $ about 1.25 kOhm, keeps the pair linear over 0.2 V
XA4 sa1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16 $ long and wide, must stay saturated at VWL
XA5 sa2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16
XC1 o1 VSENSE sc1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XC2 da vr0 sc2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XC3 sc1 sc2 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XC4 sc1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16
XC5 sc2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16
XD1 o1 VSENSE sd1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XD2 da vr0 sd2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
XD3 sd1 sd2 VSS sky130_fd_pr__res_high_po w=5.73 l=21.3
XD4 sd1 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16
XD5 sd2 nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16

* mirror load
XL1 da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=16 $ low vt pfet, a standard one leaves the VREG pairs in triode near 1.35 V
XL2 o1 da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=16

* second stage and miller network
XE1 gate o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ current density of the mirror, so o1 sits at da
XE2 gate nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=14 $ 280 uA keeps the pass gate's pole clear of the crossover at ff
XE3 gate rz VSS sky130_fd_pr__res_high_po w=0.35 l=2.5 $ about 3.4 kOhm, sets the crossover near 35 to 50 MHz at ss and 80 to 120 MHz at ff
XE4 rz o1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3
XOFF gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device and output
XMP VREG gate VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.2 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ a wider device adds gate capacitance that peaks the loop at ff, VWH
XBL VREG nbf VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=4 $ 80 uA bleed keeps pass gm up at light load, for the rejection at ss
XDIS VREG enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD VREG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=32 $ about 58 pF, with the MOS capacitors about 80 pF, more output capacitance lowers the crossover at ss and costs rejection at 10 MHz
XCM1 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=5 nf=14 ad=20.3 as=20.3 pd=144.1 ps=144.1 $ about 5.4 pF under the MiM beside the ring, 5 um long fingers keep the channel resistance low at the ring frequency
XCM2 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=5 nf=14 ad=20.3 as=20.3 pd=144.1 ps=144.1 $ second quarter of the local decoupling
XCM3 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=5 nf=14 ad=20.3 as=20.3 pd=144.1 ps=144.1 $ third quarter
XCM4 VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=5 nf=14 ad=20.3 as=20.3 pd=144.1 ps=144.1 $ fourth quarter
.ends
