kirlock loop on behavioural blocks, settling from a 1 ns phase error

.param fref=100e6 ndiv=10 kvco=1.15e9 fmid=1e9 vmid=1.05 icp=11e-6
.param rz=12k c1=60p c2=1.2p freg=30e6
.param lag=1n

* reference and feedback edges
* phe is the feedback phase behind the reference, in reference cycles
vref ref 0 pulse(0 1 0 10p 10p 5n 10n)
bfb fb 0 v = 0.5 + 0.5*tanh(200*sin(2*pi*(fref*time - v(phe))))
bphe 0 phe i = fref - (fmid + kvco*(v(vreg) - vmid))/ndiv
cphe phe 0 1
.ic v(phe)={lag*fref}

* tristate pfd, 150 ps reset delay
vone one 0 1
vzero zero 0 0
aedge [ref fb one zero] [refd fbd oned zerod] tobit
aup oned refd zerod rst up upb pfdflop
adn oned fbd zerod rst dn dnb pfdflop
arst [up dn] rst resetgate
aout [up dn] [upa dna] toanalog
.model tobit adc_bridge(in_low=0.4 in_high=0.6)
.model toanalog dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.model pfdflop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model resetgate d_and(rise_delay=150p fall_delay=10p)

* pump and filter
bcp 0 vctrl i = icp*(v(upa) - v(dna))
cripple vctrl 0 {c2}
rzero vctrl vint {rz}
cint vint 0 {c1}
.ic v(vctrl)={vmid} v(vint)={vmid}

* regulator pole
breg vregin 0 v = v(vctrl)
rreg vregin vreg 1k
creg vreg 0 {1/(6.2831853*freg*1k)}
.ic v(vreg)={vmid}

.control
set wr_singlescale
set wr_vecnames
tran 10p 3u 0 10p uic
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
