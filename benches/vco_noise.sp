vco ring stage device noise at bias points through the cycle
.include corner.spice

.param bit0={{b0}} bit1={{b1}} bit2={{b2}} vring={{vreg}}

vsupply vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}

* ring at the lock band's 1 GHz point, for the bias trajectory
vreg vsrc 0 {vring}
rreg vsrc vreg 1
xcd vreg 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=4
xcore vreg en enb b0 b1 b2 ring vdd 0 vco_core
cwring ring 0 20f $ wire
xbuf ring out vdd 0 clkbuf
cwout out 0 50f $ wire

* one stage with its input and output held at a bias point of the cycle
* The drawn core is extracted flat, so the stage comes from the schematic.
* ngspice keeps the first vco_core and warns about this one.
.include {{spice}}/vco_core.spice
* The output source takes the stage's drain current, so its noise current
* reads as a voltage on sense.
vsreg sreg 0 {vring}
vsin sin 0 dc 0 ac 0
xstage sin sout sreg 0 vco_ring_inv
vsout shold 0 dc 0
vmeter sout shold 0
hsense sense 0 vmeter 1
btemp temperature 0 v=temper

.ic v(xcore.n1)=0

.control
set noaskquit
option method=trap
let half = {{vreg}}/2
let points = 24
let tfirst = -1
let tlast = -1
let period = 0
let tpoint = 0
let vin = 0
let vout = 0
let where = 0
let vinmv = 0
let voutmv = 0
let nlow = 0
let plow = 0
let nhigh = 0
let phigh = 0
let nwhite = 0
let pwhite = 0
let nflicker = 0
let pflicker = 0
let nflickerlow = 0
let pflickerlow = 0
let p = 0
let plotnumber = 0
let pps = 0
let celsius = 0

tran 5p 8n 0 5p
meas tran tfirst when v(xcore.n1)=half rise=3
meas tran tlast when v(xcore.n1)=half rise=5
if tlast < 0
  echo "error: vco_noise found the ring stopped"
  quit 1
end
let period = (tlast - tfirst)/2

* stage xr3 drives n1 from n3, sampled from n1's rising crossing
* White noise is read at 1 GHz and flicker at 1 kHz and 1 MHz, in A^2/Hz.
while p < points
  setplot tran1
  let tpoint = tfirst + p*period/points
  let vin = -99
  let vout = -99
  meas tran vin find v(xcore.n3) at=$&tpoint
  meas tran vout find v(xcore.n1) at=$&tpoint
  if vin < -90
    echo "error: vco_noise found no bias point $&p"
    quit 1
  end
  if vout < -90
    echo "error: vco_noise found no bias point $&p"
    quit 1
  end
  alter vsin dc = vin
  alter vsout dc = vout
  noise v(sense) vsin dec 3 1e3 1e9 1
  let plotnumber = 2*p + 1
  set spectrum = "noise$&plotnumber"
  setplot $spectrum
  let nflicker = "onoise.m.xstage.xmn.msky130_fd_pr__nfet_01v8_lvt.1overf"
  let pflicker = "onoise.m.xstage.xmp.msky130_fd_pr__pfet_01v8.1overf"
  let ntotal = "onoise.m.xstage.xmn.msky130_fd_pr__nfet_01v8_lvt"
  let ptotal = "onoise.m.xstage.xmp.msky130_fd_pr__pfet_01v8"
  if length(frequency) < 19
    echo "error: vco_noise noise run $&p is short"
    quit 1
  end
  let nwhite = ntotal[18]^2 - nflicker[18]^2
  let pwhite = ptotal[18]^2 - pflicker[18]^2
  let nlow = nflicker[0]^2
  let plow = pflicker[0]^2
  let nhigh = nflicker[9]^2
  let phigh = pflicker[9]^2
  let where = p/points
  let vinmv = vin*1e3
  let voutmv = vout*1e3
  set pn = "$&p"
  echo "vco_noise_p{$pn}_pos = $&where"
  echo "vco_noise_p{$pn}_vin_mv = $&vinmv"
  echo "vco_noise_p{$pn}_vout_mv = $&voutmv"
  echo "vco_noise_p{$pn}_n_white = $&nwhite"
  echo "vco_noise_p{$pn}_p_white = $&pwhite"
  echo "vco_noise_p{$pn}_n_flicker_1khz = $&nlow"
  echo "vco_noise_p{$pn}_p_flicker_1khz = $&plow"
  echo "vco_noise_p{$pn}_n_flicker_1mhz = $&nhigh"
  echo "vco_noise_p{$pn}_p_flicker_1mhz = $&phigh"
  let p = p + 1
end
let pps = period*1e12
echo "vco_noise_period_ps = $&pps"

* temperature for the resistor and the power-based check
op
let celsius = v(temperature)
echo "vco_noise_temp_c = $&celsius"
.endc
.end
