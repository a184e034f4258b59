vco band curves, gain, drift, regulator and power
.include corner.spice

vsupply vdd 0 {vdd}
vsupvco vddvco 0 dc {vdd} ac 0
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
iib ib 0 10u

* loop filter resistor and ripple capacitor in front of VCTRL
vsrc src 0 dc 1.05 ac 0
rfilter src vctrl 12k
cfilter vctrl 0 1.2p

xvco vctrl en b0 b1 b2 ib ring vddvco 0 vco
cwring ring 0 20f $ wire

* output buffer with its fabric load, divider clock input
xbuf ring out vdd 0 clkbuf
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwout out 0 50f $ wire
cfabric fabric 0 20f
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f

.ic v(xvco.n1)=0

.control
set noaskquit
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let vwl = 0.85
let vwh = 1.25
let vmid = 1.05
let dv = 0.01
let vpoint = vector(5)
let vpoint[0] = vwh
let vpoint[1] = vmid + dv
let vpoint[2] = vmid
let vpoint[3] = vmid - dv
let vpoint[4] = vwl
let share = vector(5)
let share[0] = 1
let share[1] = 0.6
let share[2] = 0.6
let share[3] = 0.6
let share[4] = 0.2
let fband = vector(40)
let fnext = 2.2e9
let best = 0
let kbest = 1
let vlock = 1
let duty = 0
let power = 0
let f1g = 0
let regbw = 0
let psrrdb = 0
let regerr = 0
let dropout = 0
let tcold = 0
let drift = 0

* band curves and gain, fastest point first so that it sizes the next runs
let b = 0
while b < 8
  alter vb0 dc = vsup*(b % 2)
  alter vb1 dc = vsup*(floor(b/2) % 2)
  alter vb2 dc = vsup*(floor(b/4) % 2)
  let p = 0
  while p < 5
    let vc = vpoint[p]
    alter vsrc dc = $&vc
    let fguess = fnext*share[p]
    let tstep = 1/(55*fguess)
    if tstep > 50e-12
      let tstep = 50e-12
    end
    let tstop = 2e-9 + 6/(0.7*fguess)
    tran $&tstep $&tstop 0 $&tstep
    meas tran tspan trig v(ring) val=half rise=2 targ v(ring) val=half rise=5
    let fband[8*p + b] = 3/tspan
    if p = 0
      let fnext = fband[b]
    end
    if p = 3
      let fnext = fband[24 + b]*0.4
      if b > 0
        let fnext = 0.9*fband[31 + b]*fband[16 + b]/fband[15 + b]/share[4]
      end
    end
    let p = p + 1
  end
  let fnext = fband[b]/1.08
  let b = b + 1
end

* band nearest 1 GHz and its control voltage there
let best = 0
let b = 1
while b < 8
  if abs(fband[16 + b] - 1e9) < abs(fband[16 + best] - 1e9)
    let best = b
  end
  let b = b + 1
end
let kbest = (fband[8 + best] - fband[24 + best])/(2*dv)
let vlock = vmid + (1e9 - fband[16 + best])/kbest
alter vb0 dc = vsup*(best % 2)
alter vb1 dc = vsup*(floor(best/2) % 2)
alter vb2 dc = vsup*(floor(best/4) % 2)

* duty and power at 1 GHz
alter vsrc dc = $&vlock
tran 14p 12n 0 14p
meas tran thigh trig v(ring) val=half rise=3 targ v(ring) val=half fall=3
meas tran tperiod trig v(ring) val=half rise=3 targ v(ring) val=half rise=8
meas tran tstart trig at=0 targ v(ring) val=half rise=3
let tend = tstart + tperiod
meas tran iavg avg i(vsupvco) from=$&tstart to=$&tend
let tcycle = tperiod/5
let duty = 100*thigh/tcycle
if duty < 0
  let duty = 100 + duty
end
let power = -1e3*iavg*vsup
let f1g = 1e-6/tcycle

* regulator bandwidth and supply rejection at the lock point
alter vsrc ac = 1
ac dec 20 1e5 1e9
let hreg = db(v(xvco.vreg)/v(vctrl))
meas ac bwreg trig at=1e5 targ hreg val=-3 fall=1
let regbw = (bwreg + 1e5)/1e6
alter vsrc ac = 0
alter vsupvco ac = 1
ac dec 10 1e6 1e8
let hsup = db(v(xvco.vreg))
let psrrdb = hsup[10]

* dropout at the bottom of the supply, band 0 at VWH
alter vsupvco dc = 1.71
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vsrc dc = vwh
tran 8p 8n 0 8p
meas tran vregavg avg v(xvco.vreg) from=4n to=8n
let regerr = 1e3*(vregavg - vwh)
let dropout = 1e3*(1.71 - vregavg)
alter vsupvco dc = vsup

* drift from 25 to 105 C at the lock voltage
alter vb0 dc = vsup*(best % 2)
alter vb1 dc = vsup*(floor(best/2) % 2)
alter vb2 dc = vsup*(floor(best/4) % 2)
alter vsrc dc = vmid
option temp=25
tran 14p 10n 0 14p
meas tran tlow trig v(ring) val=half rise=2 targ v(ring) val=half rise=6
let tcold = tlow
option temp=105
tran 14p 10n 0 14p
meas tran thot trig v(ring) val=half rise=2 targ v(ring) val=half rise=6
let drift = 100*(tcold/thot - 1)

* figures
let b = 0
while b < 8
  set bn = "$&b"
  let fl = fband[32 + b]/1e6
  let fm = fband[16 + b]/1e6
  let fh = fband[b]/1e6
  let k = (fband[8 + b] - fband[24 + b])/(2*dv)/1e6
  echo "vco_f_b{$bn}_vwl_mhz = $&fl"
  echo "vco_f_b{$bn}_mid_mhz = $&fm"
  echo "vco_f_b{$bn}_vwh_mhz = $&fh"
  echo "vco_kvco_b{$bn}_mhz_per_v = $&k"
  let b = b + 1
end
set bn = "$&best"
echo "vco_lock_band_1ghz = $bn"
let vlockmv = 1e3*vlock
echo "vco_vctrl_1ghz_mv = $&vlockmv"
echo "vco_f_check_mhz = $&f1g"
echo "vco_duty_pct = $&duty"
echo "vco_power_mw = $&power"
echo "vco_reg_bw_mhz = $&regbw"
echo "vco_psrr_10mhz_db = $&psrrdb"
echo "vco_reg_error_mv = $&regerr"
echo "vco_dropout_mv = $&dropout"
echo "vco_drift_pct = $&drift"
.endc
.end
