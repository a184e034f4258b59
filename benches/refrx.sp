refrx receiver: delay, duty, edge rate, power and start-up from enable
.include corner.spice

.param cm = 1.2
VDD vdd 0 {vdd}
VLOAD vload 0 {vdd}
VEN enable 0 pwl(0 0 20n 0 20.1n {vdd})
REN enable en 50

* lvds-level source, 50 Ohm legs, 100 Ohm across the pins
* each source swings +/-200 mV so that each pin sees +/-100 mV once the termination divides it
VSP psrc 0 pulse({cm-0.2} {cm+0.2} 0 100p 100p 4.9n 10n)
VSN nsrc 0 pulse({cm+0.2} {cm-0.2} 0 100p 100p 4.9n 10n)
RSP psrc inp 50
RSN nsrc inn 50
RTERM inp inn 100
CINP inp 0 20f $ wire
CINN inn 0 20f $ wire

XRX inp inn en refclk vdd 0 refrx

* pfd reference input, clock tree root and wire
XPFD refclk 0 up upb dn dnb vload 0 pfd
XTREE refclk 0 0 vload vload tree sky130_fd_sc_hd__clkbuf_4
CTREE tree 0 50f $ wire
CREF refclk 0 30f $ wire

.control
set noaskquit
let supply = @vdd[dc]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* nominal common mode
tran 20p 200n 0 50p
let vdiff = v(inp) - v(inn)
meas tran ioff avg i(vdd) from=5n to=15n > /dev/null
meas tran tfirst when v(refclk)=half rise=1 > /dev/null
meas tran tfirstfall when v(refclk)=half fall=1 > /dev/null
meas tran delay trig vdiff val=0 rise=1 td=150n targ v(refclk) val=half rise=1 td=150n > /dev/null
meas tran tup when v(refclk)=half rise=1 td=150n > /dev/null
meas tran tdown when v(refclk)=half fall=1 td=150n > /dev/null
meas tran tnext when v(refclk)=half rise=2 td=150n > /dev/null
meas tran rise trig v(refclk) val=low rise=1 td=150n targ v(refclk) val=high rise=1 td=150n > /dev/null
meas tran iavg avg i(vdd) from=150n to=200n > /dev/null
let delayps = delay * 1e12
let duty = 100 * (tdown - tup) / (tnext - tup)
let riseps = rise * 1e12
let power = -iavg * supply * 1e3
let start = (tfirst - 20.1e-9) * 1e9
let firsthigh = (tfirstfall - tfirst) * 1e9
let offcurrent = -ioff * 1e6
echo "refrx_delay_ps = $&delayps"
echo "refrx_duty_pct = $&duty"
echo "refrx_rise_ps = $&riseps"
echo "refrx_power_mw = $&power"
echo "refrx_start_ns = $&start"
echo "refrx_first_high_ns = $&firsthigh"
echo "refrx_off_ua = $&offcurrent"

* common mode at both ends
alter @vsp[pulse] = [ 0.8 1.2 0 100p 100p 4.9n 10n ]
alter @vsn[pulse] = [ 1.2 0.8 0 100p 100p 4.9n 10n ]
tran 20p 95n 0 100p
let vdiff = v(inp) - v(inn)
meas tran delay trig vdiff val=0 rise=1 td=70n targ v(refclk) val=half rise=1 td=70n > /dev/null
meas tran tup when v(refclk)=half rise=1 td=70n > /dev/null
meas tran tdown when v(refclk)=half fall=1 td=70n > /dev/null
meas tran tnext when v(refclk)=half rise=2 td=70n > /dev/null
let delayps = delay * 1e12
let duty = 100 * (tdown - tup) / (tnext - tup)
echo "refrx_delay_cm10_ps = $&delayps"
echo "refrx_duty_cm10_pct = $&duty"

alter @vsp[pulse] = [ 1.2 1.6 0 100p 100p 4.9n 10n ]
alter @vsn[pulse] = [ 1.6 1.2 0 100p 100p 4.9n 10n ]
tran 20p 95n 0 100p
let vdiff = v(inp) - v(inn)
meas tran delay trig vdiff val=0 rise=1 td=70n targ v(refclk) val=half rise=1 td=70n > /dev/null
meas tran tup when v(refclk)=half rise=1 td=70n > /dev/null
meas tran tdown when v(refclk)=half fall=1 td=70n > /dev/null
meas tran tnext when v(refclk)=half rise=2 td=70n > /dev/null
let delayps = delay * 1e12
let duty = 100 * (tdown - tup) / (tnext - tup)
echo "refrx_delay_cm14_ps = $&delayps"
echo "refrx_duty_cm14_pct = $&duty"
.endc
.end
