vco alone under supply ripple
.include corner.spice

* the vco's own supply carries the ripple, its loads sit on a clean one
vsupply vdd 0 sin({vdd} {{ripple}} 10meg 100n)
vclean vddload 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {{{b0}}*vdd}
vb1 b1 0 {{{b1}}*vdd}
vb2 b2 0 {{{b2}}*vdd}

* the bias cell on the clean supply, its other outputs loaded by their consumers' diodes
.include {{spice}}/bias.spice
xbias en ibcp ib ibmon vddload 0 bias
xloadcp ibcp ibcp vddload vddload sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vddload vddload sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* control voltage held on the filter's main capacitor
cvctrl vctrl 0 60p

xvco vctrl en en b0 b1 b2 ib ring vdd 0 vco
cwring ring 0 20f $ wire

* next stages: the clock buffer's and the divider's inputs
xbufin ring 0 0 vddload vddload bufout sky130_fd_sc_hd__inv_2
xdivin ring 0 0 vddload vddload divout sky130_fd_sc_hd__inv_1
cbufout bufout 0 20f
cdivout divout 0 20f

.ic v(vctrl)={{vctrl}} v({{n1}})=0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option method=trap
tran 5p {{stop}} 0 5p
wrdata ripple_out.txt v(bufout)
.endc
.end
