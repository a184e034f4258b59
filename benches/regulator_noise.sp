vco regulator output noise at VREG with its reference string and filters
.include corner.spice

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1 $ the vco_core drives enb in the vco, so a kit inverter stands in here

* bias cell, its other outputs loaded by their consumers' diodes
xbias vdd ibcp ib ibmon vdd 0 bias
xloadcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* VCTRL held quiet, the filter's own noise is counted on its own
vctrl vctrl 0 dc {{vctrl}} ac 0
xreg vctrl en enb en ib vreg vreg vdd 0 0 vco_reg
rring vreg 0 {{rload}} noisy=0

.control
set noaskquit
let k = 0
let hz = 0
let nv = 0
let vregmv = 0
let density = vector(4)
op
let vregmv = v(vreg)*1e3
echo "vco_regnoise_vreg_mv = $&vregmv"

* density at VREG in nV/sqrt(Hz), four points a decade
noise v(vreg) vctrl dec 4 1e3 1e9
setplot noise1
if length(frequency) < 25
  echo "error: regulator_noise run is short"
  quit 1
end
while k < 25
  let hz = frequency[k]
  let nv = onoise_spectrum[k]*1e9
  set kn = "$&k"
  echo "vco_regnoise_f{$kn}_hz = $&hz"
  echo "vco_regnoise_f{$kn}_nv = $&nv"
  let k = k + 1
end

* density at the frequencies of the noise limits, on a grid of 100 kHz steps
noise v(vreg) vctrl lin 100 1e5 1e7
setplot previous
if length(frequency) < 100
  echo "error: regulator_noise has no density from 0.1 to 10 MHz"
  quit 1
end
let density[0] = onoise_spectrum[0]*1e9
let density[1] = onoise_spectrum[9]*1e9
let density[2] = onoise_spectrum[29]*1e9
let density[3] = onoise_spectrum[99]*1e9
let nv = density[0]
echo "vco_regnoise_0p1mhz_nv = $&nv"
let nv = density[1]
echo "vco_regnoise_1mhz_nv = $&nv"
let nv = density[2]
echo "vco_regnoise_3mhz_nv = $&nv"
let nv = density[3]
echo "vco_regnoise_10mhz_nv = $&nv"
.endc
.end
