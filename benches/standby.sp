kirlock in standby with codes kept and the reference running
.include corner.spice
.include top.spice

vsupply vdd 0 {vdd}

* lvds reference, 50 ohm legs and 100 ohm termination
.param vcm=1.2 vid=0.2
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} 2n 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} 2n 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100
cinp refp 0 20f $ wire
cinn refn 0 20f $ wire

* band 1, N = 10, pump code 12 and dac code 32 kept
vband0 band0 0 {vdd}
vband1 band1 0 0
vband2 band2 0 0
vnsel0 nsel0 0 0
vnsel1 nsel1 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {vdd}
vicp3 icp3 0 {vdd}
vicp4 icp4 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* every enable low and the divider held in reset
vrxen rx_en 0 0
vvcoen vco_en 0 0
vcpen cp_en 0 0
vmonen mon_en 0 0
vdrive drive 0 0
vsar sar 0 0
vrstb rstb 0 0

xpll refp refn clk_out refclk fb band0 band1 band2 nsel0 nsel1 icp0 icp1 icp2 icp3 icp4
+ code0 code1 code2 code3 code4 code5 rx_en vco_en cp_en mon_en drive sar rstb cmp_hi cmp_lo
+ vctrl vint vdd 0 kirlock

* outputs into the logic and the fabric
cout clk_out 0 70f
cref refclk 0 10f
cfb fb 0 5f
chi cmp_hi 0 5f
clo cmp_lo 0 5f

* filter as the loop leaves it
.ic v(vctrl)=1.0 v(vint)=1.0

.control
set noaskquit
option method=trap
let supply = @vsupply[dc]
* Steps stay at 100 ps or less, because at 200 ps the charge that the reference edges
* couple in read as about 65 % more supply current.
tran 20p 40n 0 100p
meas tran isupply avg i(vsupply) from=20n to=40n > /dev/null
meas tran refclkmax max v(refclk) from=20n to=40n > /dev/null
let power = -isupply * supply * 1e3
let current = -isupply * 1e6
let refclkmv = refclkmax * 1e3
echo "standby_power_mw = $&power"
echo "standby_current_ua = $&current"
echo "standby_refclk_max_mv = $&refclkmv"
.endc
.end
