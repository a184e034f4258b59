bias reference: output currents, line, temperature, compliance and start-up
.include corner.spice

VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VEN enable 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
REN enable en 50
XB en ibcp ibreg ibmon vdd 0 bias

* consumer diodes, sized as in the pump, vco and monitor
VMCP cpd ibcp 0
VMREG regd ibreg 0
VMMON mond ibmon 0
XLCP cpd cpd vload vload sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLREG regd regd vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLMON mond mond vload vload sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
CCP ibcp 0 50f $ wire
CREG ibreg 0 50f $ wire
CMON ibmon 0 50f $ wire

* second copy on a slow supply ramp, enable tied to the rail
VRAMP ramp 0 dc {vdd} pwl(0 0 10u {vdd})
XR ramp ribcp ribreg ribmon ramp 0 bias
VMRAMP rcpd ribcp 0
XLR rcpd rcpd ramp ramp sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLR2 ribreg ribreg ramp ramp sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLR3 ribmon ribmon ramp ramp sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

.control
set noaskquit
let supply = @vdd[dc]

* nominal
op
let icp = i(vmcp) * 1e6
let ireg = i(vmreg) * 1e6
let imon = i(vmmon) * 1e6
let power = -i(vdd) * supply * 1e3
echo "bias_ibcp_ua = $&icp"
echo "bias_ibreg_ua = $&ireg"
echo "bias_ibmon_ua = $&imon"
let pin = v(ibreg) * 1e3
echo "bias_power_mw = $&power"
echo "bias_pin_mv = $&pin"
set nominal = $&icp
set monitor = $&imon

* compliance at the pin
dc vmmon -0.8 1.0 0.005
meas dc iatpin find i(vmmon) when v(ibmon)=0.3 > /dev/null
let headroom = 100 * (iatpin * 1e6 / $monitor - 1)
echo "bias_headroom_pct = $&headroom"

* line
alter vdd dc = 1.71
alter vload dc = 1.71
alter ven dc = 1.71
op
let ilow = i(vmcp) * 1e6
set low = $&ilow
alter vdd dc = 1.89
alter vload dc = 1.89
alter ven dc = 1.89
op
let ihigh = i(vmcp) * 1e6
let line = 100 * (ihigh - $low) / $nominal
echo "bias_line_pct = $&line"
alter vdd dc = $&supply
alter vload dc = $&supply
alter ven dc = $&supply

* enable edge and slow ramp
tran 0.5n 12u 0 2n
meas tran ioff find i(vdd) at=15n > /dev/null
meas tran ifinal find i(vmcp) at=1u > /dev/null
meas tran tstart when i(vmcp)=ifinal*0.9 rise=1 > /dev/null
meas tran iramp find i(vmramp) at=12u > /dev/null
let offcurrent = -ioff * 1e6
let start = (tstart - 20.1e-9) * 1e9
let rampcurrent = iramp * 1e6
echo "bias_off_ua = $&offcurrent"
echo "bias_start_ns = $&start"
echo "bias_ramp_ua = $&rampcurrent"

* temperature
option temp = -40
op
let icold = i(vmcp) * 1e6
set cold = $&icold
option temp = 105
op
let ihot = i(vmcp) * 1e6
let drift = 100 * (ihot - $cold) / $nominal
echo "bias_temp_pct = $&drift"
.endc
.end
