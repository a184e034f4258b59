bias reference: output currents, line, temperature, compliance and start-up
.include corner.spice

VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VEN enable 0 dc {vdd} pwl(0 0 20n 0 20.1n {vdd})
REN enable en 50
XB en ibcp ibreg ibmon vdd 0 bias

* consumers on their own supply, each behind an ammeter
* pump at code 12 with its switches off, regulator on the ring's load, monitor at code 40
VMCP cpin ibcp 0
VMREG regin ibreg 0
VMMON monin ibmon 0
CCP ibcp 0 50f $ wire
CREG ibreg 0 50f $ wire
CMON ibmon 0 50f $ wire
VCTRL vctrl 0 1.05
VINT vint 0 1.05
XCP 0 vload 0 vload 0 0 vload vload 0 0 cpin vctrl vload 0 chargepump
XENB en 0 0 vload vload enb sky130_fd_sc_hd__inv_1
XREG vctrl en enb vload regin vreg vreg vload 0 0 vco_reg
RRING vreg 0 2850
XMON vctrl vint 0 0 0 0 vload 0 vload 0 0 en monin hi lo vload 0 monitor

* second copy on a slow supply ramp, enable tied to the rail
VRAMP ramp 0 dc {vdd} pwl(0 0 10u {vdd})
XR ramp ribcp ribreg ribmon ramp 0 bias
VMRAMP rcpin ribcp 0
XRCP 0 ramp 0 ramp 0 0 ramp ramp 0 0 rcpin vctrl ramp 0 chargepump
XRENB ramp 0 0 ramp ramp renb sky130_fd_sc_hd__inv_1
XRREG vctrl ramp renb ramp ribreg rvreg rvreg ramp 0 0 vco_reg
RRRING rvreg 0 2850
XRMON vctrl vint 0 0 0 0 ramp 0 ramp 0 0 ramp ribmon rhi rlo ramp 0 monitor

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
meas tran istandby find i(vdd) at=15n > /dev/null
meas tran ifinal find i(vmcp) at=1u > /dev/null
meas tran tstart when i(vmcp)=ifinal*0.9 rise=1 > /dev/null
meas tran iramp find i(vmramp) at=12u > /dev/null
let standbycurrent = -istandby * 1e6
let start = (tstart - 20.1e-9) * 1e9
let rampcurrent = iramp * 1e6
echo "bias_standby_ua = $&standbycurrent"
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
