monitor: string taps, dac steps, comparator trip points and power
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

* clock through two inverters
VCLK clksrc 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
XI1 clkmid clksrc drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2 clkmid clksrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3 clk clkmid drv drv sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4 clk clkmid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cclk clk 0 10f $ wire

* controls, the monitor woken from standby at 2 ns
VEN en 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd})
VDRIVE drive 0 0
VSAR sar 0 pwl(0 0 135.9n 0 136n {vdd})
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 0
VC4 code4 0 0
VC5 code5 0 0

* control voltage through the filter resistor, ramps set from the references
VINT vint 0 pwl(0 1.05 1u 1.05)
RF vint vctrl 12k
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

X1 vctrl vint clk code0 code1 code2 code3 code4 code5 sar drive en ib hi lo vddmon 0 monitor

* synchroniser loads
XF1 clk hi 0 0 drv drv qhi sky130_fd_sc_hd__dfxtp_1
XF2 clk lo 0 0 drv drv qlo sky130_fd_sc_hd__dfxtp_1
Chi hi 0 10f $ wire
Clo lo 0 10f $ wire

* trtol=1 keeps the clock edge and the latch decision from sharing one 200 ps step
.options method=trap trtol=1
.control
op
let level = v(vdd)
set supply = "$&level"

* string steps from one operating point
let taps = vector(65)
let taps[0] = v(x1.vwl)
let taps[64] = v(x1.vwh)
let index = 1
while index < 64
  let taps[index] = v(x1.tap$&index)
  let index = index + 1
end
let lsb = (taps[63] - taps[0]) / 63
let steps = taps[1,63] - taps[0,62]
let dnl = vecmax(abs(steps / lsb - 1))
set lsb = "$&lsb"
set dnl = "$&dnl"
let tap0_mv = 1000 * taps[0]
let tap32_mv = 1000 * taps[32]
let tap63_mv = 1000 * taps[63]
let vwh_mv = 1000 * taps[64]
set tap0_mv = "$&tap0_mv"
set tap32_mv = "$&tap32_mv"
set tap63_mv = "$&tap63_mv"
set vwh_mv = "$&vwh_mv"

* decoder, each bit alone and all bits, against its tap
set decoder = 0
foreach code 1 2 4 8 16 32 63
  let bits = $code
  let bit = 0
  while bit < 6
    let level = $supply * (bits - 2 * floor(bits / 2))
    alter vc$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  let error = abs(v(x1.dac) - v(x1.tap$code))
  if error > $decoder
    set decoder = "$&error"
  end
end

* supply coefficient of the taps at code 63
alter vdd dc = 1.71
op
let low63 = v(x1.dac)
let low0 = v(x1.vwl)
set low63 = "$&low63"
set low0 = "$&low0"
alter vdd dc = 1.89
op
let line = abs(v(x1.dac) - $low63)
let line0 = abs(v(x1.vwl) - $low0)
if line0 > line
  let line = line0
end
set line = "$&line"
alter vdd dc = $supply

let lsb_mv = 1000 * $lsb
let line_mv = 1000 * $line
let decoder_mv = 1000 * $decoder
echo "monitor_tap0_mv = $tap0_mv"
echo "monitor_tap32_mv = $tap32_mv"
echo "monitor_tap63_mv = $tap63_mv"
echo "monitor_vwh_mv = $vwh_mv"
echo "monitor_tap_line_mv = $&line_mv"
echo "monitor_lsb_mv = $&lsb_mv"
echo "monitor_dnl_lsb = $dnl"
echo "monitor_decoder_err_mv = $&decoder_mv"

* standby, with the bias line and the string left running
alter ven dc = 0
op
let standby_ua = 1e6 * i(vmon)
echo "monitor_standby_ua = $&standby_ua"
alter ven dc = $supply

* lo against vwl, then sar at code 63 and hi against vwh on one ramp
let bits = 0
while bits < 6
  alter vc$&bits dc = $supply
  let bits = bits + 1
end
op

