vco band curves, gain, drift and power
.include corner.spice

.param vwl={{vwl}} vmid={{vmid}} vwh={{vwh}} dv=0.01

vsupply vdd 0 {vdd}
vsupvco vddvco 0 pwl(0 {vdd} 1n {vdd})
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* bias cell, its other outputs loaded by their consumers' diodes
xbias vddvco ibcp ib ibmon vddvco 0 bias
xloadcp ibcp ibcp vddvco vddvco sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vddvco vddvco sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* control voltage, stepped up through the window in each band run
* the source resistance is 1 kOhm rather than the filter's 12 kOhm so that every step settles within its segment
vsrc src 0 pwl(0 {vwl} 1n {vwl} 2n {vwl} 3n {vwl} 4n {vwl} 5n {vwl} 6n {vwl} 7n {vwl} 8n {vwl} 9n {vwl})
rsrc src vctrl 1k
cfilter vctrl 0 1.2p

* the vco's two halves with an ammeter in the ring's supply
xvreg vctrl en enb en ib vreg vreg vddvco 0 0 vco_reg
vring vreg vregcore 0
xvcore vregcore en enb b0 b1 b2 ring vddvco 0 vco_core
cwring ring 0 20f $ wire

* output buffer with its fabric load, divider clock input
xbuf ring out vdd 0 clkbuf
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwout out 0 50f $ wire
cfabric fabric 0 20f
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f

.ic v(xvcore.n1)=0

.control
set noaskquit
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let vwl = {{vwl}}
let vmid = {{vmid}}
let vwh = {{vwh}}
let dv = 0.01
let vpoint = vector(5)
let vpoint[0] = vwl
let vpoint[1] = vmid - dv
let vpoint[2] = vmid
let vpoint[3] = vmid + dv
let vpoint[4] = vwh
let tpoint = vector(5)
let fband = vector(40)
let vregband = vector(5)
let vr0band = vector(5)
let vmidband = vector(5)
let iload = vector(4)
let vload = vector(4)
let vctrlload = vector(4)
let k = 0
let bad = 0
let fhigh = 1.6e9
let flow = 0.7e9
let window = 0
let settle = vector(5)
let settle[1] = 20e-9
let settle[2] = 8e-9
let settle[3] = 8e-9
let settle[4] = 20e-9
let b = 0
let p = 0
let maperror = 0
let best = 0
* for the lock band alone the sweep stops at the first band below 1 GHz at mid-window,
* because the lock band is that band or the one before it
let nbands = 8
let kbest = 1
let vlock = 1
let duty = 0
let power = 0
let f1g = 0
let dropout = 0
let regerror = 0
let tcoldv = 0
let drift = 0

