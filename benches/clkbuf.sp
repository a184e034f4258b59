clkbuf delay, duty and power at 1 GHz
.include corner.spice

vsupply vdd 0 {vdd}
vsupbuf vddbuf 0 {vdd}
vsupdrv vdddrv 0 {vdd}

* 1 GHz clock with 50 ps edges through a kit inverter pair
vclk src 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
rclk src clkin 50
xdrive1 clkin drv vdddrv 0 clkbuf_inv wn=1 wp=2.5
xdrive2 drv in vdddrv 0 clkbuf_inv wn=4 wp=10
cwin in 0 20f $ wire

xbuf in out vddbuf 0 clkbuf
cwout out 0 50f $ wire
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cfabric fabric 0 20f

.control
set noaskquit
option method=trap
tran 10p 10n 0 10p
let half = @vsupply[dc]/2
meas tran tdr trig v(in) val=half rise=4 targ v(out) val=half rise=4
meas tran tdf trig v(in) val=half fall=4 targ v(out) val=half fall=4
meas tran thigh trig v(out) val=half rise=4 targ v(out) val=half fall=4
meas tran tperiod trig v(out) val=half rise=4 targ v(out) val=half rise=8
meas tran tstart trig at=0 targ v(out) val=half rise=4
let tend = tstart + tperiod
meas tran iavg avg i(vsupbuf) from=$&tstart to=$&tend
meas tran iload avg i(vsupply) from=$&tstart to=$&tend
let delay = 1e12*(tdr + tdf)/2
let duty = 100*thigh/(tperiod/4)
let power = -1e3*(iavg + iload)*@vsupply[dc]
echo "clkbuf_delay_ps = $&delay"
echo "clkbuf_duty_pct = $&duty"
echo "clkbuf_power_mw = $&power"
.endc
.end
