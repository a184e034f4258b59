* kirlock top level

.subckt kirlock REFP REFN CLK_OUT REFCLK FB
+ BAND0 BAND1 BAND2 NSEL0 NSEL1 ICP0 ICP1 ICP2 ICP3 ICP4
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ RX_EN VCO_EN CP_EN MON_EN DAC_DRIVE SAR_SEL RSTB CMP_HI CMP_LO
+ VCTRL VINT VDD VSS

* reference and bias
* the bias cell's core and IBMON run in standby, and IBCP and IBREG follow the receiver enable
xbias RX_EN IBCP IBREG IBMON VDD VSS bias
xrefrx REFP REFN RX_EN REFCLK VDD VSS refrx

* phase detector, pump and filter
xpfd REFCLK FB UP UPB DN DNB VDD VSS pfd
xpump UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 ICP4 CP_EN IBCP VCTRL VDD VSS chargepump
xfilter VCTRL VINT VSS loopfilter

* oscillator, output and feedback
xvco VCTRL VCO_EN CP_EN BAND0 BAND1 BAND2 IBREG RING VDD VSS vco
xout RING CLK_OUT VDD VSS clkbuf
xdiv RING NSEL0 NSEL1 RSTB FB VDD VSS divider

* window monitor and dac
xmon VCTRL VINT REFCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SAR_SEL DAC_DRIVE MON_EN IBMON
+ CMP_HI CMP_LO VDD VSS monitor

* estimated wire loads between blocks
cw_refclk REFCLK VSS 30f $ wire
cw_fb FB VSS 30f $ wire
cw_up UP VSS 8f $ wire
cw_upb UPB VSS 8f $ wire
cw_dn DN VSS 8f $ wire
cw_dnb DNB VSS 8f $ wire
cw_vctrl VCTRL VSS 40f $ wire
cw_vint VINT VSS 30f $ wire
cw_ring RING VSS 25f $ wire
cw_ibcp IBCP VSS 20f $ wire
cw_ibreg IBREG VSS 20f $ wire
cw_ibmon IBMON VSS 20f $ wire
.ends kirlock
