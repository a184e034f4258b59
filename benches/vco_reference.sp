vco references with the monitor's comparators clocked
.include corner.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias for the monitor and the regulator
xbias en ibcp ibreg ibmon vdd 0 bias
vcp ibcp 0 {vdd}

* 100 MHz clock through two kit inverters
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk1 clksrc 0 0 vdd vdd clkmid sky130_fd_sc_hd__inv_2
xclk2 clkmid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
cwclk clk 0 20f $ wire

* monitor at mid code, DAC off
vsar sar 0 0
vdrive drive 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 {vdd}
xmon vctrl vint clk code0 code1 code2 code3 code4 code5 sar drive en ibmon hi lo vdd 0 monitor
chi hi 0 5f
clo lo 0 5f

* loop filter holding VCTRL at mid-window
xfilter vctrl vint 0 loopfilter
cwctrl vctrl 0 30f $ wire

* vco on band 0, the heaviest load
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xvco vctrl en en b0 b1 b2 ibreg ring vdd 0 vco
cwring ring 0 20f $ wire
xbuf ring out vdd 0 clkbuf
cwout out 0 50f $ wire

.ic v(vctrl)=1.05 v(vint)=1.05 v(xvco.xcore.n1)=0

.control
set noaskquit
option method=trap
tran 20p 125n 0 20p
let vr0top = 0
let vr0bottom = 0
let vregtop = 0
let vregbottom = 0
meas tran vr0top max v(xvco.xreg.vr0) from=45n to=125n
meas tran vr0bottom min v(xvco.xreg.vr0) from=45n to=125n
meas tran vregtop max v(xvco.vreg) from=45n to=125n
meas tran vregbottom min v(xvco.vreg) from=45n to=125n
let edges = 0
meas tran edges when v(clk)=0.9 rise=8
if (vr0bottom < 1.0) | (vregbottom < 1.0) | (edges <= 0)
  echo "error: references or clock not running"
else
  let vr0ripple = 1e6*(vr0top - vr0bottom)
  let vregripple = 1e6*(vregtop - vregbottom)
  echo "vco_vr0_ripple_uv = $&vr0ripple"
  echo "vco_vreg_ripple_uv = $&vregripple"
end
.endc
.end
