wake from standby: bias, receiver, monitor on the loop filter, regulator and pump mirrors
.include corner.spice

* WAKE at 50 ns, VINT from 0 V and then from VWH
.param twake=50n vstart=0

vsupply vdd 0 {vdd}

* lvds reference, running through standby
.param vcm=1.2 vid=0.2
vrefp srcp 0 pulse({vcm-vid} {vcm+vid} 2n 100p 100p 4.9n 10n)
vrefn srcn 0 pulse({vcm+vid} {vcm-vid} 2n 100p 100p 4.9n 10n)
rsrcp srcp refp 50
rsrcn srcn refn 50
rterm refp refn 100
cinp refp 0 20f $ wire
cinn refn 0 20f $ wire

* logic outputs through kit cells, low at time zero and high in the operating point
* except CP_EN, whose filter bypass then ties the references to their taps
* DRIVE and CP_EN get their edges once REFCLK's first clean edge is known
vwake wakesrc 0 dc {vdd} pwl(0 0 {twake} 0 {twake+200p} {vdd})
vdrive drivesrc 0 dc {vdd} pwl(0 0 10u 0)
vclose closesrc 0 dc 0 pwl(0 0 10u 0)
xbufrx wakesrc 0 0 vdd vdd rx_en sky130_fd_sc_hd__buf_2
xbufvco wakesrc 0 0 vdd vdd vco_en sky130_fd_sc_hd__buf_2
xbufmon wakesrc 0 0 vdd vdd mon_en sky130_fd_sc_hd__buf_2
xbufdrive drivesrc 0 0 vdd vdd drive sky130_fd_sc_hd__buf_2
xbufcp closesrc 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2

* VCTRL hold for the settled operating point alone, altered to 1 kOhm there
* The operating point converged at ff_n40C_1v89 only with VCTRL held and the references'
* filters bypassed. VREG and VCTRL errors are both taken against it.
vholdctrl holdctrl 0 1.1
rholdctrl holdctrl vctrl 1e12

* codes kept through standby: dac code 40, pump code 12
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {vdd}
vicp3 icp3 0 {vdd}
vicp4 icp4 0 0
vsar sar 0 0

* bias cell and receiver, REFCLK into the phase detector, the monitor and the logic's clock tree
xbias rx_en ibcp ibreg ibmon vdd 0 bias
xrefrx refp refn rx_en refclk vdd 0 refrx
xpfd refclk 0 pfdup pfdupb pfddn pfddnb vdd 0 pfd
xtree refclk 0 0 vdd vdd tree sky130_fd_sc_hd__clkbuf_4
ctree tree 0 50f $ wire
cw_refclk refclk 0 30f $ wire

* monitor with its dac buffer on the loop filter, flags into the logic's synchronisers
xmon vctrl vint refclk code0 code1 code2 code3 code4 code5 sar drive mon_en ibmon
+ hi lo vdd 0 monitor
xfilter vctrl vint 0 loopfilter
xsynchi refclk hi 0 0 vdd vdd qhi sky130_fd_sc_hd__dfxtp_1
xsynclo refclk lo 0 0 vdd vdd qlo sky130_fd_sc_hd__dfxtp_1
cw_vctrl vctrl 0 40f $ wire
cw_vint vint 0 30f $ wire
cw_ibmon ibmon 0 20f $ wire

* regulator on VCTRL with the ring's load
* vco_core drives enb in the vco, so a kit inverter stands in here
xenb vco_en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xreg vctrl vco_en enb cp_en ibreg vreg vreg vdd 0 0 vco_reg
rring vreg 0 2850
cw_ibreg ibreg 0 20f $ wire

* pump with UP and DN low, so both halves run into the dump node
* Its currents are read in the mirrors of the 8-unit bit. In the dump switches they also
* carry the dump follower's lag behind VCTRL after a precharge from 0 V.
xpump 0 vdd 0 vdd icp0 icp1 icp2 icp3 icp4 cp_en ibcp vctrl vdd 0 chargepump
cw_ibcp ibcp 0 20f $ wire

.ic v(vint)={vstart} v(vctrl)={vstart}

.control
set noaskquit
option method=trap

* vectors made before the first analysis outlive every plot
let supply = @vsupply[dc]
let half = supply / 2
let period = 10n
let twake = 50n
let bias_on = 0
let vwl_on = 0
let tap_on = 0
let vwh_on = 0
let nbias_on = 0
let cascodep_on = 0
let tails_on = 0
let vr0_on = 0
let vmid_on = 0
let vreg_on = 0
let vctrl_on = 0
let iup_on = 0
let idn_on = 0
let refclk_first = -1
let tdrive = 0
let tclose = 0
let tdrive_end = 0
let tclose_end = 0
let tstop = 0
let start = 0
let index = 0
let ready = vector(6)

* The logic sees WAKE's synchroniser on the second clean REFCLK edge, enters WAKE on
* the third, counts 16 cycles and raises DRIVE on edge 19, then holds PRECHARGE for
* 30 cycles and closes on edge 50, where DRIVE falls and CP_EN rises.
let drive_edge = 19
let close_edge = 50

