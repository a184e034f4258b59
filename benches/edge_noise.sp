edge noise of the reference receiver and of the first clock stage on RING
.include corner.spice

.param cm=1.2 swing=0.2 edge=100p

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* receiver, each pin moving 200 mV in 100 ps about the common mode
vcm cm 0 {cm}
vdp inp cm dc 0 ac 0
einn inn cm inp cm -1
xrx inp inn en refclk vdd 0 refrx
cref refclk 0 30f $ wire
xtree refclk 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_4
ctree tree 0 50f $ wire

* clock buffer and divider input on RING, loads as in the vco benches
vring ring 0 dc 0.9 ac 0
xbuf ring out vdd 0 clkbuf
xfabric out 0 0 vdd vdd fabric sky130_fd_sc_hd__clkbuf_16
cwout out 0 50f $ wire
cfabric fabric 0 20f
xdivin ring divclk vdd 0 divider_inv wn=1 wp=2
xdivck divclk divck vdd 0 divider_inv wn=2.5 wp=5
cdivck divck 0 40f

.control
set noaskquit
let vsup = @vsupply[dc]
let half = vsup/2
let trip = -99
let lower = -99
let upper = -99
let gain = 0
let step = 1e-4
let sigma = 0
let jitter = 0
let slope = 0.2/100e-12
let uv = 0

* receiver trip and gain in pin volts, then its noise referred to the pin
dc vdp -0.05 0.05 0.0002
meas dc trip when v(xrx.n3)=half cross=1
if trip < -90
  echo "error: edge_noise found no receiver trip point"
  quit 1
end
let below = trip - step
let above = trip + step
meas dc lower find v(xrx.n3) at=$&below
meas dc upper find v(xrx.n3) at=$&above
if lower < -90
  echo "error: edge_noise found no receiver gain"
  quit 1
end
if upper < -90
  echo "error: edge_noise found no receiver gain"
  quit 1
end
let gain = abs(upper - lower)/(2*step)
alter vdp dc = trip
noise v(xrx.n3) vdp dec 10 1e3 1e10
let sigma = onoise_total/gain
let uv = sigma*1e6
let jitter = sigma/slope*1e15
echo "refrx_noise_gain = $&gain"
echo "refrx_noise_in_uv = $&uv"
echo "refrx_noise_jitter_fs = $&jitter"

* first stage on RING, its noise referred to RING
let trip = -99
let lower = -99
let upper = -99
dc vring 0 $&vsup 0.002
meas dc trip when v(xbuf.mid)=half cross=1
if trip < -90
  echo "error: edge_noise found no clock stage trip point"
  quit 1
end
let below = trip - step
let above = trip + step
meas dc lower find v(xbuf.mid) at=$&below
meas dc upper find v(xbuf.mid) at=$&above
if lower < -90
  echo "error: edge_noise found no clock stage gain"
  quit 1
end
if upper < -90
  echo "error: edge_noise found no clock stage gain"
  quit 1
end
let gain = abs(upper - lower)/(2*step)
alter vring dc = trip
noise v(xbuf.mid) vring dec 10 1e3 1e10
let uv = onoise_total/gain*1e6
echo "clkbuf_noise_gain = $&gain"
echo "clkbuf_noise_in_uv = $&uv"
.endc
.end
