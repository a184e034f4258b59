kirlock loop at N = 10 with each block on transistors or on its behavioural stand-in
.include corner.spice

* digital levels for the stand-ins
* XSPICE gates and bridges default to 1 ns of delay, so every model sets its own
.model swap_tobit adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model swap_toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model swap_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model swap_inv d_inverter(rise_delay=1p fall_delay=1p)
.model swap_and d_and(rise_delay=1p fall_delay=1p)
.model swap_or d_or(rise_delay=1p fall_delay=1p)
.model swap_reset d_and(rise_delay=150p fall_delay=10p)

.subckt bias_ideal EN IBCP IBREG IBMON VDD VSS
bcp IBCP VSS i = 10u*u(v(EN,VSS) - 0.5*v(VDD,VSS))
breg IBREG VSS i = 10u*u(v(EN,VSS) - 0.5*v(VDD,VSS))
bmon IBMON VSS i = 10u*u(v(EN,VSS) - 0.5*v(VDD,VSS))
.ends bias_ideal

* the delay line gives the receiver's 0.6 ns with an exact edge time
.subckt refrx_ideal INP INN EN REFCLK VDD VSS
bcompare early VSS v = 0.5*v(VDD,VSS)*(1 + tanh(60*v(INP,INN)))*u(v(EN,VSS) - 0.5*v(VDD,VSS))
tdelay early VSS late VSS z0=50 td=0.6n
rmatch late VSS 50
bout REFCLK VSS v = v(late,VSS)
.ends refrx_ideal

.subckt pfd_ideal REF FB UP UPB DN DNB VDD VSS
ain [REF FB VDD] [refbit fbbit one] swap_tobit
aup one refbit NULL clear upq upqb swap_flop
adn one fbbit NULL clear dnq dnqb swap_flop
aclear [upq dnq] clear swap_reset
aout [upq upqb dnq dnqb] [UP UPB DN DNB] swap_toanalog
.ends pfd_ideal

.subckt chargepump_ideal UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 ICP4 EN IB VCTRL VDD VSS
.param unit=0.99u
rib IB VDD 100k
bout VSS VCTRL i = unit*(u(v(ICP0,VSS) - 0.5*v(VDD,VSS)) + 2*u(v(ICP1,VSS) - 0.5*v(VDD,VSS))
+ + 4*u(v(ICP2,VSS) - 0.5*v(VDD,VSS)) + 8*u(v(ICP3,VSS) - 0.5*v(VDD,VSS))
+ + 16*u(v(ICP4,VSS) - 0.5*v(VDD,VSS)))
+ * u(v(EN,VSS) - 0.5*v(VDD,VSS)) * v(UP,DN)/v(VDD,VSS)
.ends chargepump_ideal

.subckt loopfilter_ideal VCTRL VINT VSS
rzero VCTRL VINT 12k
cint VINT VSS 60p
cripple VCTRL VSS 1.2p
.ends loopfilter_ideal

* the phase node holds cycles gained against the nominal frequency, so it stays near
* a few cycles and the relative tolerance on it stays far below a picosecond
.subckt vco_ideal VCTRL EN CPEN BAND0 BAND1 BAND2 IB RING VDD VSS
* the band pins are not read: the curve is the preset band's, fitted at the corner
.param fnom={{vco_fnom}} f0={{vco_f0}} f1={{vco_f1}} f2={{vco_f2}}
rib IB VDD 100k

* regulator pole
bfollow follow VSS v = v(VCTRL,VSS)
rpole follow vreg 1k
cpole vreg VSS {1/(6.2831853*60e6*1k)}

* phase and output
bphase VSS phase i = (f0 + f1*v(vreg,VSS) + f2*v(vreg,VSS)^2 - fnom)*u(v(EN,VSS) - 0.5*v(VDD,VSS))
cphase phase VSS 1
bout RING VSS v = 0.5*v(VDD,VSS)*(1 + tanh(5*sin(2*pi*(fnom*time + v(phase,VSS)))))
+ * u(v(EN,VSS) - 0.5*v(VDD,VSS))
.ends vco_ideal

.subckt clkbuf_ideal IN OUT VDD VSS
bout OUT VSS v = 0.5*v(VDD,VSS)*(1 + tanh(12*(v(IN,VSS)/v(VDD,VSS) - 0.5)))
.ends clkbuf_ideal

