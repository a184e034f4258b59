kirlock probe of the loaded vco and divider, pump off, VCTRL held on the filter
.include corner.spice

vsupply vdd 0 {vdd}

* codes and enables
vband0 band0 0 {{{b0}}*vdd}
vband1 band1 0 {{{b1}}*vdd}
vband2 band2 0 {{{b2}}*vdd}
vnsel0 nsel0 0 {{{n0}}*vdd}
vnsel1 nsel1 0 {{{n1}}*vdd}
vrxen rx_en 0 {vdd}
vvcoen vco_en 0 {vdd}
vcpen cp_en 0 {vdd}
vrstb rstb 0 pwl(0 0 {{trst}} 0 {{trst_end}} {vdd})

* the loop's own blocks around the ring
xbias rx_en ibcp ibreg ibmon vdd 0 bias
xfilter vctrl vint 0 loopfilter
xvco vctrl vco_en cp_en band0 band1 band2 ibreg ring vdd 0 vco
xout ring clk_out vdd 0 clkbuf
xdiv ring nsel0 nsel1 rstb fb vdd 0 divider
cw_fb fb 0 30f $ wire
cw_vctrl vctrl 0 40f $ wire
cw_vint vint 0 30f $ wire
cw_ring ring 0 25f $ wire
cw_ibreg ibreg 0 20f $ wire
xloadcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pump's mirror input
xloadmon ibmon ibmon vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ monitor's mirror input

* loads of fb and clk_out as in the loop
xpfd 0 fb up upb dn dnb vdd 0 pfd
xfbflop fb fbd 0 0 vdd vdd fbq sky130_fd_sc_hd__dfxtp_1
vfbd fbd 0 0
xfabric clk_out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwire_out clk_out 0 50f
cfabric fabric 0 20f

.ic v(vctrl)={{vctrl}} v(vint)={{vctrl}}
.ic v(xvco.xcore.n1)=0
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.clrb)={vdd}
.ic v(xpfd.xup.n1)={vdd} v(xpfd.xup.n2)={vdd} v(xpfd.xup.n3)={vdd}
.ic v(xpfd.xup.n4)=0 v(xpfd.xup.qb)={vdd}
.ic v(xpfd.xdn.n1)={vdd} v(xpfd.xdn.n2)={vdd} v(xpfd.xdn.n3)={vdd}
.ic v(xpfd.xdn.n4)=0 v(xpfd.xdn.qb)={vdd}

.option klu

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata probe_out.txt v(fb) v(clk_out) v(vctrl)
.endc
.end
