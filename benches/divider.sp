divider ratio, duty, delay and power at 1 GHz
.include corner.spice

.subckt clock_driver in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* pfd, fb_clk flop and wire
.subckt fb_load fb vdd vss
Xpfd vss fb up upb dn dnb vdd vss pfd
Xsync fb vss vss vss vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1
Cwire fb vss 30f $ wire
.ends

* the same load with the pfd input as a kit inverter of equal gate area
.subckt fb_light fb vdd vss
XN1 pfd_in fb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XP1 pfd_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
Xsync fb vss vss vss vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1
Cwire fb vss 30f $ wire
.ends

* supplies
Vdd vdd 0 {vdd}
Vdd10 vdd10 0 {vdd}
Vhi hi 0 {vdd}

* clock and drivers
Vclk src 0 pulse(0 {vdd} 0.7n 50p 50p 450p 1n)
Rclk src clkin 50
Xdrv6 clkin clk6 vdd 0 clock_driver
Xdrv8 clkin clk8 vdd 0 clock_driver
Xdrv10 clkin clk10 vdd 0 clock_driver

* reset released before the first clock edge
Vrst rstb 0 pwl(0 0 0.3n 0 0.4n {vdd})

* one divider per ratio
Xdiv6 clk6 0 0 rstb fb6 vdd 0 divider
Xdiv8 clk8 hi 0 rstb fb8 vdd 0 divider
Xdiv10 clk10 0 hi rstb fb10 vdd10 0 divider
Xload6 fb6 vdd 0 fb_light
Xload8 fb8 vdd 0 fb_light
Xload10 fb10 vdd 0 fb_load

.control
set noaskquit
option method=trap klu
tran 25p 13.6n 0 20p
let vh = v(vdd)[0]/2
let period = 1n

* first output period after reset
meas tran t6a when v(fb6)=vh rise=1 > /dev/null
meas tran t6b when v(fb6)=vh rise=2 > /dev/null
meas tran t6f when v(fb6)=vh fall=1 > /dev/null
meas tran t8a when v(fb8)=vh rise=1 > /dev/null
meas tran t8b when v(fb8)=vh rise=2 > /dev/null
meas tran t8f when v(fb8)=vh fall=1 > /dev/null
meas tran t10a when v(fb10)=vh rise=1 > /dev/null
meas tran t10b when v(fb10)=vh rise=2 > /dev/null
meas tran t10f when v(fb10)=vh fall=1 > /dev/null
meas tran trst when v(rstb)=vh rise=1 > /dev/null
meas tran tclk when v(clk10)=vh rise=1 td=trst > /dev/null
meas tran i10 avg i(vdd10) from=t10a to=t10b > /dev/null

* figures
let ratio6 = (t6b - t6a)/period
let ratio8 = (t8b - t8a)/period
let ratio10 = (t10b - t10a)/period
let duty6 = 100*(t6f - t6a)/(t6b - t6a)
let duty8 = 100*(t8f - t8a)/(t8b - t8a)
let duty10 = 100*(t10f - t10a)/(t10b - t10a)
let duty = duty6
if abs(duty8 - 50) > abs(duty - 50)
  let duty = duty8
end
if abs(duty10 - 50) > abs(duty - 50)
  let duty = duty10
end
let lag = t10b - tclk
let delay = 1e12*(lag - floor(lag/period)*period)
let start = 1e12*(t10a - tclk)
let power = -1e3*i10*2*vh

echo "divider_ratio_n6 = $&ratio6"
echo "divider_ratio_n8 = $&ratio8"
echo "divider_ratio_n10 = $&ratio10"
echo "divider_duty_pct = $&duty"
echo "divider_delay_ps = $&delay"
echo "divider_start_ps = $&start"
echo "divider_power_mw = $&power"
.endc
.end
