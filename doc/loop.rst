Closed loop
===========

The loop multiplies REFCLK by N through the PFD, the current-steering pump, a series R-C filter with a ripple capacitor, and the regulated ring. The plan's values are 11 uA of pump current at N = 10 with a ring gain of 1.15 GHz/V, R = 12 kOhm, C1 = 60 pF and C2 = 1.2 pF. Calibration sets the pump code from the ring's measured gain, so the loop gain Icp Kvco / N is what is held, not the current. The benches take the code as 11 uA times 1.15 GHz/V over Kvco at 1 GHz, where Kvco is the slope of the quadratic through the band's points at VWL, mid-window and VWH.

Two-run loop bench
------------------

The all-transistor settling run took 57 to 60 minutes a corner on one core in the first cut, so the loop bench (`make loop`, and the loop bench of signoff) uses the two runs that the specification allows above 30 minutes. Both runs start from the figures of the receiver, filter, monitor-bias, vco and ring benches at the same corner. The reference reaches the receiver at 200 mV differential, the level at which the receiver bench measures its delay.

1. The settling run (benches/loop_settle.sp) keeps bias, refrx, pfd, chargepump, loopfilter, the vco's regulator (vco_reg) and monitor on transistors. The ring with its restorer and the divider are replaced by one phase integrator fitted to the ring bench at the corner: a cubic of frequency and a quadratic of current in VREG, from nine points of the lock band with VREG forced from 1.15 to 1.35 V. It draws that current from VREG and emits only FB, through 500 Ohm and the FB wire. VCTRL is preset where the fit runs at 1 GHz, through the regulator's measured mapping, and the preset is then corrected once by the VREG that a 60 ns run of the same deck with the pump off holds. The extracted regulator on the fit's steady current sits 0.3 to 7.4 mV of VREG away from the vco bench's mapping, which is read with the ring's pulsed current, and a preset that far off left a slow tail that had not settled by 2.4 us at ss_105C_1v71. The first FB edge comes 200 ps after the first REFCLK edge, which is enough to show the loop's response while the slow pole of the filter's zero, which carries part of the start error with the opposite sign, decays within the run. The run lasts 3.0 us with trtol = 1 and a 200 ps step ceiling. Shorter runs were judged on their first 2.1, 2.6 and 2.8 us outside CI (schematic runs at the three corners, and the loop bench of signoff sim on the extracted vco at ss_105C_1v71), and in each of them the fit of one corner or another still saw the error move 1.5 to 1.8 ps over its last 60 cycles. The error wanders by about 1 ps over a few hundred nanoseconds even once it has settled, so the fit needs the slow pole well decayed to tell its tail from that wander. It holds when the REF-to-FB error has stayed within 5 ps of its own mean for 20 reference cycles, with exactly N of the integrator's cycles in each. A slow tail can pass that test while the phase still creeps, so an offset plus one exponential is also fitted to the last 60 reference cycles. The fitted offset is the static phase offset, which must be within 10 ps, and the part of the exponential still to come after the last cycle must be under 2 ps (loop_settle_static_offset_ps, loop_settle_tail_ps, and the time constant as loop_settle_tail_ns). The time constant may lie between one reference cycle and twice the window's span (1.18 us). A fit that does not converge, a run shorter than the window, or a fit held at the longest time constant while the error still moves by more than twice the fit's residual noise leaves the run unlocked, and the bench prints the reason.
2. The ten-cycle runs (benches/loop.sp) have every block on transistors. Probe runs of the loaded vco and divider with VCTRL held on the filter (benches/loop_probe.sp) move VCTRL by secant steps from the vco bench's 1 GHz point until the ring runs at 1 GHz within 0.01 %, at most five probes. The vco bench that the loop bench runs first stops its band sweep at the first band whose mid-window frequency is below 1 GHz, since the lock band is that band or the one before it, and the plant of the model comparison takes the slower bands' curves from the committed parameter set. The whole loop then starts there twice, with VINT at VCTRL, once with the first REFCLK edge 300 ps ahead of the first FB edge after the divider's reset and once 300 ps behind it, so that each half of the pump corrects on transistors. VINT less VCTRL 1 ns before the first reference edge is printed and must be within 0.1 mV. Each run must show exactly N output edges in each of ten reference cycles, and after each reference edge a net charge into the filter whose sign reduces the error measured at that edge and, wherever the error exceeds 30 ps, whose size lies within 25 % of Icp times the error less the settling run's static offset. The charge is C1 times the change of VINT plus the capacitance at VCTRL times the change of VCTRL, read 1 ns ahead of successive edges. VCTRL carries the regulator's inputs, the pump's output and wire besides C2 (1.57 to 1.76 pF in all), so that capacitance is taken from VCTRL's relaxation toward VINT between the pump's pulses in the same run. Icp is the pump bench's current at the code, scaled by the bias cell's IBCP at the corner, and the pump and bias decks run beside the settling run for it. The probes, both ten-cycle runs and those decks go beside the settling run, each on a core token of its own.