* johnson counter of length 3, 4 or 5 with the cell's tap select
.subckt divider_ideal CLK NSEL0 NSEL1 RSTB FB VDD VSS
ain [CLK NSEL0 NSEL1 RSTB] [clock sel0 sel1 release] swap_tobit
ainvert0 sel0 sel0b swap_inv
ainvert1 sel1 sel1b swap_inv
aclear release clear swap_inv
asel6 [sel0b sel1b] sel6 swap_and
asel8 [sel0 sel1b] sel8 swap_and
atap6 [q3 sel6] tap6 swap_and
atap8 [q4 sel8] tap8 swap_and
atap10 [q5 sel1] tap10 swap_and
atap [tap6 tap8 tap10] tap swap_or
afeed tap d1 swap_inv
astage1 d1 clock NULL clear q1 qb1 swap_flop
astage2 q1 clock NULL clear q2 qb2 swap_flop
astage3 q2 clock NULL clear q3 qb3 swap_flop
astage4 q3 clock NULL clear q4 qb4 swap_flop
astage5 q4 clock NULL clear q5 qb5 swap_flop
aout [q1] [FB] swap_toanalog
.ends divider_ideal

.subckt monitor_ideal VCTRL VINT CLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 SAR DRIVE EN IB HI LO VDD VSS
rib IB VDD 100k
rhi HI VSS 1k
rlo LO VSS 1k
.ends monitor_ideal

vsupply vdd 0 {vdd}

* lvds reference, 50 ohm legs and 100 ohm termination
.param vcm=1.2 vid=0.1
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} {{tref}} 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} {{tref}} 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100

* codes and enables
vband0 band0 0 {{{b0}}*vdd}
vband1 band1 0 {{{b1}}*vdd}
vband2 band2 0 {{{b2}}*vdd}
vnsel0 nsel0 0 {{{n0}}*vdd}
vnsel1 nsel1 0 {{{n1}}*vdd}
vicp0 icp0 0 {{{i0}}*vdd}
vicp1 icp1 0 {{{i1}}*vdd}
vicp2 icp2 0 {{{i2}}*vdd}
vicp3 icp3 0 {{{i3}}*vdd}
vicp4 icp4 0 {{{i4}}*vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vrxen rx_en 0 {vdd}
vvcoen vco_en 0 {vdd}
vcpen cp_en 0 {{{cp_en}}*vdd}
vmonen mon_en 0 {vdd}
vdrive drive 0 0
vsar sar 0 0
* reset held for 4 ns so that the first FB edge comes late enough for a reference edge to lead it
vrstb rstb 0 pwl(0 0 4n 0 4.05n {vdd})

* blocks
xbias rx_en ibcp ibreg ibmon vdd 0 {{bias}}
xrefrx refp refn rx_en refclk vdd 0 {{refrx}}
xpfd refclk fb up upb dn dnb vdd 0 {{pfd}}
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 cp_en ibcp vctrl vdd 0 {{chargepump}}
xfilter vctrl vint 0 {{loopfilter}}
xvco vctrl vco_en cp_en band0 band1 band2 ibreg ring vdd 0 {{vco}}
xout ring clk_out vdd 0 {{clkbuf}}
xdiv ring nsel0 nsel1 rstb fb vdd 0 {{divider}}
xmon vctrl vint refclk code0 code1 code2 code3 code4 code5 sar drive mon_en ibmon
+ cmp_hi cmp_lo vdd 0 {{monitor}}

* wire loads between blocks
cw_refclk refclk 0 30f
cw_fb fb 0 30f
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_vctrl vctrl 0 40f
cw_vint vint 0 30f
cw_ring ring 0 25f
cw_ibcp ibcp 0 20f
cw_ibreg ibreg 0 20f
cw_ibmon ibmon 0 20f

* logic inputs and fabric clock tree root
* a stand-in output is an ideal source, so its standard-cell load is replaced by the input capacitance
{{refclk_load}}
{{fb_load}}
{{out_load}}
vfbd fbd 0 0
cwire_out clk_out 0 50f

* preset lock voltage and the state of each transistor block
.ic v(vctrl)={{vctrl}} v(vint)={{vctrl}}
{{presets}}

.option klu

.control
set wr_singlescale
set wr_vecnames
tran {{tstep}} {{tstop}} 0 {{tstep}}
wrdata loop_swap.txt v(refclk) v(fb) v(clk_out) v(vctrl)
.endc
.end
