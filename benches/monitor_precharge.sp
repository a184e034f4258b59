monitor: precharge of the integrating capacitor
.include corner.spice

* supplies, the monitor's behind an ammeter
VDD vdd 0 {vdd}
VDRV drv 0 {vdd}
VMON vdd vddmon 0

* bias cell on the monitor's enable, its other outputs loaded by their consumers' diodes
XB en ibcp ibreg ib vdd 0 bias
XLCP ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLREG ibreg ibreg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
Cib ib 0 20f $ wire

* drive enable through an inverter, high from 20 ns to 540 ns
VDRIVE drivesrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 540n 0 540.1n {vdd})
XI1 drive drivesrc drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2 drive drivesrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code 40 (1.10 V), then code 16 (0.95 V) from 330 ns, the monitor woken from standby at 5 ns
VEN en 0 dc {vdd} pwl(0 0 5n 0 5.1n {vdd})
VSAR sar 0 0
VCLK clk 0 0
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 pwl(0 {vdd} 330n {vdd} 330.1n 0)
VC4 code4 0 pwl(0 0 330n 0 330.1n {vdd})
VC5 code5 0 pwl(0 {vdd} 330n {vdd} 330.1n 0)

XLF vctrl vint 0 loopfilter
X1 vctrl vint clk code0 code1 code2 code3 code4 code5 sar drive en ib hi lo vddmon 0 monitor

* synchroniser loads
XF1 clk hi 0 0 drv drv qhi sky130_fd_sc_hd__dfxtp_1
XF2 clk lo 0 0 drv drv qlo sky130_fd_sc_hd__dfxtp_1

.ic v(vint)=0 v(vctrl)=0
.options method=trap trtol=1
.control
op
let target = v(x1.dac)
let lower = v(x1.vwl) + 16 * (v(x1.vwh) - v(x1.vwl)) / 64
set target = "$&target"
set lower = "$&lower"

* settled taps are the targets, not the loaded dac node
save v(vint) v(vctrl) v(x1.dac) i(vmon)
tran 200p 600n
let target = $target
let lower = $lower
meas tran final find v(vint) at=320n
let tolerance = target - 2m
meas tran settled when v(vint)=tolerance rise=1 td=20n
meas tran peak max i(vmon) from=20n to=320n
meas tran lower_final find v(vint) at=530n
meas tran held find v(vint) at=535n
meas tran released find v(vint) at=600n
let target_mv = 1000 * target
let error_mv = 1000 * (final - target)
let settle_ns = 1e9 * (settled - 20n)
let peak_ua = 1e6 * peak
let down_mv = 1000 * (lower_final - lower)
let release_mv = 1000 * (released - held)
echo "monitor_precharge_target_mv = $&target_mv"
echo "monitor_precharge_err_mv = $&error_mv"
echo "monitor_precharge_settle_ns = $&settle_ns"
echo "monitor_precharge_peak_ua = $&peak_ua"
echo "monitor_precharge_down_err_mv = $&down_mv"
echo "monitor_release_step_mv = $&release_mv"
.endc
.end
