kirlock closed loop on transistors, N = 10, from a preset phase error
.include corner.spice
.include top.spice

vsupply vdd 0 {vdd}

* lvds reference, 50 ohm legs and 100 ohm termination
.param vcm=1.2 vid=0.2
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} {{tref}} 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} {{tref}} 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100

* codes and enables held where the logic would leave them
vband0 band0 0 {{{b0}}*vdd}
vband1 band1 0 {{{b1}}*vdd}
vband2 band2 0 {{{b2}}*vdd}
vnsel0 nsel0 0 {{{n0}}*vdd}
vnsel1 nsel1 0 {{{n1}}*vdd}
vicp0 icp0 0 {{{i0}}*vdd}
vicp1 icp1 0 {{{i1}}*vdd}
vicp2 icp2 0 {{{i2}}*vdd}
vicp3 icp3 0 {{{i3}}*vdd}
vicp4 icp4 0 {{{i4}}*vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vrxen rx_en 0 {vdd}
vvcoen vco_en 0 {vdd}
vcpen cp_en 0 {{{cp_en}}*vdd}
vmonen mon_en 0 {vdd}
vdrive drive 0 0
vsar sar 0 0
vrstb rstb 0 pwl(0 0 {{trst}} 0 {{trst_end}} {vdd})

xpll refp refn clk_out refclk fb band0 band1 band2 nsel0 nsel1 icp0 icp1 icp2 icp3 icp4
+ code0 code1 code2 code3 code4 code5 rx_en vco_en cp_en mon_en drive sar rstb cmp_hi cmp_lo
+ vctrl vint vdd 0 kirlock

* logic inputs and fabric clock tree root
xrefroot refclk 0 0 vdd vdd refroot sky130_fd_sc_hd__clkbuf_4
xfbflop fb fbd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
vfbd fbd 0 0
xfabric clk_out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwire_out clk_out 0 50f
cfabric fabric 0 20f
cwire_ref refroot 0 10f

* preset lock voltage, running receiver and a started ring
.ic v(vctrl)={{vctrl}} v(vint)={{vint}}
.ic v(xpll.xrefrx.q1)={vdd} v(xpll.xrefrx.q2)={vdd} v(xpll.xrefrx.q3)={vdd} v(xpll.xrefrx.ready)={vdd}
.ic v(xpll.xrefrx.xcount1.m1)={vdd} v(xpll.xrefrx.xcount2.m1)={vdd}
.ic v(xpll.xrefrx.xcount3.m1)={vdd} v(xpll.xrefrx.xcount4.m1)={vdd}
.ic v(xpll.xvco.xcore.n1)=0
.ic v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0 v(xpll.xpfd.clrb)={vdd}
.ic v(xpll.xpfd.xup.n1)={vdd} v(xpll.xpfd.xup.n2)={vdd} v(xpll.xpfd.xup.n3)={vdd}
.ic v(xpll.xpfd.xup.n4)=0 v(xpll.xpfd.xup.qb)={vdd}
.ic v(xpll.xpfd.xdn.n1)={vdd} v(xpll.xpfd.xdn.n2)={vdd} v(xpll.xpfd.xdn.n3)={vdd}
.ic v(xpll.xpfd.xdn.n4)=0 v(xpll.xpfd.xdn.qb)={vdd}

.option klu

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata loop_out.txt v(refclk) v(fb) v(clk_out) v(vctrl) v(vint) i(vsupply)
.endc
.end
