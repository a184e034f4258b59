divider toggle limit over the three ratios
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

* supplies
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* clock and drivers
Vclk src 0 pulse(0 {vdd} 0.25n 50p 50p 450p 1n)
Rclk src clkin 50
Xdrv6 clkin clk6 vdd 0 clock_driver
Xdrv8 clkin clk8 vdd 0 clock_driver
Xdrv10 clkin clk10 vdd 0 clock_driver

* reset released before the first clock edge, the count starts on the third
Vrst rstb 0 pwl(0 0 0.1n 0 0.15n {vdd})

* one divider per ratio
Xdiv6 clk6 0 0 rstb fb6 vdd 0 divider
Xdiv8 clk8 hi 0 rstb fb8 vdd 0 divider
Xdiv10 clk10 0 hi rstb fb10 vdd 0 divider
Xload6 fb6 vdd 0 fb_load
Xload8 fb8 vdd 0 fb_load
Xload10 fb10 vdd 0 fb_load

.control
set noaskquit
option method=trap klu
op
let supply = v(vdd)
set supply = "$&supply"

* Start at 2 GHz, near 1.25 times the fastest ring, and grow by 1.25 until a run fails
* (or halve until one passes), then bisect geometrically to a bracket of 3 % or less.
set low = 0
set high = 0
set fnow = 2e9
set runs = 0
set done = 0
while $runs < 16
  let tp = 1/$fnow
  let tw = tp/2 - 50p
  let tstop = 0.45n + 15*tp
  let tstep = tp/40
  let tmax = tp/50
  set tp = "$&tp"
  alter @vclk[pulse] = [ 0 $supply 0.25n 50p 50p $&tw $&tp ]
  tran $&tstep $&tstop 0 $&tmax
  linearize v(fb6) v(fb8) v(fb10)
  let vh = $supply/2
  let tp = $tp

  * one whole output period with the right length and duty at every ratio
  let good = 1
  let ratio = 6
  foreach out fb6 fb8 fb10
    let level = v($out) gt vh
    let n = length(level)
    let stamp = time[1,n-1]
    let rises = (level[1,n-1] - level[0,n-2]) gt 0.5
    let falls = (level[0,n-2] - level[1,n-1]) gt 0.5
    if mean(rises)*length(rises) < 1.5
      let good = 0
    else
      let first = vecmin(stamp*rises + (1 - rises))
      let later = rises*(stamp gt first)
      let second = vecmin(stamp*later + 1 - later)
      let later = falls*(stamp gt first)
      let fall = vecmin(stamp*later + 1 - later)
      if abs((second - first)/tp - ratio) > 0.1
        let good = 0
      end
      if abs((fall - first)/tp - ratio/2) > 0.5
        let good = 0
      end
    end
    let ratio = ratio + 2
  end
  if good > 0.5
    set low = $fnow
  else
    set high = $fnow
  end

  * next frequency
  if $high = 0
    let f = 1.25*$low
  else
    if $low = 0
      let f = $high/2
    else
      let f = sqrt($low*$high)
    end
  end
  if $low > 0
    if $high > 0
      if $high < 1.03*$low
        set done = 1
        break
      end
    end
  end
  if f > 8e9
    echo "error: divider_fmax passes at $fnow Hz, beyond what the clock drivers can deliver"
    quit 1
  end
  if f < 200e6
    echo "error: divider_fmax fails at $fnow Hz"
    quit 1
  end
  set fnow = "$&f"
  let next = $runs + 1
  set runs = "$&next"
end
if $done = 0
  echo "error: divider_fmax search did not close in 16 runs"
  quit 1
end
let fmax = $low/1e6
echo "divider_fmax_mhz = $&fmax"
.endc
.end