locked is 1 only when the settling run and both ten-cycle runs hold. The reference spur comes from the settling run's held cycles, as the periodic part of the integrator's phase, and power from the supply current of the ten-cycle run that starts with FB late, plus the logic's power (loop_logic_power_mw), which `make logic-power` measures on the routed kirlock_ctrl with its parasitics, at the Liberty corner nearest the loop's corner, with the activity of five microseconds of the logic bench's locked case at N = 10. That figure is a Liberty estimate on the routed netlist, and power_mw is the sum of the two. The bench also prints loop_vctrl_gap_pct, the gap between the settling run's final VCTRL and the probes' VCTRL, through the ring's gain, as a check of the fitted integrator against the loaded transistor ring (-0.094, -0.159 and -0.036 % at tt, ss and ff in the CI run of commit 9260546). Like the plant's mapping offset, it is printed and not judged.

Results
-------

The loop bench of the CI run of commit 9260546 (extracted vco, other blocks schematic, settling run of 3.0 us from 200 ps, two ten-cycle runs beside it from VINT at VCTRL) gave these figures. Every corner is locked under the fitted test, and both ten-cycle runs at every corner show 10 output cycles and a charge of the right sign and size in every cycle. The model comparison's slow-tail fit and the ten cycles' decay fits are not decided (standard errors above 1 %), so model_error_pct is not printed, and the row stands in signoff/pending (Design failures, judges of the closed loop).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Band, pump code, Kvco at 1 GHz (MHz/V)
     - 1, 12, 1041
     - 0, 13, 946
     - 2, 11, 1200
   * - Pump's up and down current at the code (uA)
     - 11.70, 11.68
     - 10.28, 10.41
     - 13.08, 13.05
   * - Settling run from (ps), held within 5 ps from (ns), held cycles
     - 225.7, 1101, 190
     - 219.2, 821, 218
     - 223.7, 871, 213
   * - Static phase offset, remaining tail, time constant of the fit
     - 2.71 ps, -0.11 ps, 488 ns
     - 5.57 ps, -0.07 ps, 1180 ns
     - -3.58 ps, 0.00 ps, 68 ns
   * - Ten-cycle run from FB late, from and to (ps), worst charge size error (%)
     - 306.5 to 52.9, 13.4
     - 301.6 to 66.5, 6.0
     - 306.3 to 43.6, 10.9
   * - Ten-cycle run from FB early, from and to (ps), worst charge size error (%)
     - -292.4 to -76.8, 16.7
     - -298.4 to -96.5, 5.9
     - -294.2 to -54.2, 11.9
   * - Capacitance at VCTRL from its relaxation, late and early runs (pF)
     - 1.616, 1.571
     - 1.733, 1.757
     - 1.494, 1.405
   * - Probed ring frequency (MHz)
     - 1000.0238
     - 999.9936
     - 999.9745
   * - Plant's mapping offset, settling run and ten cycles (%)
     - -0.028, -0.120
     - 0.108, -0.052
     - -0.016, -0.055
   * - Model comparison on the settling run: largest gap, decay ratio, slow tail (%)
     - 2.34, 1.54, 17.4 (undecided)
     - 7.20, 10.28 (undecided), 33.0 (undecided)
     - 2.61, 4.46, 37.4 (undecided)
   * - Slow tail's time constant, transistors and plant (ns)
     - 532, 625
     - 633, 842
     - 325, 446
   * - Model comparison on the ten cycles, late and early runs, decay ratio (%)
     - 2.79, 3.54 (both undecided)
     - 1.93, 6.85 (both undecided)
     - 2.90, 7.17 (both undecided)
   * - VINT less VCTRL at the end of the settling run (mV), gap of the settling run's VCTRL to the probes' (%)
     - 0.022, -0.094
     - 0.049, -0.159
     - 0.018, -0.036
   * - Reference spur of the held cycles (dBc)
     - -72.3
     - -80.0
     - -65.8
   * - Power of the blocks in the late ten-cycle run, of the logic on its route, and power_mw (mW)
     - 8.74, 1.32, 10.06
     - 7.08, 1.05, 8.13
     - 10.78, 1.53, 12.31
   * - CPU of the settling run with its preset run, and of the late and early ten-cycle runs (min)
     - 10.8, 1.8, 2.4
     - 11.7, 1.9, 1.8
     - 10.0, 2.6, 2.6