* settled values
alter rholdctrl = 1k
op
let bias_on = v(ibmon)
let vwl_on = v(xmon.vwl)
let tap_on = v(xmon.tap40)
let vwh_on = v(xmon.vwh)
let nbias_on = v(xmon.nbias)
let cascodep_on = v(xmon.cascodep)
let tails_on = v(xmon.nbias)
let vr0_on = v(xreg.vr0)
let vmid_on = v(xreg.vmid)
let vreg_on = v(vreg)
let vctrl_on = v(vctrl)
let iup_on = @m.xpump.xb3.xms.msky130_fd_pr__pfet_01v8[id]
let idn_on = @m.xpump.xb3.xmk.msky130_fd_pr__nfet_01v8[id]
if (vr0_on < 1) | (vreg_on < 1) | (abs(iup_on) < 0.5u) | (abs(idn_on) < 0.5u) | (vwh_on < 1)
  echo "error: wake operating point with every enable high is not running"
  quit 1
end

* first clean REFCLK edge after WAKE
alter rholdctrl = 1e12
tran 0.1n 150n 0 0.2n
meas tran refclk_first when v(refclk)=half rise=1 td=twake
if refclk_first < twake
  echo "error: wake bench saw no REFCLK edge after WAKE"
  quit 1
end
let tdrive = refclk_first + (drive_edge - 1) * period
let tclose = refclk_first + (close_edge - 1) * period
let tdrive_end = tdrive + 200p
let tclose_end = tclose + 200p
let tstop = tclose + 150n
let first_ns = 1e9 * (refclk_first - twake)
echo "wake_refclk_first_ns = $&first_ns"

