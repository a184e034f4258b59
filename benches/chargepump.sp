chargepump currents, leakage and charge per cycle
.include corner.spice

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vc vc 0 1.05

* bias sinks, 10 uA each through an nmos mirror
Iref vdd nref 10u
XMr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMibt ibt nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static pump inputs
Vup sup 0 0
Vupb supb 0 {vdd}
Vdn sdn 0 0
Vdnb sdnb 0 {vdd}
Ven en 0 {vdd}
V0 icp0 0 {vdd}
V1 icp1 0 {vdd}
V2 icp2 0 0
V3 icp3 0 {vdd}

Xcp sup supb sdn sdnb icp0 icp1 icp2 icp3 en ib vc vdds 0 chargepump

Vcpd vddc 0 {vdd}

* pulse test drivers
Vref refs 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Vfb fbs 0 pwl(0.000n 0 2.000n 0 2.060n {vdd} 7.000n {vdd} 7.060n 0 12.000n 0 12.060n {vdd} 17.000n {vdd} 17.060n 0 22.000n 0 22.060n {vdd} 27.000n {vdd} 27.060n 0 32.000n 0 32.060n {vdd} 37.000n {vdd} 37.060n 0 43.000n 0 43.060n {vdd} 48.000n {vdd} 48.060n 0 53.000n 0 53.060n {vdd} 58.000n {vdd} 58.060n 0 63.000n 0 63.060n {vdd} 68.000n {vdd} 68.060n 0)
Rref refs refa 50
Rfb fbs fba 50
Xr1 refa 0 0 vdd vdd refb sky130_fd_sc_hd__inv_2
Xr2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
Xf1 fba 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_2
Xf2 fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

Xpfd ref fb up upb dn dnb vdd 0 pfd
Cw1 up 0 5f
Cw2 upb 0 5f
Cw3 dn 0 5f
Cw4 dnb 0 5f

* pump at code 11 into the filter
Vhi hi 0 {vdd}
Xcpt up upb dn dnb hi hi 0 hi hi ibt vctrl vddc 0 chargepump
Cw5 vctrl 0 20f
Xlf vctrl vint 0 loopfilter
.ic v(vctrl)=1.05 v(vint)=1.05

* filter copies for its capacitance at this corner
Vlfa cfa 0 dc 1.05 ac 1
Vlfb cfb 0 dc 1.05
Xlfa cfa cfb 0 loopfilter
Vlfc cfc 0 dc 1.05
Vlfd cfd 0 dc 1.05 ac 1
Xlfb cfc cfd 0 loopfilter

* pfd held in reset at the operating point
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.clrb)={vdd}
.ic v(xpfd.xup.n1)={vdd} v(xpfd.xup.n2)={vdd} v(xpfd.xup.n3)={vdd} v(xpfd.xup.n4)=0 v(xpfd.xup.qb)={vdd}
.ic v(xpfd.xdn.n1)={vdd} v(xpfd.xdn.n2)={vdd} v(xpfd.xdn.n3)={vdd} v(xpfd.xdn.n4)=0 v(xpfd.xdn.qb)={vdd}

.control
let supply = @vdd[dc]

* code 11
alter vup dc = supply
alter vupb dc = 0
dc vc 0.7 1.4 0.01
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vc 0.7 1.4 0.01

* code 7
alter v2 dc = supply
alter v3 dc = 0
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
dc vc 0.7 1.4 0.01
alter vup dc = 0
alter vupb dc = supply
alter vdn dc = supply
alter vdnb dc = 0
dc vc 0.7 1.4 0.01

* pump disabled
alter ven dc = 0
dc vc 0.7 1.4 0.01
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
dc vc 0.7 1.4 0.01

