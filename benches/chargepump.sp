chargepump currents, leakage, enable and charge per cycle
.include corner.spice

Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vc vc 0 1.05

* bias sinks, 10 uA each through an nmos mirror
Iref vdd nref 10u
XMr nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMibt ibt nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static pump inputs, code 11
* EN drops for the enable test of the transient run only
Vup sup 0 0
Vupb supb 0 {vdd}
Vdn sdn 0 0
Vdnb sdnb 0 {vdd}
Ven en 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0 20n 0 20.05n {vdd})
V0 icp0 0 {vdd}
V1 icp1 0 {vdd}
V2 icp2 0 0
V3 icp3 0 {vdd}
V4 icp4 0 0

Xcp sup supb sdn sdnb icp0 icp1 icp2 icp3 icp4 en ib vc vdds 0 chargepump

Vcpd vddc 0 {vdd}

* pulse test drivers
* REF leads by 1 ns while the pump is off, then the edges align, then REF leads again
Vref refs 0 pulse(0 {vdd} 2n 60p 60p 4.94n 10n)
Vfb fbs 0 pwl(0n 0 3n 0 3.06n {vdd} 8n {vdd} 8.06n 0 13n 0 13.06n {vdd} 18n {vdd} 18.06n 0
+ 23n 0 23.06n {vdd} 28n {vdd} 28.06n 0 32n 0 32.06n {vdd} 37n {vdd} 37.06n 0
+ 42n 0 42.06n {vdd} 47n {vdd} 47.06n 0 52n 0 52.06n {vdd} 57n {vdd} 57.06n 0
+ 62n 0 62.06n {vdd} 67n {vdd} 67.06n 0 73n 0 73.06n {vdd} 78n {vdd} 78.06n 0
+ 83n 0 83.06n {vdd} 88n {vdd} 88.06n 0 93n 0 93.06n {vdd} 98n {vdd} 98.06n 0)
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

* pump at code 11 into the filter, switches enabled at 30 ns
Vhi hi 0 {vdd}
Vent ent 0 pwl(0 0 30n 0 30.05n {vdd})
Xcpt up upb dn dnb hi hi 0 hi 0 ent ibt vctrl vddc 0 chargepump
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
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.rs)={vdd} v(xpfd.d1)=0 v(xpfd.clrb)={vdd}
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

* code 31
alter v3 dc = supply
alter v4 dc = supply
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

* switches disabled at code 11
alter v2 dc = 0
alter v4 dc = 0
alter ven dc = 0
dc vc 0.7 1.4 0.01
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
dc vc 0.7 1.4 0.01
alter ven dc = supply

* figures
let iup11 = 1e6*dc1.vc#branch
let idn11 = -1e6*dc2.vc#branch
let iup7 = 1e6*dc3.vc#branch
let idn7 = -1e6*dc4.vc#branch
let iup31 = 1e6*dc5.vc#branch
let idn31 = -1e6*dc6.vc#branch
let mis11 = 200*abs(iup11 - idn11)/(iup11 + idn11)
let mis7 = 200*abs(iup7 - idn7)/(iup7 + idn7)
let mis31 = 200*abs(iup31 - idn31)/(iup31 + idn31)
let window11 = mis11[15,55]
let window7 = mis7[15,55]
let leak_dn = abs(1e9*dc7.vc#branch)
let leak_up = abs(1e9*dc8.vc#branch)
let leak_a = vecmax(leak_dn[15,55])
let leak_b = vecmax(leak_up[15,55])
let leak = (leak_a + leak_b + abs(leak_a - leak_b))/2
let off_supply = -1e6*dc7.vdds#branch[35]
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
let iup31_1050 = iup31[35]
let idn31_1050 = idn31[35]
let mis31_1050 = mis31[35]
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
echo "chargepump_iup_31_1050_ua = $&iup31_1050"
echo "chargepump_idn_31_1050_ua = $&idn31_1050"
echo "chargepump_mismatch_31_pct = $&mis31_1050"
echo "chargepump_mismatch_pct = $&worst"
echo "chargepump_mismatch_compliance_pct = $&reach"
echo "chargepump_leak_off_na = $&leak"
echo "chargepump_off_supply_ua = $&off_supply"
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
alter vup dc = supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = supply
option method=trap
tran 10p 102n 0 20p
let supply_t = v(vddc)

* enable time of the static pump, UP held
meas tran iheld avg i(vc) from=60n to=100n > /dev/null
let target = 0.98*iheld
meas tran ten when v(en)=0.9 rise=1 > /dev/null
meas tran tcur when i(vc)=target rise=1 from=20n > /dev/null
let enable = 1e9*(tcur - ten)
if iheld <= 0
  echo "error: static pump delivers no current after enable"
end

* switches off, REF leading by 1 ns: VCTRL steps across each edge
let largest = 0
foreach edge 2 12 22
  let before = $edge*1e-9 - 0.2e-9
  let after = $edge*1e-9 + 3e-9
  meas tran va find v(vctrl) at=$&before > /dev/null
  meas tran vb find v(vctrl) at=$&after > /dev/null
  let jump = 1e3*abs(vb - va)
  if jump > largest
    let largest = jump
  end
end

* filter charge, C1 and C2 plus wire
let charge_node = $c1*v(vint) + ($c2 + 20e-15)*v(vctrl)
let ctotal = $c1 + $c2 + 20e-15

* aligned edges
meas tran q1 find charge_node at=40n > /dev/null
meas tran q2 find charge_node at=70n > /dev/null
let step = 1e6*(q2 - q1)/3/ctotal
meas tran ipump avg i(vcpd) from=40n to=70n > /dev/null
let power = -1e3*ipump*supply_t[0]

* reference leading by 1 ns, against the dc up current
meas tran q3 find charge_node at=70n > /dev/null
meas tran q4 find charge_node at=100n > /dev/null
let charge = 1e15*(q4 - q3)/3
let error = 100*(charge - $expected)/$expected

echo "chargepump_enable_ns = $&enable"
echo "chargepump_off_step_mv = $&largest"
echo "chargepump_aligned_step_uv = $&step"
echo "chargepump_charge_fc = $&charge"
echo "chargepump_charge_error_pct = $&error"
echo "chargepump_power_mw = $&power"
.endc
.end
