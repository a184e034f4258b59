vco regulator wake from standby, filtered references and VREG at closure
.include corner.spice

* wake at 50 ns, closure 640 ns later
.param twake=50n tclose=690n

vsupply vdd 0 {vdd}

* enables from sources with real edges through kit cells, high in the operating point
vwake wakesrc 0 dc {vdd} pwl(0 0 {twake} 0 {twake+200p} {vdd})
vclose closesrc 0 dc {vdd} pwl(0 0 {tclose} 0 {tclose+200p} {vdd})
xbufen wakesrc 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbufcp closesrc 0 0 vdd vdd cpen sky130_fd_sc_hd__buf_1
xenb en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1 $ the vco_core drives enb in the vco, so a kit inverter stands in here

* bias cell on the same enable, its other outputs loaded by their consumers' diodes
xbias en ibcp ib ibmon vdd 0 bias
xloadcp ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadmon ibmon ibmon vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cwib ib 0 20f $ wire

* VCTRL held on the loop filter at the nominal mid tap
* every error is taken against the operating point at the same VCTRL, so the corner's own tap is not needed
vhold hold 0 1.05
rhold hold vctrl 1k
rfilter vctrl vint 12k
cfilter1 vint 0 60p
cfilter2 vctrl 0 1.2p

xreg vctrl en enb cpen ib vreg vreg vdd 0 0 vco_reg
rring vreg 0 2850

.control
set noaskquit
option method=trap
let bad = 0
let vr0on = 0
let vmidon = 0
let vregon = 0
let nbfon = 0
let vr0close = -1
let vmidclose = -1
let nbfclose = -1
let vregbefore = -1
let vregafter = -1

* settled values with everything on
op
let vr0on = v(xreg.vr0)
let vmidon = v(xreg.vmid)
let vregon = v(vreg)
let nbfon = v(xreg.nbf)
if (vr0on < 1) | (vmidon < 0.8) | (vregon < 1)
  echo "error: regulator_wake operating point is not regulating"
  quit 1
end

* wake, then closure
tran 0.2n 900n 0 0.2n
meas tran vr0close find v(xreg.vr0) at=690n
meas tran vmidclose find v(xreg.vmid) at=690n
meas tran nbfclose find v(xreg.nbf) at=690n
meas tran vregbefore avg v(vreg) from=670n to=690n
meas tran vregafter avg v(vreg) from=750n to=800n
if (vr0close = -1) | (vmidclose = -1) | (nbfclose = -1) | (vregbefore = -1) | (vregafter = -1)
  echo "error: regulator_wake measure failed"
  quit 1
end
let vr0error = 1e3*(vr0close - vr0on)
let vmiderror = 1e3*(vmidclose - vmidon)
let tailerror = 1e3*(nbfclose - nbfon)

* VREG error once the bypass has opened, so it carries the references' error and the bypass step
let vregerror = 1e3*(vregafter - vregon)
let vregstep = 1e3*(vregafter - vregbefore)
echo "vco_wake_vr0_error_mv = $&vr0error"
echo "vco_wake_vmid_error_mv = $&vmiderror"
echo "vco_wake_tail_error_mv = $&tailerror"
echo "vco_wake_vreg_error_mv = $&vregerror"
echo "vco_wake_vreg_step_mv = $&vregstep"
.endc
.end
