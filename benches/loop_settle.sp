kirlock settling run, N = 10, ring and divider as a phase integrator fitted at the corner
.include corner.spice

vsupply vdd 0 {vdd}

* lvds reference, 50 ohm legs and 100 ohm termination
.param vcm=1.2 vid=0.2
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} {{tref}} 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} {{tref}} 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100

* codes and enables held where the logic would leave them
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
vcpen cp_en 0 {{{cpen}}*vdd}
vmonen mon_en 0 {vdd}
vdrive drive 0 0
vsar sar 0 0

* loop blocks on transistors, connected as in the top level
xbias rx_en ibcp ibreg ibmon vdd 0 bias
xrefrx refp refn rx_en refclk vdd 0 refrx
xpfd refclk fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 cp_en ibcp vctrl vdd 0 chargepump
xfilter vctrl vint 0 loopfilter
xenb vco_en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1 $ the vco_core drives enb in the vco, so a kit inverter stands in here
xreg vctrl vco_en enb cp_en ibreg vreg vreg vdd 0 0 vco_reg
xmon vctrl vint refclk code0 code1 code2 code3 code4 code5 sar drive mon_en ibmon
+ cmp_hi cmp_lo vdd 0 monitor
cw_refclk refclk 0 30f $ wire
cw_fb fb 0 30f $ wire
cw_up up 0 8f $ wire
cw_upb upb 0 8f $ wire
cw_dn dn 0 8f $ wire
cw_dnb dnb 0 8f $ wire
cw_vctrl vctrl 0 40f $ wire
cw_vint vint 0 30f $ wire
cw_ibcp ibcp 0 20f $ wire
cw_ibreg ibreg 0 20f $ wire
cw_ibmon ibmon 0 20f $ wire

* logic inputs
xrefroot refclk 0 0 vdd vdd refroot sky130_fd_sc_hd__clkbuf_4
xfbflop fb fbd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
vfbd fbd 0 0
cwire_ref refroot 0 10f

* ring and divider stand-in
* the phase node holds ring cycles gained against fnom, so it stays within a few
* cycles and the relative tolerance on it stays far below a picosecond. FB is held
* low until half a cycle before its first edge, as the divider's reset would hold it.
.param fnom={{fnom}} vfit={{vfit}} ratio={{ratio}}
bring vreg 0 i = {{ia}} + {{ib}}*(v(vreg) - vfit) + {{ic}}*(v(vreg) - vfit)^2
bphase 0 phase i = {{fa}} + {{fb}}*(v(vreg) - vfit) + {{fc}}*(v(vreg) - vfit)^2
+ + {{fd}}*(v(vreg) - vfit)^3 - fnom
cphase phase 0 1
bdivide fbsource 0 v = 0.5*vdd*(1 + tanh(70*sin(2*pi*((fnom*time + v(phase))/ratio - {{fbfirst}}*fnom/ratio))))
+ * u(time - {{fbgate}})
rdivide fbsource fb 500 $ output driver of the divider

* preset lock voltage, running receiver, detector in reset
.ic v(vctrl)={{vctrl}} v(vint)={{vint}} v(phase)=0
.ic v(xrefrx.q1)={vdd} v(xrefrx.q2)={vdd} v(xrefrx.q3)={vdd} v(xrefrx.ready)={vdd}
.ic v(xrefrx.xcount1.m1)={vdd} v(xrefrx.xcount2.m1)={vdd}
.ic v(xrefrx.xcount3.m1)={vdd} v(xrefrx.xcount4.m1)={vdd}
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.clrb)={vdd}
.ic v(xpfd.xup.n1)={vdd} v(xpfd.xup.n2)={vdd} v(xpfd.xup.n3)={vdd}
.ic v(xpfd.xup.n4)=0 v(xpfd.xup.qb)={vdd}
.ic v(xpfd.xdn.n1)={vdd} v(xpfd.xdn.n2)={vdd} v(xpfd.xdn.n3)={vdd}
.ic v(xpfd.xdn.n4)=0 v(xpfd.xdn.qb)={vdd}

* trtol=1 holds the edges to about a picosecond with a 200 ps step ceiling, where the
* default with a 50 ps ceiling wanders by 10 ps and costs more
.option klu trtol=1

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran {{tstep}} {{tstop}} 0 {{tmax}}
wrdata settle_out.txt v(refclk) v(fb) v(vctrl) v(vint) v(vreg) v(phase)
.endc
.end
