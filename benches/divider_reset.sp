divider reset release at every clock phase
.include corner.spice

.subckt ring_inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* supplies
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* ring-like clock through the restorer's output chain
Vring src 0 pulse(0 {vdd} 0.2n 150p 150p 350p 1n)
Rring src ring 50
Xl1 ring l1 vdd 0 ring_inv wn=1 wp=2
Xl2 l1 l2 vdd 0 ring_inv wn=1 wp=2
Xl3 l2 l3 vdd 0 ring_inv wn=2 wp=4
Xl4 l3 clk vdd 0 ring_inv wn=4 wp=8
Cring clk 0 25f $ wire

* output buffer on the same net, with its own load
Xbuf clk out vdd 0 clkbuf
Xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
Cout out 0 50f $ wire

* reset from the logic's driver
Vrst rsrc 0 pwl(0 0 1n 0)
Xrst rsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
Crst rstb 0 20f $ wire

* divider at N = 10, loaded by the pfd, the fb_clk flop and wire
Xdiv clk 0 hi rstb fb vdd 0 divider
Xpfd 0 fb up upb dn dnb vdd 0 pfd
Xsync fb 0 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfxtp_1
Cfb fb 0 30f $ wire

.control
set noaskquit
option method=trap
save v(vdd) v(clk) v(rstb) v(fb)
op
let supply = v(vdd)
set supply = "$&supply"

* Releases are placed by the pin crossings of RSTB and CLK. A first run with the
* release at 3 ns measures both paths, and the other releases are set from it.
setplot const
let target = vector(11)
let target[1] = 62.5p
foreach k 2 3 4 5 6 7 8
  let target[$k] = target[1] + 125p*($k - 1)
end
let target[9] = -15p
let target[10] = 15p
let counts = vector(11)*0
let phases = vector(11)*0
let clears = vector(11)*0
set shift = 0

set run = 0
while $run < 11
  let rise = 3n + $shift + target[$run]*($run gt 0)
  let rise_end = rise + 100p
  let fall = rise + 4n
  let fall_end = fall + 100p
  let stop = fall + 1.5n
  alter @vrst[pwl] = [ 0 0 $&rise 0 $&rise_end $supply $&fall $supply $&fall_end 0 ]
  tran 1p $&stop 0 10p

  * crossings at half supply, interpolated between time points
  let vh = $supply/2
  let n = length(time)
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let c0 = v(clk)[0,n-2]
  let c1 = v(clk)[1,n-1]
  let up = (c0 lt vh)*(c1 ge vh)
  let clock = t0 + (t1 - t0)*(vh - c0)/(c1 - c0 + 1 - up)
  let r0 = v(rstb)[0,n-2]
  let r1 = v(rstb)[1,n-1]
  let rup = (r0 lt vh)*(r1 ge vh)
  let rdown = (r0 ge vh)*(r1 lt vh)
  let release = vecmin(rup*(t0 + (t1 - t0)*(vh - r0)/(r1 - r0 + 1 - rup)) + 1 - rup)
  let assert = vecmin(rdown*(t0 + (t1 - t0)*(r0 - vh)/(r0 - r1 + 1 - rdown)) + 1 - rdown)
  let f0 = v(fb)[0,n-2]
  let f1 = v(fb)[1,n-1]
  let early = mean((f0 lt vh)*(f1 ge vh)*(t1 lt release))*length(f0)
  let fup = (f0 lt vh)*(f1 ge vh)*(t1 gt release)
  let fdown = (f0 ge vh)*(f1 lt vh)*(t1 gt assert)
  let first = vecmin(fup*(t0 + (t1 - t0)*(vh - f0)/(f1 - f0 + 1 - fup)) + 1 - fup)
  let cleared = vecmin(fdown*(t0 + (t1 - t0)*(f0 - vh)/(f0 - f1 + 1 - fdown)) + 1 - fdown)
  if release > stop
    echo "error: divider_reset run $run has no RSTB release"
    quit 1
  end
  if early > 0
    echo "error: divider_reset FB rises during reset in run $run"
    quit 1
  end
  if first > assert
    echo "error: divider_reset gives no FB edge after the release in run $run"
    quit 1
  end
  if cleared > stop
    echo "error: divider_reset FB stays high after RSTB falls in run $run"
    quit 1
  end

  * phase from the last clock edge at or before the release
  let last = vecmax(up*(clock le release)*clock)
  let phase = release - last
  let after = up*(clock gt release)
  let count = mean(after*(clock lt first))*length(after)
  if $run = 0
    let next_edge = vecmin(after*clock + 1 - after)
    let lead = next_edge - release
    set shift = "$&lead"
  end

  * a release that missed its place by more than 4 ps fails the run
  let miss = (target[$run] + 1n*(target[$run] lt 0) - phase)*($run gt 0)
  if abs(miss) > 4p
    echo "error: divider_reset release $run lands $&phase s after a clock edge"
    quit 1
  end
  let counts[$run] = floor(count + 0.5)
  let phases[$run] = phase
  let clears[$run] = cleared - assert
  let next = $run + 1
  set run = "$&next"
end

* the count that most releases give is the reference
setplot const
let best = 0
let votes = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10
  let same = mean(counts eq counts[$i])*11
  if same > votes
    let votes = same
    let best = counts[$i]
  end
end
let wrong = 11 - votes
let phase_ps = 1e12*phases
print phase_ps counts
let clear_ps = 1e12*vecmax(clears)
echo "divider_reset_cycles = $&best"
echo "divider_reset_wrong = $&wrong"
echo "divider_reset_clear_ps = $&clear_ps"
.endc
.end
