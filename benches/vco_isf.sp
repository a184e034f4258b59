vco ring impulse sensitivity from small charge kicks on one ring node
.include corner.spice

.param bit0={{b0}} bit1={{b1}} bit2={{b2}} vring={{vreg}}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}

* regulator output held at the lock band's 1 GHz point
vreg vsrc 0 {vring}
rreg vsrc vreg 1
xcd vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4

xcore vreg en enb b0 b1 b2 ring vdd 0 vco_core
cwring ring 0 20f $ wire
xbuf ring out vdd 0 clkbuf
cwout out 0 50f $ wire

* kicks into n1, one pwl written by the control block
ikick 0 xcore.n1 pwl(0 0 1 0)

.ic v(xcore.n1)=0

.control
set noaskquit
option method=trap
let half = {{vreg}}/2
let kicks = 30
let spacing = 6
let charge = 4e-15
let width = 10e-12
let ramp = 5e-12
let tstart = 45e-9
let period = 0
let tstep = 0
let tstop = 0
let amplitude = charge/(width + ramp)
let wave = vector(8*kicks + 4)
let kickat = vector(kicks)
let before = vector(kicks)
let after = vector(kicks)
let position = vector(kicks)
let localperiod = vector(kicks)
let span = 0
let cycles = 0
let shift = 0
let where = 0
let pps = 0
let vsup = @vsupply[dc]
let low = 0.2*vsup
let high = 0.8*vsup
let ringrise = -1
let tring = 0
let slope = 0
let k = 0

* period of the undisturbed ring
* Kicks start after 45 ns because the ring runs about 1 % fast until the
* restorer's coupling capacitor has settled.
tran 5p 8n 0 5p
let tfirst = -1
let tlast = -1
meas tran tfirst when v(xcore.n1)=half rise=2
meas tran tlast when v(xcore.n1)=half rise=6
if tlast < 0
  echo "error: vco_isf found the ring stopped"
  quit 1
end
let period = (tlast - tfirst)/4
let tstep = period/200

* kick k lands (k + 0.5)/kicks of a cycle later than kick k - 1 would
let k = 0
while k < kicks
  let kickat[k] = tstart + (k*spacing + (k + 0.5)/kicks)*period
  let wave[8*k] = kickat[k] - width/2 - ramp
  let wave[8*k + 1] = 0
  let wave[8*k + 2] = kickat[k] - width/2
  let wave[8*k + 3] = amplitude
  let wave[8*k + 4] = kickat[k] + width/2
  let wave[8*k + 5] = amplitude
  let wave[8*k + 6] = kickat[k] + width/2 + ramp
  let wave[8*k + 7] = 0
  let k = k + 1
end
let tstop = tstart + (kicks*spacing + 3)*period
let wave[8*kicks] = tstop + 1e-9
let wave[8*kicks + 1] = 0
let wave[8*kicks + 2] = tstop + 2e-9
let wave[8*kicks + 3] = 0
alter @ikick[pwl] = wave
tran $&tstep $&tstop 0 $&tstep

* two edges well before and two after each kick
let k = 0
while k < kicks
  let t1 = kickat[k] - 3*period
  let t2 = kickat[k] - 2*period
  let t3 = kickat[k] + 2*period
  let t4 = kickat[k] + 3*period
  let t5 = kickat[k] - period
  let e1 = -1
  let e2 = -1
  let e3 = -1
  let e4 = -1
  let e5 = -1
  meas tran e1 when v(xcore.n1)=half rise=1 td=$&t1
  meas tran e2 when v(xcore.n1)=half rise=1 td=$&t2
  meas tran e3 when v(xcore.n1)=half rise=1 td=$&t3
  meas tran e4 when v(xcore.n1)=half rise=1 td=$&t4
  meas tran e5 when v(xcore.n1)=half rise=1 td=$&t5
  if e1 < 0 or e2 < 0 or e3 < 0 or e4 < 0 or e5 < 0
    echo "error: vco_isf found no ring edge around kick $&k"
    quit 1
  end
  let before[k] = e2
  let after[k] = e3
  let position[k] = (kickat[k] - e5)/period
  let localperiod[k] = ((e2 - e1) + (e4 - e3))/2
  let span = span + (e2 - e1) + (e4 - e3)
  let k = k + 1
end

* local period from the undisturbed pairs on each side
let k = 0
while k < kicks
  let period = localperiod[k]
  let cycles = floor((after[k] - before[k])/period + 0.5)
  let shift = (after[k] - before[k] - cycles*period)/charge*1e-3
  let where = position[k] - floor(position[k])
  set kn = "$&k"
  echo "vco_isf_k{$kn}_pos = $&where"
  echo "vco_isf_k{$kn}_ps_per_fc = $&shift"
  let k = k + 1
end
let pps = span/(2*kicks)*1e12
echo "vco_isf_period_ps = $&pps"

* RING's edge rate, for the clock stages it drives
let tring = tstart - 4*period
meas tran ringrise trig v(ring) val=low rise=1 td=$&tring targ v(ring) val=high rise=1 td=$&tring
if ringrise < 0
  echo "error: vco_isf found no RING edge"
  quit 1
end
let slope = 0.6*vsup/ringrise*1e-9
echo "vco_isf_ring_slope_v_per_ns = $&slope"
.endc
.end