* band curves, one run a band with the control voltage stepped up through the window
* the first read starts 37 ns in, after the restorer has settled, and the large steps get 20 ns because VREG settles slowly
* band 0's run ends with the vco's supply dropped to 1.71 V for the dropout
while b < nbands
  alter vb0 dc = vsup*(b % 2)
  alter vb1 dc = vsup*(floor(b/2) % 2)
  alter vb2 dc = vsup*(floor(b/4) % 2)
  let window = 4.5/flow
  let tpoint[0] = 37e-9
  let p = 1
  while p < 5
    let tpoint[p] = tpoint[p - 1] + window + settle[p]
    let p = p + 1
  end
  let t1 = tpoint[1] - settle[1]
  let t2 = tpoint[2] - settle[2]
  let t3 = tpoint[3] - settle[3]
  let t4 = tpoint[4] - settle[4]
  let v1 = vpoint[1]
  let v2 = vpoint[2]
  let v3 = vpoint[3]
  let v4 = vpoint[4]
  let r1 = t1 + 0.5e-9
  let r2 = t2 + 0.5e-9
  let r3 = t3 + 0.5e-9
  let r4 = t4 + 0.5e-9
  alter @vsrc[pwl] = [ 0 $&vwl $&t1 $&vwl $&r1 $&v1 $&t2 $&v1 $&r2 $&v2 $&t3 $&v2 $&r3 $&v3 $&t4 $&v3 $&r4 $&v4 ]
  let tstep = 1/(50*fhigh)
  let tstop = tpoint[4] + window
  let tdrop = tstop
  let tlow = tdrop + 2e-9
  alter @vsupvco[pwl] = [ 0 $&vsup $&tdrop $&vsup $&tlow $&vsup ]
  if b = 0
    alter @vsupvco[pwl] = [ 0 $&vsup $&tdrop $&vsup $&tlow 1.71 ]
    let tstop = tdrop + 14e-9
  end
  tran $&tstep $&tstop 0 $&tstep
  let iring = i(vring)
  let p = 0
  while p < 5
    let tread = tpoint[p]
    let tspan = 0
    meas tran tspan trig v(ring) val=half rise=1 td=$&tread targ v(ring) val=half rise=5 td=$&tread
    if tspan <= 0
      echo "error: band $&b point $&p has no ring period"
      let bad = 1
      let tspan = 1
    end
    let fband[8*p + b] = 4/tspan
    let tend = tread + window
    if b = 0
      let vavg = 0
      let vr0avg = 0
      let vmidavg = 0
      meas tran vavg avg v(vreg) from=$&tread to=$&tend
      meas tran vr0avg avg v(xvreg.vr0) from=$&tread to=$&tend
      meas tran vmidavg avg v(xvreg.vmid) from=$&tread to=$&tend
      if (vavg <= 0) | (vr0avg <= 0) | (vmidavg <= 0)
        echo "error: no regulator voltages at point $&p"
        let bad = 1
      end
      let vregband[p] = vavg
      let vr0band[p] = vr0avg
      let vmidband[p] = vmidavg
    end
    if ((b = 0) | (b = 7)) & ((p = 0) | (p = 4))
      let k = (b/7)*2 + p/4
      let iavg = 0
      let vavg = 0
      meas tran iavg avg iring from=$&tread to=$&tend
      meas tran vavg avg v(vreg) from=$&tread to=$&tend
      if (iavg <= 0) | (vavg <= 0)
        echo "error: no ring current in band $&b at point $&p"
        let bad = 1
        let iavg = 1
      end
      let iload[k] = iavg
      let vload[k] = vavg
      let vctrlload[k] = vpoint[p]
    end
    let p = p + 1
  end
  if b = 0
    let tread = tdrop + 8e-9
    let tend = tdrop + 14e-9
    let vreglow = 0
    let vr0low = 0
    let vmidlow = 0
    meas tran vreglow avg v(vreg) from=$&tread to=$&tend
    meas tran vr0low avg v(xvreg.vr0) from=$&tread to=$&tend
    meas tran vmidlow avg v(xvreg.vmid) from=$&tread to=$&tend
    if (vreglow <= 0) | (vr0low <= 0) | (vmidlow <= 0)
      echo "error: no regulator output at 1.71 V"
      let bad = 1
    end
    let dropout = 1e3*(1.71 - vreglow)
    let regerror = 1e3*(vreglow - vr0low - 0.5*(vwh - vmidlow))
  end
  let fhigh = fband[32 + b]
  let flow = 0.85*fband[b]
  let b = b + 1
  if ({{lock_band_only}} = 1) & (fband[16 + b - 1] < 1e9)
    let nbands = b
  end
end
let b = 0
while b < nbands
  if fband[b] >= fband[32 + b]
    echo "error: band $&b does not rise with the control voltage"
    let bad = 1
  end
  let b = b + 1
end

* mapping against the regulator's own references, band 0
let p = 0
while p < 5
  let e = 1e3*(vregband[p] - vr0band[p] - 0.5*(vpoint[p] - vmidband[p]))
  if (p = 0) | (p = 2) | (p = 4)
    if abs(e) > abs(maperror)
      let maperror = e
    end
  end
  let p = p + 1
end

* band nearest 1 GHz and its control voltage there
let b = 1
while b < nbands
  if abs(fband[16 + b] - 1e9) < abs(fband[16 + best] - 1e9)
    let best = b
  end
  let b = b + 1
end
* quadratic through the band's window points, which the loop's pump code also uses,
* because the settling tail of a 10 mV step reads up to half the gain at ss
let hw = (vwh - vwl)/2
let slope1 = (fband[32 + best] - fband[best])/(2*hw)
let slope2 = (fband[32 + best] + fband[best] - 2*fband[16 + best])/(2*hw*hw)
let x = (1e9 - fband[16 + best])/slope1
let x = x - (fband[16 + best] + slope1*x + slope2*x*x - 1e9)/(slope1 + 2*slope2*x)
let x = x - (fband[16 + best] + slope1*x + slope2*x*x - 1e9)/(slope1 + 2*slope2*x)
let kbest = slope1 + 2*slope2*x
if kbest <= 0
  echo "error: no gain at mid-window on band $&best"
  let bad = 1
  let kbest = 1e9
end
let vlock = vmid + x
alter vb0 dc = vsup*(best % 2)
alter vb1 dc = vsup*(floor(best/2) % 2)
alter vb2 dc = vsup*(floor(best/4) % 2)

