monitor: taps fed from the bias cell over supply and temperature
.include corner.spice

VDD vdd 0 {vdd}
VEN en 0 {vdd}

* bias cell with its other outputs loaded by their consumers' diodes
XB en ibcp ibreg ib vdd 0 bias
XLCP ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLREG ibreg ibreg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cib ib 0 20f $ wire

* code 63, dac released, clock stopped
VDRIVE drive 0 0
VSAR sar 0 0
VCLK clk 0 0
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 {vdd}
VC3 code3 0 {vdd}
VC4 code4 0 {vdd}
VC5 code5 0 {vdd}
VINT vint 0 1.05
RF vint vctrl 12k

X1 vctrl vint clk code0 code1 code2 code3 code4 code5 sar drive en ib hi lo vdd 0 monitor

.control
op
let level = v(vdd)
set supply = "$&level"

* window taps at the corner, which the ring bench takes as VWL, mid-window and VWH
let vwl_mv = 1000 * v(x1.vwl)
let vmid_mv = 1000 * v(x1.tap32)
let vwh_mv = 1000 * v(x1.vwh)
set vwl_mv = "$&vwl_mv"
set vmid_mv = "$&vmid_mv"
set vwh_mv = "$&vwh_mv"

* supply
alter vdd dc = 1.71
op
let low63 = v(x1.dac)
let low0 = v(x1.vwl)
set low63 = "$&low63"
set low0 = "$&low0"
alter vdd dc = 1.89
op
let line = abs(v(x1.dac) - $low63)
let line0 = abs(v(x1.vwl) - $low0)
if line0 > line
  let line = line0
end
set line = "$&line"
alter vdd dc = $supply

* temperature
set high0 = 0
set high63 = 0
set lowest0 = 10
set lowest63 = 10
foreach temperature -40 25 105
  option temp = $temperature
  op
  let tap0 = v(x1.vwl)
  let tap63 = v(x1.dac)
  if tap0 > $high0
    set high0 = "$&tap0"
  end
  if tap0 < $lowest0
    set lowest0 = "$&tap0"
  end
  if tap63 > $high63
    set high63 = "$&tap63"
  end
  if tap63 < $lowest63
    set lowest63 = "$&tap63"
  end
end

let line_mv = 1000 * $line
let temp0_mv = 1000 * ($high0 - $lowest0)
let temp63_mv = 1000 * ($high63 - $lowest63)
echo "monitor_bias_vwl_mv = $vwl_mv"
echo "monitor_bias_vmid_mv = $vmid_mv"
echo "monitor_bias_vwh_mv = $vwh_mv"
echo "monitor_bias_tap_line_mv = $&line_mv"
echo "monitor_bias_tap0_temp_mv = $&temp0_mv"
echo "monitor_bias_tap63_temp_mv = $&temp63_mv"
.endc
.end
