.subckt chargepump UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 EN IB VCTRL VDD VSS

* enable and bias input
Xen EN enb VDD VSS chargepump_inv
XMdio pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten 1 uA units
XMsw pb EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens so the bias sink draws nothing while off
XMpu pb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink reference, stacked diodes
XMref ntop pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnc ntop ntop nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the cascode gate
XMnb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMoff1 nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2 ntop enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* binary current bits
Xb0 ICP0 pb nb ntop sp sn VDD VSS chargepump_bit units=1
Xb1 ICP1 pb nb ntop sp sn VDD VSS chargepump_bit units=2
Xb2 ICP2 pb nb ntop sp sn VDD VSS chargepump_bit units=4
Xb3 ICP3 pb nb ntop sp sn VDD VSS chargepump_bit units=8

* steering switches
* the up switches sit in their own well tied to sp. with the well at VDD the body effect
* lifts their threshold close to sp and the up pulse comes out about 35 ps short.
XSu1 VCTRL UPB sp sp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSu2 dump UP sp sp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd1 VCTRL DN sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSd2 dump DNB sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source node balance
* sp and sn follow VCTRL during a pulse and return that charge to the dump node after it.
* the up units load sp far more than the cascodes load sn, so sn gets a matching cap.
* without it the aligned pump loses about 0.4 fC a cycle (35 ps of static phase offset).
XCn sn VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* dump follower
* folded because the pmos threshold (about 1 V) leaves a mirror-loaded nmos pair
* no headroom above VCTRL = 1.2 V
XMt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail
XMa1 f1 VCTRL tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the input range low
XMa2 f2 dump tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp1 f1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMp2 f2 pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc1 n1 pc f1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 dump pc f2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area keeps the mirror pole above the unity-gain frequency
XMn2 dump n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCd dump VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the dump node through a lone up or down pulse

* cascode gate bias
XMpc pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, sets the top sources' drain voltage
XMpcs pc nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends chargepump

.subckt chargepump_bit on pb nb nc sp sn vdd vss units=1
Xi on off vdd vss chargepump_inv

* source half
XMtp pb off pg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtn pb on pg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp pg on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs sp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m={units} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA unit, area set by matching

* sink half
XMgp nb off ng vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn nb on ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhn ng off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk kn ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m={units} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit, strong inversion for matching
XMc sn nc kn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m={units} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
.ends chargepump_bit

.subckt chargepump_inv a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends chargepump_inv