* duty, power and current at 1 GHz
alter @vsrc[pwl] = [ 0 $&vlock 1e-9 $&vlock 2e-9 $&vlock 3e-9 $&vlock 4e-9 $&vlock 5e-9 $&vlock 6e-9 $&vlock 7e-9 $&vlock 8e-9 $&vlock 9e-9 $&vlock ]
tran 20p 48n 0 20p
let tstart = 0
let tfall = 0
let tperiod = 0
meas tran tstart when v(ring)=half rise=1 td=37n
meas tran tfall when v(ring)=half fall=1 td=$&tstart
meas tran tperiod trig v(ring) val=half rise=1 td=37n targ v(ring) val=half rise=8 td=37n
if (tstart <= 0) | (tfall <= tstart) | (tperiod <= 0)
  echo "error: no ring edges at 1 GHz"
  let bad = 1
  let tperiod = 7e-9
end
let tend = tstart + tperiod
let iavg = 0
let vregavg = 0
meas tran iavg avg i(vsupvco) from=$&tstart to=$&tend
meas tran vregavg avg v(vreg) from=$&tstart to=$&tend
let duty = 100*(tfall - tstart)/(tperiod/7)
let power = -1e3*iavg*vsup
let f1g = 7e-6/tperiod
if iavg >= 0
  echo "error: the vco draws no supply current"
  let bad = 1
  let iavg = -1
end

* drift, left out where only the lock point is wanted
if {{regulator}} = 1
* drift from 25 to 105 C at mid-window, band nearest 1 GHz
  alter vb0 dc = vsup*(best % 2)
  alter vb1 dc = vsup*(floor(best/2) % 2)
  alter vb2 dc = vsup*(floor(best/4) % 2)
  alter @vsrc[pwl] = [ 0 $&vmid 1e-9 $&vmid 2e-9 $&vmid 3e-9 $&vmid 4e-9 $&vmid 5e-9 $&vmid 6e-9 $&vmid 7e-9 $&vmid 8e-9 $&vmid 9e-9 $&vmid ]
  option temp=25
  tran 20p 44n 0 20p
  let tcold = 0
  meas tran tcold trig v(ring) val=half rise=1 td=37n targ v(ring) val=half rise=6 td=37n
  let tcoldv = tcold
  option temp=105
  tran 20p 44n 0 20p
  let thot = 0
  meas tran thot trig v(ring) val=half rise=1 td=37n targ v(ring) val=half rise=6 td=37n
  if (tcoldv <= 0) | (thot <= 0)
    echo "error: no ring period in the drift runs"
    let bad = 1
    let thot = 1
    let tcoldv = 1
  end
  let drift = 100*(tcoldv/thot - 1)
end

* figures
if bad = 0
  let b = 0
  while b < nbands
    set bn = "$&b"
    let fl = fband[b]/1e6
    let fm = fband[16 + b]/1e6
    let fh = fband[32 + b]/1e6
    let k = (fband[32 + b] - fband[b])/(vwh - vwl)/1e6
    let span = 100*(fband[32 + b] - fband[b])/fband[16 + b]
    echo "vco_f_b{$bn}_vwl_mhz = $&fl"
    echo "vco_f_b{$bn}_mid_mhz = $&fm"
    echo "vco_f_b{$bn}_vwh_mhz = $&fh"
    echo "vco_kvco_b{$bn}_mhz_per_v = $&k"
    echo "vco_span_b{$bn}_pct = $&span"
    let b = b + 1
  end
  set bn = "$&best"
  echo "vco_lock_band_1ghz = $bn"
  echo "vco_bands_run = $&nbands"
  let vlockmv = 1e3*vlock
  let kmhz = kbest/1e6
  echo "vco_vctrl_1ghz_mv = $&vlockmv"
  echo "vco_kvco_1ghz_mhz_per_v = $&kmhz"
  echo "vco_f_check_mhz = $&f1g"
  echo "vco_duty_pct = $&duty"
  echo "vco_power_mw = $&power"
  echo "vco_map_error_mv = $&maperror"
  let vregmv = 1e3*vregband[0]
  echo "vco_vreg_vwl_mv = $&vregmv"
  let vregmv = 1e3*vregband[2]
  echo "vco_vreg_mid_mv = $&vregmv"
  let vregmv = 1e3*vregband[4]
  echo "vco_vreg_vwh_mv = $&vregmv"
  echo "vco_reg_error_mv = $&regerror"
  echo "vco_dropout_mv = $&dropout"
  if {{regulator}} = 1
    echo "vco_drift_pct = $&drift"
    let k = 0
    while k < 4
      set kn = "$&k"
      let rk = vload[k]/iload[k]
      let vk = 1e3*vctrlload[k]
      echo "vco_load_k{$kn}_ohm = $&rk"
      echo "vco_load_k{$kn}_vctrl_mv = $&vk"
      let k = k + 1
    end
  end
end
.endc
.end