while start < 2
  if start = 0
    alterparam vstart = 0
  else
    let vstart = vwh_on
    alterparam vstart = $&vstart
  end
  reset
  alter @vdrive[pwl] = [ 0 0 $&tdrive 0 $&tdrive_end $&supply $&tclose $&supply $&tclose_end 0 ]
  alter @vclose[pwl] = [ 0 0 $&tclose 0 $&tclose_end $&supply ]
  save v(refclk) v(drive) v(cp_en) v(vint) v(vctrl) v(vreg) v(ibmon) v(xmon.vwl) v(xmon.tap40)
  save v(xmon.vwh) v(xmon.nbias) v(xmon.cascodep) v(xreg.vr0) v(xreg.vmid)
  save @m.xpump.xb3.xms.msky130_fd_pr__pfet_01v8[id] @m.xpump.xb3.xmk.msky130_fd_pr__nfet_01v8[id]
  tran 0.1n $&tstop 0 0.2n

  * drive and closure as the monitor and regulator saw them
  let drive_seen = -1
  let close_seen = -1
  meas tran drive_seen when v(drive)=half rise=1 td=twake
  meas tran close_seen when v(cp_en)=half rise=1 td=twake
  if (drive_seen < tdrive) | (drive_seen > tdrive + 2n) | (close_seen < tclose) | (close_seen > tclose + 2n)
    echo "error: wake bench DRIVE or CP_EN edge missing or late"
    quit 1
  end

  * bands, each above zero while its signal lies outside
  let iup = @m.xpump.xb3.xms.msky130_fd_pr__pfet_01v8[id] / iup_on - 1
  let idn = @m.xpump.xb3.xmk.msky130_fd_pr__nfet_01v8[id] / idn_on - 1
  let pumpoff = (abs(iup) + abs(idn) + abs(abs(iup) - abs(idn))) / 2 - 0.02
  let biasoff = abs(v(ibmon) - bias_on) - 1m
  let vwloff = abs(v(xmon.vwl) - vwl_on)
  let tapoff = abs(v(xmon.tap40) - tap_on)
  let vwhoff = abs(v(xmon.vwh) - vwh_on)
  let tapspair = (vwloff + vwhoff + abs(vwloff - vwhoff)) / 2
  let tapsoff = (tapspair + tapoff + abs(tapspair - tapoff)) / 2 - 1m
  let nbiasoff = abs(v(xmon.nbias) - nbias_on)
  let cascodepoff = abs(v(xmon.cascodep) - cascodep_on)
  let bufferoff = (nbiasoff + cascodepoff + abs(nbiasoff - cascodepoff)) / 2 - 1m
  let tailsoff = abs(v(xmon.nbias) - tails_on) - 1m
  let vr0off = abs(v(xreg.vr0) - vr0_on)
  let vmidoff = abs(v(xreg.vmid) - vmid_on)
  let referencesoff = (vr0off + vmidoff + abs(vr0off - vmidoff)) / 2 - 1m

  * ready times, each the last exit from its band after WAKE and before the step that
  * needs it; a band open at that step reads its last exit over the whole run, and
  * one still open at the end of the run reads as the whole run
  let needed = vector(6)
  let needed[0] = tdrive
  let needed[1] = tdrive
  let needed[2] = tdrive
  let needed[3] = tdrive
  let needed[4] = tclose
  let needed[5] = tclose
  let index = 0
  foreach band biasoff tapsoff bufferoff tailsoff referencesoff pumpoff
    let outside = $band gt 0
    let limit = needed[index]
    let late = vecmax(outside * (time ge limit - 1n) * (time le limit))
    let last = vecmax(time * outside * (time lt limit))
    if late > 0
      let last = vecmax(time * outside)
    end
    if (late > 0) & (outside[length(outside) - 1] > 0)
      let ready[index] = 1e9 * (tstop - twake)
    else
      if last < twake
        let ready[index] = 0
      else
        let ready[index] = 1e9 * (last - twake)
      end
    end
    let index = index + 1
  end

  * errors at the start of the precharge
  let taps_start = -1
  let references_start = -1
  meas tran taps_start find tapsoff at=tdrive
  meas tran references_start find referencesoff at=tdrive

  * errors at closure
  let vint_close = -10
  let vr0_close = -10
  let vmid_close = -10
  let iup_close = -10
  let idn_close = -10
  let vreg_after = -10
  let vctrl_after = -10
  meas tran vint_close find v(vint) at=tclose
  meas tran vr0_close find v(xreg.vr0) at=tclose
  meas tran vmid_close find v(xreg.vmid) at=tclose
  meas tran iup_close find iup at=tclose
  meas tran idn_close find idn at=tclose
  let after_from = tclose + 60n
  let after_to = tclose + 110n
  meas tran vreg_after avg v(vreg) from=after_from to=after_to
  meas tran vctrl_after avg v(vctrl) from=after_from to=after_to
  if (vint_close = -10) | (vr0_close = -10) | (vmid_close = -10) | (iup_close = -10) | (idn_close = -10) | (vreg_after = -10) | (vctrl_after = -10)
    echo "error: wake bench closure measure failed"
    quit 1
  end
  let vint_error = 1e3 * (vint_close - tap_on)
  let vr0_error = 1e3 * (vr0_close - vr0_on)
  let vmid_error = 1e3 * (vmid_close - vmid_on)
  let vreg_error = 1e3 * (vreg_after - vreg_on)
  let vctrl_error = 1e3 * (vctrl_after - vctrl_on)
  let iup_error = 100 * iup_close
  let idn_error = 100 * idn_close

  if start = 0
    * settle of the precharge from 0 V, from DRIVE to VINT within 2 mV below the tap
    let below = (v(vint) lt (tap_on - 2m)) + (time lt drive_seen)
    let settled = vecmin(time + 1 * (below gt 0))
    if settled < drive_seen + 1n
      echo "error: wake bench VINT was not below the tap when DRIVE rose"
      quit 1
    end
    if settled > tstop
      let settle_ns = 1e9 * (tstop - drive_seen)
    else
      let settle_ns = 1e9 * (settled - drive_seen)
    end
    let taps_start_mv = 1e3 * (taps_start + 1m)
    let target_mv = 1e3 * tap_on
    let references_start_mv = 1e3 * (references_start + 1m)
    let drive_ns = 1e9 * (drive_seen - twake)
    let close_ns = 1e9 * (close_seen - twake)
    let bias_ready = ready[0]
    let taps_ready = ready[1]
    let buffer_ready = ready[2]
    let comparator_ready = ready[3]
    let references_ready = ready[4]
    let pump_ready = ready[5]
    echo "wake_drive_ns = $&drive_ns"
    echo "wake_close_ns = $&close_ns"
    echo "wake_bias_ready_ns = $&bias_ready"
    echo "wake_taps_ready_ns = $&taps_ready"
    echo "wake_buffer_ready_ns = $&buffer_ready"
    echo "wake_comparator_ready_ns = $&comparator_ready"
    echo "wake_references_ready_ns = $&references_ready"
    echo "wake_pump_ready_ns = $&pump_ready"
    echo "wake_taps_error_mv = $&taps_start_mv"
    echo "wake_references_error_mv = $&references_start_mv"
    echo "wake_precharge_target_mv = $&target_mv"
    echo "wake_precharge_settle_ns = $&settle_ns"
    echo "wake_vint_error_mv = $&vint_error"
    echo "wake_vr0_error_mv = $&vr0_error"
    echo "wake_vmid_error_mv = $&vmid_error"
    echo "wake_vreg_error_mv = $&vreg_error"
    echo "wake_vctrl_error_mv = $&vctrl_error"
    echo "wake_pump_up_error_pct = $&iup_error"
    echo "wake_pump_down_error_pct = $&idn_error"
  else
    echo "wake_vwh_vint_error_mv = $&vint_error"
    echo "wake_vwh_vr0_error_mv = $&vr0_error"
    echo "wake_vwh_vmid_error_mv = $&vmid_error"
    echo "wake_vwh_vreg_error_mv = $&vreg_error"
    echo "wake_vwh_vctrl_error_mv = $&vctrl_error"
    echo "wake_vwh_pump_up_error_pct = $&iup_error"
    echo "wake_vwh_pump_down_error_pct = $&idn_error"
  end
  let start = start + 1
end
.endc
.end
