vco and clkbuf under supply ripple
.include corner.spice

* supply with ripple after start-up
vsupply vdd 0 sin({vdd} {{ripple}} 10meg 100n)
ven en 0 {vdd}
vb0 b0 0 {{{b0}}*vdd}
vb1 b1 0 {{{b1}}*vdd}
vb2 b2 0 {{{b2}}*vdd}

* bias cell on the rippled supply, its other outputs loaded by their consumers' diodes
xbias en ibcp ib ibmon vdd 0 bias
xloadcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* control voltage held on the precharged loop filter
xfilter vctrl vint 0 loopfilter
cwvctrl vctrl 0 40f $ wire

xvco vctrl en en b0 b1 b2 ib ring vdd 0 vco
cwring ring 0 20f $ wire
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f
xbuf ring out vdd 0 clkbuf
cwout out 0 50f $ wire
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cfabric fabric 0 20f

.ic v(vctrl)={{vctrl}} v(vint)={{vctrl}} v({{n1}})=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option method=trap
tran 5p {{stop}} 0 5p
wrdata supply_out.txt v(out)
.endc
.end