* Each ramp spans 40 mV beyond its references at 4 mV a clock cycle, and 1 mV a
* cycle within 20 mV of them, where the trips of a working comparator fall.
let fast = 0.4e6
let slow = 0.1e6
let lo1 = v(x1.vwl) - 40m
let lo2 = v(x1.vwl) - 20m
let lo3 = v(x1.vwl) + 20m
let lo4 = v(x1.vwl) + 40m
let t1 = 15n
let t2 = t1 + (lo2 - lo1)/fast
let t3 = t2 + (lo3 - lo2)/slow
let t4 = t3 + (lo4 - lo3)/fast
let sar_on = t4 + 1n
let sar_end = sar_on + 100p
let hi1 = v(x1.dac) - 40m
let hi2 = v(x1.dac) - 20m
let hi3 = v(x1.vwh) + 20m
let hi4 = v(x1.vwh) + 40m
let t5 = t4 + 5n
let t6 = t5 + 60n
let t7 = t6 + (hi2 - hi1)/fast
let t8 = t7 + (hi3 - hi2)/slow
let t9 = t8 + (hi4 - hi3)/fast
alter @vsar[pwl] = [ 0 0 $&sar_on 0 $&sar_end $supply ]
alter @vint[pwl] = [ 0 $&lo1 $&t1 $&lo1 $&t2 $&lo2 $&t3 $&lo3 $&t4 $&lo4 $&t5 $&hi1 $&t6 $&hi1 $&t7 $&hi2 $&t8 $&hi3 $&t9 $&hi4 ]
let stop = t9 + 5n
let kick_from = t7 + 80n
set stop = "$&stop"
set kick_from = "$&kick_from"
set kick_to = "$&t8"
set lo_from = "$&t1"
set lo_to = "$&sar_on"
set hi_from = "$&t6"
set hi_to = "$&t9"
save v(clk) v(vctrl) v(vint) v(hi) v(lo) v(x1.vwl) v(x1.vwh) v(x1.dac) i(vmon)
tran 200p $stop
let half = $supply / 2
let tenth = $supply / 10
let ninety = 0.9 * $supply

* a failed measurement keeps the value set here, which the window checks reject
let lo_time = -1
let sar_time = -1
let hi_time = -1
let lo_start = -1
let sar_start = -1
let hi_start = -1
meas tran clock_time when v(clk)=half rise=1
meas tran clock_rise trig v(clk) val=tenth rise=1 targ v(clk) val=ninety rise=1
meas tran current avg i(vmon) from=20n to=130n
meas tran lo_start find v(lo) at=$lo_from
meas tran lo_time when v(lo)=half fall=1 td=$lo_from
meas tran lo_trip find v(vctrl) at=lo_time
meas tran lo_ref find v(x1.vwl) at=lo_time
meas tran sar_start find v(lo) at=$hi_from
meas tran sar_time when v(lo)=half fall=1 td=$hi_from
meas tran sar_trip find v(vctrl) at=sar_time
meas tran sar_ref find v(x1.dac) at=sar_time
meas tran hi_start find v(hi) at=$hi_from
meas tran hi_time when v(hi)=half rise=1 td=$hi_from
meas tran hi_trip find v(vctrl) at=hi_time
meas tran hi_ref find v(x1.vwh) at=hi_time
let lag = v(vctrl) - v(vint)
meas tran kick_max max lag from=$kick_from to=$kick_to
meas tran kick_min min lag from=$kick_from to=$kick_to

* every comparator must start untripped and trip within its own ramp
if lo_start < half | lo_time < $lo_from | lo_time > $lo_to
  echo "error: monitor lo comparator did not trip within 40 mV of VWL"
  quit 1
end
if sar_start < half | sar_time < $hi_from | sar_time > $hi_to
  echo "error: monitor lo comparator did not trip within 40 mV of the DAC at code 63"
  quit 1
end
if hi_start > half | hi_time < $hi_from | hi_time > $hi_to
  echo "error: monitor hi comparator did not trip within 40 mV of VWH"
  quit 1
end

* trips land within 1 mV of the reference, the worst case for delay
let edge_lo = clock_time + 10n * floor((lo_time - clock_time) / 10n)
let edge_hi = clock_time + 10n * floor((hi_time - clock_time) / 10n)
let lo_delay_ns = 1e9 * (lo_time - edge_lo)
let hi_delay_ns = 1e9 * (hi_time - edge_hi)
let hi_offset_mv = 1000 * (hi_trip - hi_ref)
let lo_offset_mv = 1000 * (lo_trip - lo_ref)
let sar_offset_mv = 1000 * (sar_trip - sar_ref)
let hi_trip_mv = 1000 * hi_trip
let lo_trip_mv = 1000 * lo_trip
let kick_mv = 1000 * (kick_max - kick_min)
let power_mw = 1000 * current * $supply
echo "monitor_hi_offset_mv = $&hi_offset_mv"
echo "monitor_lo_offset_mv = $&lo_offset_mv"
echo "monitor_sar_offset_mv = $&sar_offset_mv"
echo "monitor_hi_trip_mv = $&hi_trip_mv"
echo "monitor_lo_trip_mv = $&lo_trip_mv"
echo "monitor_hi_delay_ns = $&hi_delay_ns"
echo "monitor_lo_delay_ns = $&lo_delay_ns"
echo "monitor_kickback_mv = $&kick_mv"
let clock_rise_ps = 1e12 * clock_rise
echo "monitor_power_mw = $&power_mw"
echo "monitor_clock_rise_ps = $&clock_rise_ps"
.endc
.end