The transistors' slow tail is 15 to 27 % shorter than the plant's at every corner, and its fit does not settle on one exponential, because the ring speeds up for microseconds after it starts (Design failures, static phase offset of the all-transistor loop).

In the CI run of commit 2686045, with the PFD and pump before the offset was removed and a settling run of 2.1 us from 1 ns, the mean of the last 20 cycles was 14.48, 15.22 and 11.64 ps at tt, ss and ff, and an offset fitted afterwards to those runs gave 21.2, about 28 and 12.3 ps.

Results of the loop bench in the run of .ci/run on a clean clone of commit ba27bc4 (schematic, first regulator). The run of commit d90e59d printed the same figures, apart from CPU time:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Band and pump code
     - 1, code 12
     - 0, code 13
     - 2, code 10
   * - Kvco at 1 GHz (vco bench)
     - 1095 MHz/V
     - 975 MHz/V
     - 1284 MHz/V
   * - Settling run, initial error
     - 962 ps
     - 1098 ps
     - 942 ps
   * - Settling run, held within 5 ps of its mean from
     - 2061 ns
     - 2051 ns
     - 1911 ns
   * - Settling run, static phase error (mean of the held cycles)
     - 8.3 ps
     - 38.4 ps
     - 9.4 ps
   * - Settling run, cycles held by 2.4 us
     - 34
     - 35
     - 49
   * - Ring at the probed VCTRL
     - 999.904 MHz at 1.01304 V
     - 1000.007 MHz at 0.97528 V
     - 999.990 MHz at 1.01147 V
   * - Ten-cycle run, error at the first and tenth edge
     - 303 ps, 79 ps
     - 305 ps, 170 ps
     - 303 ps, 58 ps
   * - Ten-cycle run, N output edges and correcting charge in every cycle
     - yes
     - yes
     - yes
   * - locked
     - 1
     - 1
     - 1
   * - Reference spur, settling run's held cycles
     - -68.3 dBc
     - -95.7 dBc
     - -61.9 dBc
   * - Supply power of the blocks, ten-cycle run
     - 3.44 mW
     - 2.87 mW
     - 4.11 mW

Runs of the same bench outside signoff with a 3 us settling run held from 2351, 2581 and 1981 ns at static errors of 14.0, 30.1 and 11.0 ps, so the static error of the settling run moves by several picoseconds with the length of the held window, as the error still creeps by a few tenths of a picosecond a cycle.

The static phase error of the settling run is larger than the pump's own offset (6.7, 1.1 and 13.0 ps in the transfer bench at the same codes), so the rest comes from the REF and FB paths into the PFD, whose edges differ. The ten-cycle run corrects more slowly than the plan's nominal trajectory (300 ps to about 45 ps in ten cycles), most of all at ss_105C_1v71. The regulator's response to a 10 mV step of VCTRL settles with a slow tail (the ten-millivolt slope read half the window's slope at ss), so the ring's gain seen within a reference cycle is lower than its static gain. The plant agrees with the settling run within 2.0 to 2.4 % (model_error_pct, described under Loop model), but it is not yet compared with this ten-cycle trajectory, which stays listed as ten_cycle_decay.

No loop deck uses device bypass. The chargepump swap into the behavioural loop (`make loop-swaps`, tt_025C_1v80, 2.5 us from 1 ns, the first-cut pump at code 3) settled at -21.6 ps with 12.1 ps peak-to-peak over its last 60 cycles with bypass on, and at -9.9 ps with 5.9 ps peak-to-peak with bypass off, so bypass moved the pump's charge from cycle to cycle as the review found.

All-transistor settling run
---------------------------