* figures
let iup11 = 1e6*dc1.vc#branch
let idn11 = -1e6*dc2.vc#branch
let iup7 = 1e6*dc3.vc#branch
let idn7 = -1e6*dc4.vc#branch
let mis11 = 200*abs(iup11 - idn11)/(iup11 + idn11)
let mis7 = 200*abs(iup7 - idn7)/(iup7 + idn7)
let window11 = mis11[15,55]
let window7 = mis7[15,55]
let leak_dn = abs(1e9*dc5.vc#branch)
let leak_up = abs(1e9*dc6.vc#branch)
let leak_a = vecmax(leak_dn[15,55])
let leak_b = vecmax(leak_up[15,55])
let leak = (leak_a + leak_b + abs(leak_a - leak_b))/2
let off_supply = -1e9*dc5.vdds#branch[35]
let worst_a = vecmax(window11)
let worst_b = vecmax(window7)
let worst = (worst_a + worst_b + abs(worst_a - worst_b))/2
let reach = vecmax(mis11)
let iup11_850 = iup11[15]
let iup11_1050 = iup11[35]
let iup11_1250 = iup11[55]
let idn11_850 = idn11[15]
let idn11_1050 = idn11[35]
let idn11_1250 = idn11[55]
let iup7_850 = iup7[15]
let iup7_1050 = iup7[35]
let iup7_1250 = iup7[55]
let idn7_850 = idn7[15]
let idn7_1050 = idn7[35]
let idn7_1250 = idn7[55]
echo "chargepump_iup_11_850_ua = $&iup11_850"
echo "chargepump_iup_11_1050_ua = $&iup11_1050"
echo "chargepump_iup_11_1250_ua = $&iup11_1250"
echo "chargepump_idn_11_850_ua = $&idn11_850"
echo "chargepump_idn_11_1050_ua = $&idn11_1050"
echo "chargepump_idn_11_1250_ua = $&idn11_1250"
echo "chargepump_iup_7_850_ua = $&iup7_850"
echo "chargepump_iup_7_1050_ua = $&iup7_1050"
echo "chargepump_iup_7_1250_ua = $&iup7_1250"
echo "chargepump_idn_7_850_ua = $&idn7_850"
echo "chargepump_idn_7_1050_ua = $&idn7_1050"
echo "chargepump_idn_7_1250_ua = $&idn7_1250"
echo "chargepump_mismatch_pct = $&worst"
echo "chargepump_mismatch_compliance_pct = $&reach"
echo "chargepump_leak_off_na = $&leak"
echo "chargepump_off_supply_na = $&off_supply"
set expected = "$&iup11_1050"

* filter capacitance
ac lin 1 100k 100k
let c2_value = imag(-vlfa#branch)/(2*3.141592653589793*100e3)
let c1_value = imag(-vlfd#branch)/(2*3.141592653589793*100e3)
let c2_real = real(c2_value)
let c1_real = real(c1_value)
set c1 = "$&c1_real"
set c2 = "$&c2_real"

* pulse test, pfd into pump into filter
option method=trap
tran 10p 72n 0 20p
let supply_t = v(vddc)

* filter charge, C1 and C2 plus wire
let charge_node = $c1*v(vint) + ($c2 + 20e-15)*v(vctrl)
let ctotal = $c1 + $c2 + 20e-15

* aligned edges
meas tran q1 find charge_node at=10n > /dev/null
meas tran q2 find charge_node at=40n > /dev/null
let step = 1e6*(q2 - q1)/3/ctotal
meas tran ipump avg i(vcpd) from=10n to=40n > /dev/null
let power = -1e3*ipump*supply_t[0]

* reference leading by 1 ns, against the dc up current
meas tran q3 find charge_node at=40n > /dev/null
meas tran q4 find charge_node at=70n > /dev/null
let charge = 1e15*(q4 - q3)/3
let error = 100*(charge - $expected)/$expected

echo "chargepump_aligned_step_uv = $&step"
echo "chargepump_charge_fc = $&charge"
echo "chargepump_charge_error_pct = $&error"
echo "chargepump_power_mw = $&power"
.endc
.end
