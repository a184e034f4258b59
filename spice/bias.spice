.subckt bias EN IBCP IBREG IBMON VDD VSS

* reference core
* the core and IBMON run in standby, so the monitor's string is settled at wake
XM1 loop vgs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vgs near its zero-tempco point at 10 uA
XR1 vgs VSS VSS sky130_fd_pr__res_high_po w=1 l=260 $ about 85 kOhm, same width as the loop-filter resistor so both track
XP1 vgs pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 loop pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 pgate loop VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm keeps the loop stable
XMC VSS loop VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ dominant pole, about 2 pF

* output mirror
XP4 ngate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN0 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long and wide, keeps 10 uA down to 0.3 V at the pin

* monitor output
* IBMON has its own diode off pgate and a 2.7 us filter, because the switched outputs
* leave triode at wake and their gate charge kicks ngate, which moved the string's taps
* by over a millivolt during the clean cycles
XP5 mondiode pgate VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ a copy of XP4, a quarter-width copy ran 30 % high
XN1 mondiode mondiode VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRMON mondiode ngatemon VSS sky130_fd_pr__res_high_po w=0.35 l=1800 $ about 1.8 MOhm
XCMON ngatemon VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XNMON IBMON ngatemon VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* switched outputs
* the switches sit in the drains, so EN edges do not reach ngate and IBMON
XNCP cpswitch ngate VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=4 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ nine tenths of IBCP
XNCPK IBCP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=4 nf=1 ad=0.464 as=0.464 pd=3.18 ps=3.18 $ the tenth left on in standby holds the pump's bias gates near their level, so its mirrors settle before closure
XSCP IBCP EN cpswitch VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNREG regswitch ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSREG IBREG EN regswitch VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* the kick lifts loop rather than pulling pgate down, because a low pgate drives vgs high and M1 then holds loop at ground
XS1 start vgs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 start VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA
XS3 VDD start loop VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts loop to about 1 V, close to where it settles
.ends bias