`make loop-full CORNER=...` runs every block on transistors from the settling run's phase error for 3.2 us with a 20 ps step, after the same probes, and judges it by the settling run's lock test. It is not part of CI. At the tree of commit 11d9480 it settled to -21.0 ps at tt_025C_1v80 and to about -22 ps with a tail still running at ss_105C_1v71, against +3.66 and +5.36 ps in the settling runs, and agreed within 0.2 ps at ff_n40C_1v89. The cause, the bank's floating bottom plates, is described in the design failures document, and the gap stands in signoff/pending. Run at the three corners on the netlists of the CI run of commit 9260546 beside the three wake runs, the six simulations of about 4 GB each exhausted the machine's 24 GB, the kernel stopped the run at ss after 32 minutes, and the runs at tt and ff were stopped so that the wake runs could finish, so this tree has no record of its own yet.

Wake on transistors
-------------------

`make wake` runs the whole loop on transistors (the deck benches/wake_loop.sp, with the extracted vco and every other block's schematic from the last signoff run) from the standby state through WAKE to lock at every corner. The enables, the codes, DRIVE and the pump code's raised first 32 cycles come from sources through kit cells at the logic's own timing, counted from the first clean REFCLK edge that a first short run finds. VINT and VCTRL start at 0 V, the band and pump code are those of the 1 GHz lock point, and the precharge code is the code nearest the probed lock voltage less the logic's closure trim. Lock is taken where the lock detector's rule would assert it on the transistor edges, 32 consecutive reference edges with one FB edge each within a phase window of 0.35 ns, the narrowest the logic's taps may give, after four warm-up edges. The results below come from the netlists of the CI run of commit 9260546, run on eight cores after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - First clean REFCLK edge, closure after WAKE (ns)
     - 43.6, 534.1
     - 43.8, 534.3
     - 43.5, 534.0
   * - Stored code, precharge code, pump code
     - 38, 38, 12
     - 37, 36, 13
     - 33, 33, 11
   * - VINT less the precharge code's tap at closure (mV)
     - -0.90
     - -1.63
     - -0.52
   * - Wake to lock, transistors (us)
     - 1.714
     - 1.714
     - 1.594
   * - Relock at N = 10 on the plant of the same CI run (us)
     - 1.01
     - 1.00
     - 1.01
   * - CPU (min)
     - 40.4
     - 38.3
     - 41.7

Every corner locks within the relock limit on transistors alone, with the monitor ready for the precharge and VINT within 1.7 mV of its code at closure. The transistor loop takes 0.58 to 0.71 us longer than the plant, which is more than the plan's 0.16 us and stands in signoff/pending. At tt the first FB edge after closure came 3.3 ns after its reference edge, as the divider's synchroniser puts it, and the error swung through -4.5 ns and slipped a cycle before it pulled in from about 1.3 us after WAKE, where the plant pulls in without a slip.

CPU time
--------

The loop bench of the CI run of commit 9260546 took 20.3, 20.0 and 20.8 minutes of ngspice CPU at tt, ss and ff, with eight simulations sharing the machine's eight cores for most of the run. The settling run with its preset run took 10.0 to 11.7 of them, the two ten-cycle runs 3.6 to 5.2, and the decks ahead of them (receiver, filter, monitor bias, the vco bench up to the lock band, the ring bench, and the pump and bias decks for Icp) the rest. The bench misses the plan's 15 minutes a corner, and the miss is listed in signoff/pending. About two fifths of every settling step goes to the monitor. The first cut's all-transistor settling run of 3.2 us took 57 to 60 minutes with device bypass.

Behavioural loop
----------------

benches/loop_behavioural.sp closes the loop on ideal blocks with the plan's values: an XSPICE tristate PFD with a 150 ps reset, an ideal pump, the filter, a 30 MHz regulator pole and a ring whose phase is integrated from its control voltage. It starts with FB 1 ns behind REF and VCTRL at the lock point. It is a design aid and is never part of sign-off. From 995 ps it settled within 5 ps of its final value after 2.02 us, at -3.5 ps, and held for 98 reference cycles. The phase error falls through zero within 300 ns and undershoots to about -100 ps. The rest is the slow tail of the filter zero at 221 kHz, whose 720 ns time constant sets the settling time to 5 ps.

The lock transient below is drawn from the loop bench of the CI run of commit 9260546 at tt_025C_1v80 (extracted vco, other blocks schematic): the settling run with the tail that the lock test fits, and the ten cycles on transistors. Its all-transistor panel is empty, because make loop-full was not run on this netlist.

.. image:: lock_transient.png
