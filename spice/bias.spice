.subckt bias EN IBCP IBREG IBMON VDD VSS

* enable
XINP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference core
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
XNCP IBCP ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNREG IBREG ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNMON IBMON ngate VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* the kick lifts loop rather than pulling pgate down, because a low pgate drives vgs high and M1 then holds loop at ground
XS1 start vgs VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 start enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA
XS3 VDD start loop VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts loop to about 1 V, close to where it settles
XS4 start enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shutdown
XD1 pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 loop enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 ngate enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
