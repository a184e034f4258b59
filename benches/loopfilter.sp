loopfilter resistor and capacitors
.include corner.spice

* series branch from VCTRL
Va vctrl_a 0 dc 1.05 ac 1
Vb vint_a 0 dc 1.05
Xa vctrl_a vint_a 0 loopfilter

* integrating branch from VINT
Vc vctrl_b 0 dc 1.05
Vd vint_b 0 dc 1.05 ac 1
Xb vctrl_b vint_b 0 loopfilter

.control
ac lin 1 100k 100k
let pi = 3.141592653589793
let ya = -va#branch
let yb = -vd#branch
let r = 1e-3/real(ya)
let c2 = 1e12*imag(ya)/(2*pi*100e3)
let c1 = 1e12*imag(yb)/(2*pi*100e3)
let ra = real(r)
let c1a = real(c1)
let c2a = real(c2)
echo "loopfilter_r_kohm = $&ra"
echo "loopfilter_c1_pf = $&c1a"
echo "loopfilter_c2_pf = $&c2a"
.endc
.end
