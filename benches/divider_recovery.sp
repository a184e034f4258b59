divider recovery from illegal states at 1 GHz
.include corner.spice

.subckt clock_driver in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* pfd FB input (two nand3 gates) and fb_clk pin as kit inverters, with wire
.subckt fb_load fb vdd vss
XN1 pfd_in fb vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XP1 pfd_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XN2 sync_in fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 sync_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwire fb vss 30f $ wire
.ends

* supplies, reset held high
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* clock, first edge at the divider pins near 0.5 ns
Vclk src 0 pulse(0 {vdd} 0.42n 50p 50p 450p 1n)
Rclk src clkin 50

* two dividers at N = 10, one each at N = 8 and 6
Xdrvn6 clkin clkn6 vdd 0 clock_driver
Xn6 clkn6 0 0 hi fbn6 vdd 0 divider
Xloadn6 fbn6 vdd 0 fb_load
Xdrvn8 clkin clkn8 vdd 0 clock_driver
Xn8 clkn8 hi 0 hi fbn8 vdd 0 divider
Xloadn8 fbn8 vdd 0 fb_load
Xdrvn10 clkin clkn10 vdd 0 clock_driver
Xn10 clkn10 0 hi hi fbn10 vdd 0 divider
Xloadn10 fbn10 vdd 0 fb_load
Xdrvm10 clkin clkm10 vdd 0 clock_driver
Xm10 clkm10 0 hi hi fbm10 vdd 0 divider
Xloadm10 fbm10 vdd 0 fb_load

* Each q node is forced from its own source until 0.25 ns, which sets the start state as .ic would.
* The sources are altered between runs, so that no extra divider has to be parsed.
.model force sw vt={vdd/2} vh=0 ron=20 roff=1e12
Vhold hold 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Sn6_1 xn6.q1 fn6_1 hold 0 force
Vfn6_1 fn6_1 0 0
Sn6_2 xn6.q2 fn6_2 hold 0 force
Vfn6_2 fn6_2 0 0
Sn6_3 xn6.q3 fn6_3 hold 0 force
Vfn6_3 fn6_3 0 0
Sn6_4 xn6.q4 fn6_4 hold 0 force
Vfn6_4 fn6_4 0 0
Sn6_5 xn6.q5 fn6_5 hold 0 force
Vfn6_5 fn6_5 0 0
Sn8_1 xn8.q1 fn8_1 hold 0 force
Vfn8_1 fn8_1 0 0
Sn8_2 xn8.q2 fn8_2 hold 0 force
Vfn8_2 fn8_2 0 0
Sn8_3 xn8.q3 fn8_3 hold 0 force
Vfn8_3 fn8_3 0 0
Sn8_4 xn8.q4 fn8_4 hold 0 force
Vfn8_4 fn8_4 0 0
Sn8_5 xn8.q5 fn8_5 hold 0 force
Vfn8_5 fn8_5 0 0
Sn10_1 xn10.q1 fn10_1 hold 0 force
Vfn10_1 fn10_1 0 0
Sn10_2 xn10.q2 fn10_2 hold 0 force
Vfn10_2 fn10_2 0 0
Sn10_3 xn10.q3 fn10_3 hold 0 force
Vfn10_3 fn10_3 0 0
Sn10_4 xn10.q4 fn10_4 hold 0 force
Vfn10_4 fn10_4 0 0
Sn10_5 xn10.q5 fn10_5 hold 0 force
Vfn10_5 fn10_5 0 0
Sm10_1 xm10.q1 fm10_1 hold 0 force
Vfm10_1 fm10_1 0 0
Sm10_2 xm10.q2 fm10_2 hold 0 force
Vfm10_2 fm10_2 0 0
Sm10_3 xm10.q3 fm10_3 hold 0 force
Vfm10_3 fm10_3 0 0
Sm10_4 xm10.q4 fm10_4 hold 0 force
Vfm10_4 fm10_4 0 0
Sm10_5 xm10.q5 fm10_5 hold 0 force
Vfm10_5 fm10_5 0 0

* the reset synchronisers start released as well
Sn6_r1 xn6.r1 hi hold 0 force
Sn6_r2 xn6.r2 hi hold 0 force
Sn8_r1 xn8.r1 hi hold 0 force
Sn8_r2 xn8.r2 hi hold 0 force
Sn10_r1 xn10.r1 hi hold 0 force
Sn10_r2 xn10.r2 hi hold 0 force
Sm10_r1 xm10.r1 hi hold 0 force
Sm10_r2 xm10.r2 hi hold 0 force

.control
set noaskquit
option method=trap klu
save v(vdd) v(xn6.q1) v(xn6.q2) v(xn6.q3) v(xn6.q4) v(xn6.q5) v(xn8.q1) v(xn8.q2) v(xn8.q3) v(xn8.q4) v(xn8.q5) v(xn10.q1) v(xn10.q2) v(xn10.q3) v(xn10.q4) v(xn10.q5) v(xm10.q1) v(xm10.q2) v(xm10.q3) v(xm10.q4) v(xm10.q5)

op
let supply = v(vdd)
set supply = "$&supply"

* tallies live in the const plot so that they outlast each run
setplot const
let seen = vector(96)*0
let tally = vector(2)*0
let sample = vector(7)

* Only states with no illegal predecessor are forced. The others are passed through on the
* way back to the count and are checked cycle by cycle.
set tags = ( n6 n8 n10 m10 )
set lengths = ( 3 4 5 5 )
* start codes per run in tag order, q1 as the low bit
set starts = ( 2 2 2 5  5 10 18 21  2 5 10 13  5 13 26 29 )
set run = 1
while $run le 4
  set j = 1
  foreach tag $tags
    let pos = 4*($run - 1) + $j
    set pos = "$&pos"
    let rest = $starts[$pos]
    foreach i 1 2 3 4 5
      let level = (rest - 2*floor(rest/2))*$supply
      let rest = floor(rest/2)
      alter @vf{$tag}_{$i}[dc] = $&level
    end
    let next = $j + 1
    set j = "$&next"
  end
  tran 1n 6n 0 20p
  linearize
  let vh = v(vdd)[0]/2

  set j = 1
  foreach tag $tags
    set n = $lengths[$j]
    let first = v(x{$tag}.q1) gt vh
    let prev = first
    let bound = 0*first
    let code = first
    let weight = 1
    set i = 2
    while $i le $n
      let now = v(x{$tag}.q{$i}) gt vh
      let bound = bound + abs(now - prev)
      let weight = 2*weight
      let code = code + weight*now
      let prev = now
      let next = $i + 1
      set i = "$&next"
    end
    let illegal = (bound + 1 - abs(prev - first)) ne 1
    foreach k 0 1 2 3 4 5 6
      if illegal[$k] > 0.5
        let slot = 32*($n - 3) + code[$k]
        let seen[slot] = 1
      end
    end
    let cycles = vecmax(illegal*sample) + 1
    if illegal[6] > 0.5 | cycles > 4*$n
      let tally[1] = tally[1] + 1
    end
    if cycles > tally[0]
      let tally[0] = cycles
    end
    let next = $j + 1
    set j = "$&next"
  end
  let next = $run + 1
  set run = "$&next"
end

let states = mean(seen)*length(seen)
let stuck = tally[1]
let worst = tally[0]

* a start state that the counter never showed means that the forcing failed
if states < 32
  echo "error: divider_recover saw only $&states of the 32 illegal states"
  quit 1
end
echo "divider_illegal_states = $&states"
echo "divider_unrecovered = $&stuck"
echo "divider_recover_cycles = $&worst"
.endc
.end
