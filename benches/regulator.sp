vco regulator alone on the ring's loads: bandwidth, peaking, step and supply rejection
.include corner.spice

* loads of bands 0 and 7 at VWL and VWH, as the vco bench measured them
.param r0={{r0}} r1={{r1}} r2={{r2}} r3={{r3}} v0={{v0}} v1={{v1}} v2={{v2}} v3={{v3}}

vsupreg vddreg 0 dc {vdd} ac 0
vstep stepsrc 0 dc {v0} ac 0 pwl(0 {v0} 1 {v0})
rstep stepsrc vctrlreg 1k
cstep vctrlreg 0 1.2p
xenbreg vddreg 0 0 vddreg vddreg enbreg sky130_fd_sc_hd__inv_1 $ the vco_core drives enb in the vco, so a kit inverter stands in here

* bias cell, its other outputs loaded by their consumers' diodes
xbiasreg vddreg ibcpreg ibreg ibmonreg vddreg 0 bias
xloadcpreg ibcpreg ibcpreg vddreg vddreg sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmonreg ibmonreg ibmonreg vddreg vddreg sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwibreg ibreg 0 20f $ wire
xreg vctrlreg vddreg enbreg vddreg ibreg vregonly vregonly vddreg 0 0 vco_reg
rring vregonly 0 {r0}

.control
set noaskquit
option method=trap
let dv = 0.01
let rload = vector(4)
let vload = vector(4)
let rload[0] = {{r0}}
let rload[1] = {{r1}}
let rload[2] = {{r2}}
let rload[3] = {{r3}}
let vload[0] = {{v0}}
let vload[1] = {{v1}}
let vload[2] = {{v2}}
let vload[3] = {{v3}}
let bad = 0
let regbwv = 1e12
let peakingv = -100
let psrrv = -200
let overshoot = -100
let k = 0

* each load: closed-loop response from VCTRL, rejection at 10 MHz, a 20 mV step
while k < 4
  let rk = rload[k]
  let vbase = vload[k]
  let vtopstep = vbase + 2*dv
  alter rring = $&rk
  alter vstep dc = $&vbase
  alter vstep ac = 1
  ac dec 40 1e5 1e9
  let hreg = mag(v(vregonly)/v(vctrlreg))
  let hcut = db(hreg/hreg[0])
  let regbw = 0
  let peaking = -100
  meas ac regbw when hcut=-3 fall=1
  meas ac peaking max hcut
  if (regbw <= 0) | (peaking < -50) | (hreg[0] < 0.4) | (hreg[0] > 0.6)
    echo "error: no regulator response on load $&k"
    let bad = 1
  end
  if regbw < regbwv
    let regbwv = regbw
  end
  if peaking > peakingv
    let peakingv = peaking
  end
  alter vstep ac = 0
  alter vsupreg ac = 1
  ac lin 3 9.99e6 10.01e6
  let psrr = db(mag(v(vregonly)))
  if psrr[1] > psrrv
    let psrrv = psrr[1]
  end
  alter vsupreg ac = 0
  alter @vstep[pwl] = [ 0 $&vbase 20e-9 $&vbase 20.1e-9 $&vtopstep ]
  tran 20p 40n 0 50p
  let vlow = 0
  let vtop = 0
  let vfinal = 0
  meas tran vlow avg v(vregonly) from=15n to=20n
  meas tran vtop max v(vregonly) from=20n to=40n
  meas tran vfinal avg v(vregonly) from=32n to=40n
  if (vlow <= 0) | (vfinal - vlow < 1e-3)
    echo "error: no regulator step on load $&k"
    let bad = 1
    let vfinal = vlow + 1
  end
  let os = 100*(vtop - vfinal)/(vfinal - vlow)
  if os > overshoot
    let overshoot = os
  end
  alter @vstep[pwl] = [ 0 $&vbase 1 $&vbase ]
  let k = k + 1
end

if bad = 0
  let regbwmhz = regbwv/1e6
  echo "vco_reg_bw_mhz = $&regbwmhz"
  echo "vco_reg_peaking_db = $&peakingv"
  echo "vco_reg_overshoot_pct = $&overshoot"
  echo "vco_psrr_10mhz_db = $&psrrv"
end
.endc
.end
