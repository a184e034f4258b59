kirlock on transistors from standby through WAKE to lock, N = 10
.include corner.spice
.include top.spice

vsupply vdd 0 {vdd}

* lvds reference, running through standby
.param vcm=1.2 vid=0.2
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} {{tref}} 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} {{tref}} 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100

* logic outputs through kit cells, each low at time zero so that the operating point is standby
* WAKE raises the enables at once; DRIVE, CP_EN, RSTB and the pump code follow REFCLK edges
vwake wakesrc 0 dc {vdd} pwl(0 0 {{twake}} 0 {{twake_end}} {vdd})
vdrive drivesrc 0 dc {vdd} pwl(0 0 {{tdrive}} 0 {{tdrive_end}} {vdd} {{tclose}} {vdd} {{tclose_end}} 0)
vclose closesrc 0 dc {vdd} pwl(0 0 {{tclose}} 0 {{tclose_end}} {vdd})
vboost boostsrc 0 dc {vdd} pwl(0 0 {{tclose}} 0 {{tclose_end}} {vdd} {{tback}} {vdd} {{tback_end}} 0)
xbufrx wakesrc 0 0 vdd vdd rx_en sky130_fd_sc_hd__buf_2
xbufvco wakesrc 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
xbufmon wakesrc 0 0 vdd vdd mon_en sky130_fd_sc_hd__buf_2
xbufdrive drivesrc 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbufcp closesrc 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
xbufrst closesrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* retained codes from flops, the pump code raised while boost is high
vband0 band0src 0 {{{b0}}*vdd}
vband1 band1src 0 {{{b1}}*vdd}
vband2 band2src 0 {{{b2}}*vdd}
xbufb0 band0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xbufb1 band1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xbufb2 band2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
vnsel0 nsel0 0 {{{n0}}*vdd}
vnsel1 nsel1 0 {{{n1}}*vdd}
vcode0 code0src 0 {{{c0}}*vdd}
vcode1 code1src 0 {{{c1}}*vdd}
vcode2 code2src 0 {{{c2}}*vdd}
vcode3 code3src 0 {{{c3}}*vdd}
vcode4 code4src 0 {{{c4}}*vdd}
vcode5 code5src 0 {{{c5}}*vdd}
xbufc0 code0src 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xbufc1 code1src 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xbufc2 code2src 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xbufc3 code3src 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xbufc4 code4src 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xbufc5 code5src 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
vicp0a icp0a 0 {{{i0}}*vdd}
vicp1a icp1a 0 {{{i1}}*vdd}
vicp2a icp2a 0 {{{i2}}*vdd}
vicp3a icp3a 0 {{{i3}}*vdd}
vicp4a icp4a 0 {{{i4}}*vdd}
vicp0b icp0b 0 {{{j0}}*vdd}
vicp1b icp1b 0 {{{j1}}*vdd}
vicp2b icp2b 0 {{{j2}}*vdd}
vicp3b icp3b 0 {{{j3}}*vdd}
vicp4b icp4b 0 {{{j4}}*vdd}
xmux0 icp0a icp0b boostsrc 0 0 vdd vdd icp0 sky130_fd_sc_hd__mux2_1
xmux1 icp1a icp1b boostsrc 0 0 vdd vdd icp1 sky130_fd_sc_hd__mux2_1
xmux2 icp2a icp2b boostsrc 0 0 vdd vdd icp2 sky130_fd_sc_hd__mux2_1
xmux3 icp3a icp3b boostsrc 0 0 vdd vdd icp3 sky130_fd_sc_hd__mux2_1
xmux4 icp4a icp4b boostsrc 0 0 vdd vdd icp4 sky130_fd_sc_hd__mux2_1
vsar sar 0 0

xpll refp refn clk_out refclk fb band0 band1 band2 nsel0 nsel1 icp0 icp1 icp2 icp3 icp4
+ code0 code1 code2 code3 code4 code5 rx_en vco_en cp_en mon_en drive sar rstb cmp_hi cmp_lo
+ vctrl vint vdd 0 kirlock

* logic inputs and fabric clock tree root
xrefroot refclk 0 0 vdd vdd refroot sky130_fd_sc_hd__clkbuf_4
xfbflop fb fbd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
vfbd fbd 0 0
xsynchi refroot cmp_hi 0 0 vdd vdd qhi sky130_fd_sc_hd__dfxtp_1
xsynclo refroot cmp_lo 0 0 vdd vdd qlo sky130_fd_sc_hd__dfxtp_1
xfabric clk_out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwire_out clk_out 0 50f
cfabric fabric 0 20f
cwire_ref refroot 0 10f

* the filter where a long standby leaves it
.ic v(vctrl)={{vstart}} v(vint)={{vstart}}

.option klu

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata wake_loop_out.txt v(refclk) v(fb) v(clk_out) v(vctrl) v(vint) v(drive) v(cp_en)
.endc
.end
