vco tuning curves of every band over the control window
.include corner.spice

vsupply vdd 0 {vdd}
vsupvco vddvco 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* bias cell, its other outputs loaded by their consumers' diodes
xbias en ibcp ib ibmon vddvco 0 bias
xloadcp ibcp ibcp vddvco vddvco sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vddvco vddvco sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* loop filter resistor and ripple capacitor in front of VCTRL
vsrc src 0 dc 0.85
rfilter src vctrl 12k
cfilter vctrl 0 1.2p

xvco vctrl en en b0 b1 b2 ib ring vddvco 0 vco
cwring ring 0 20f $ wire

* output buffer with its fabric load, divider clock input
xbuf ring out vdd 0 clkbuf
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwout out 0 50f $ wire
cfabric fabric 0 20f
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f

.ic v(xvco.xcore.n1)=0

.control
set noaskquit
option method=trap
let vsup = @vsupply[dc]
let half = vsup/2
let vlow = 0.85
let vstep = 0.05
let points = 9
let count = 10
let edge = count + 1
let tsettle = 30e-9
let fband = vector(8*points)
let fnext = 400e6
let fguess = 0
let fedge = 2.2e9
let tstep = 0
let tstop = 0
let b = 0
let k = 0

* every point starts from its own operating point and is timed after tsettle
* The restorer still adds about 0.1 % there, which the plot does not show,
* and the ring bench's longer wait would cost a fifth more run time.
while b < 8
  alter vb0 dc = vsup*(b % 2)
  alter vb1 dc = vsup*(floor(b/2) % 2)
  alter vb2 dc = vsup*(floor(b/4) % 2)
  let k = 0
  while k < points
    let vc = vlow + k*vstep
    alter vsrc dc = $&vc
    let fguess = fnext
    let tstep = 1/(50*fedge)
    let tstop = tsettle + (count + 3)/fguess
    tran $&tstep $&tstop 0 $&tstep
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when v(ring)=half rise=1 td=$&tsettle
    meas tran tlast when v(ring)=half rise=$&edge td=$&tsettle
    if tfirst < 0
      echo "error: vco_sweep found no ring edge in band $&b at point $&k"
      quit 1
    end
    if tlast < 0
      echo "error: vco_sweep found fewer than $&count periods in band $&b at point $&k"
      quit 1
    end
    let fband[points*b + k] = count/(tlast - tfirst)
    let fnext = fband[points*b + k]
    let fedge = 1.3*fnext
    let k = k + 1
  end
  let fnext = 0.7*fband[points*b]
  let fedge = 1.3*fband[points*b + points - 1]
  let b = b + 1
end

* figures
let k = 0
while k < points
  set kn = "$&k"
  let vmv = 1e3*(vlow + k*vstep)
  echo "vco_sweep_k{$kn}_vctrl_mv = $&vmv"
  let k = k + 1
end
let b = 0
while b < 8
  set bn = "$&b"
  let k = 0
  while k < points
    set kn = "$&k"
    let fmhz = fband[points*b + k]/1e6
    echo "vco_sweep_b{$bn}_k{$kn}_mhz = $&fmhz"
    let k = k + 1
  end
  let b = b + 1
end
.endc
.end
