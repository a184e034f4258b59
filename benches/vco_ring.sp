vco ring core at forced VREG: band curve, current, drift and output delay
.include corner.spice

.param bit0={{b0}} bit1={{b1}} bit2={{b2}}

vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}

* regulator output, stepped through the window
vreg vsrc 0 1.25
rreg vsrc vreg 1
xcd vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4

xcore vreg en enb b0 b1 b2 ring vddcore 0 vco_core
cwring ring 0 20f $ wire

* output buffer with its fabric load, divider clock input
xbuf ring out vdd 0 clkbuf
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwout out 0 50f $ wire
cfabric fabric 0 20f
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f

.ic v(xcore.n1)=0

.control
set noaskquit
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let vlow = 1.15
let vstep = 0.025
let points = 9
let count = 10
let edge = count + 1
let k = 0
let fk = vector(points)
let ik = vector(points)
let delay = 0
let fcold = 0
let fhot = 0
let drift = 0
let celsius = 25
let fpre = 0
let fslow = 0
let ffast = 0
let tstep = 0
let tseg = 0
let tstop = 0
let tsettle = 40e-9
let tgap = 2e-9

* time plan from a short run at the bottom of the window
* The first step holds for tsettle because the restorer's coupling capacitor
* starts far from its running charge and the ring reads fast until it settles.
alter @vreg[pwl] = [ 0 1.15 1 1.15 ]
tran 20p 30n 0 20p
let tfirst = -1
let tlast = -1
meas tran tfirst when v(ring)=half rise=1 td=4n
meas tran tlast when v(ring)=half rise=3 td=4n
if tlast < 0
  echo "error: vco_ring found the ring too slow or stopped at 1.15 V"
  quit 1
end
let fpre = 2/(tlast - tfirst)
let fslow = 0.9*fpre
let ffast = 1.8*fpre
let tstep = 1/(50*ffast)
let tseg = tgap + (count + 2)/fslow
let tstop = tsettle + points*tseg

* stepped window
let wave = vector(4*points - 2)
let wave[0] = 0
let wave[1] = vlow
let k = 1
while k < points
  let wave[4*k - 2] = tsettle + k*tseg
  let wave[4*k - 1] = vlow + (k - 1)*vstep
  let wave[4*k] = tsettle + k*tseg + 20e-12
  let wave[4*k + 1] = vlow + k*vstep
  let k = k + 1
end
alter @vreg[pwl] = wave
tran $&tstep $&tstop 0 $&tstep

* frequency, current and delay at each step
let k = 0
while k < points
  let tfrom = tsettle + k*tseg + tgap
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(ring)=half rise=1 td=$&tfrom
  meas tran tlast when v(ring)=half rise=$&edge td=$&tfrom
  if tfirst < 0
    echo "error: vco_ring found no ring edge at step $&k"
    quit 1
  end
  if tlast < 0
    echo "error: vco_ring found fewer than $&count periods at step $&k"
    quit 1
  end
  let tend = tsettle + (k + 1)*tseg
  if tlast > tend
    echo "error: vco_ring step $&k is too short for $&count periods"
    quit 1
  end
  let fk[k] = count/(tlast - tfirst)
  let iavg = 1
  meas tran iavg avg i(vreg) from=$&tfirst to=$&tlast
  if iavg > 0
    echo "error: vco_ring found no supply current at step $&k"
    quit 1
  end
  let ik[k] = -iavg

  * n3 drives the tapped stage, so its rising edge leads RING's
  if k = 4
    let vmid = (vlow + 4*vstep)/2
    let tnode = -1
    let tout = -1
    meas tran tnode when v(xcore.n3)=vmid rise=1 td=$&tfirst
    meas tran tout when v(ring)=half rise=1 td=$&tnode
    if tnode < 0
      echo "error: vco_ring found no ring node edge"
      quit 1
    end
    if tout < 0
      echo "error: vco_ring found no output edge after the ring node"
      quit 1
    end
    let delay = tout - tnode
  end
  let k = k + 1
end

* drift at mid-window
alter @vreg[pwl] = [ 0 1.25 1 1.25 ]
let tstop = tsettle + (count + 3)/fslow
let celsius = 25
while celsius < 106
  option temp=$&celsius
  tran $&tstep $&tstop 0 $&tstep
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(ring)=half rise=1 td=$&tsettle
  meas tran tlast when v(ring)=half rise=$&edge td=$&tsettle
  if tfirst < 0
    echo "error: vco_ring found no ring edge at $&celsius C"
    quit 1
  end
  if tlast < 0
    echo "error: vco_ring found fewer than $&count periods at $&celsius C"
    quit 1
  end
  if celsius < 30
    let fcold = count/(tlast - tfirst)
  else
    let fhot = count/(tlast - tfirst)
  end
  let celsius = celsius + 80
end
let drift = 100*(fhot/fcold - 1)

* figures
let k = 0
while k < points
  set kn = "$&k"
  let vmv = 1e3*(vlow + k*vstep)
  let fmhz = fk[k]/1e6
  let iua = ik[k]*1e6
  echo "vco_ring_vreg_k{$kn}_mv = $&vmv"
  echo "vco_ring_f_k{$kn}_mhz = $&fmhz"
  echo "vco_ring_i_k{$kn}_ua = $&iua"
  let k = k + 1
end
let dps = delay*1e12
echo "vco_ring_drift_pct = $&drift"
echo "vco_ring_delay_ps = $&dps"
.endc
.end
