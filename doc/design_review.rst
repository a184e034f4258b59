Design review
=============

The plan was reviewed against the specification before any circuit was drawn, again by a second reading of the plan, and a third time after the first transistor loop, when the ring's supply mapping was revised. The landing with the drawn vco was read again and the revised plan reviewed a fourth time. Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it. A cover marked "to come" belongs to a part that is not built yet, and that part stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - With the first loop values, C2, the regulator pole and half a reference period of delay push peaking to 1.5 to 2.0 dB at the fast passive corner.
     - serious
     - 11 uA, 12 kOhm, 60 pF and 1.2 pF, sized with all three effects.
     - Rows loop_bandwidth and loop_peaking from the linear loop with C2, the regulator's resonant pair and half a reference period of delay, at every corner and N, with a test against the closed form of a type-II loop. The behavioural loop with these values settles from 1 ns (make loop-behavioural).
   * - R2
     - Standby clears rx_en, REFCLK stops, and WAKE waits in a synchroniser clocked by REFCLK.
     - serious
     - rx_en is set asynchronously by reset and WAKE, and the receiver holds REFCLK low until its amplifier has settled.
     - Receiver start-up gate and refrx_start_ns in the blocks bench. Logic bench cases standby_wake and reset_in_standby, whose REFCLK is stopped whenever rx_en is low.
   * - R3
     - At ss_105C_1v71 and ff_n40C_1v89 calibration fails on a ring that only just meets the range rows.
     - serious
     - Bands about 14 % apart with a 50 % span, corner targets of 540 and 1080 MHz, reachability judged at VWL, mid-window and VWH with the neighbouring band tried.
     - Rows ring_low, ring_high and band_overlap from the vco bench. Row calibration from the blocks bench at every corner, logic bench cases cold_start_tt, cold_start_ss, cold_start_ff and bands_miss.
   * - R4
     - One pump code per N leaves the loop gain 2.4 times high where ff_n40C_1v89 locks near VWL at N = 6.
     - serious
     - The pump code is set from the measured FB-count slope at the lock code.
     - Rows loop_bandwidth and loop_peaking at the lock point that kirlock_ctrl's calibration reaches around each corner's plant, at N = 6, 8 and 10. The pump setting has 5 bits (chargepump bench).
   * - R5
     - A 3-step search can leave only 7.7 % of headroom against 8 to 16 % of drift while heating.
     - serious
     - The band is kept on the side that the ring's measured drift moves toward mid-window.
     - vco_drift_pct in the blocks bench (present: +20 to +36 % from 25 to 105 C at fixed VCTRL, above the 8 to 16 % the review assumed). The search's side rule runs in every cold start of the logic bench. Rows ramp_tie, ramp_lock_drops and ramp_band_changes at every corner (kirlock_ctrl around the plant, 25 to 105 C).
   * - R6
     - The lock counter samples FB on the edge it counts, so windows read 15 or 17 at random.
     - serious
     - FB is counted on its falling edge, half a divided period from REFCLK, and windows accept a difference of one.
     - divider_duty_pct in the blocks bench. Logic bench case feedback_at_reference (1,000 cycles with FB rising from 450 ps before to 450 ps after REFCLK).
   * - R7
     - A lost reference leaves lock asserted while the pump drives VCTRL down and the ring stops.
     - serious
     - A counter in the FB domain clears lock and cp_en after four FB edges with no reference edge.
     - chargepump_leak_off_na, the pump's hold with EN low. Logic bench case lost_reference (lock and cp_en fall at the fourth FB edge, VCTRL moves 7.7 mV and then holds).
   * - R8
     - The standby conversion reads the low comparator, so lock drops and OOW rises during entry.
     - minor
     - The window check is frozen during conversion.
     - Logic bench case standby_entry.
   * - R9
     - A 1.30 V VWH left 0.41 V of headroom against a 0.4 V dropout at 1.71 V.
     - minor
     - VWH is 1.25 V and the regulator's dropout is at most 0.3 V with band 0's load.
     - vco_dropout_mv and vco_reg_error_mv in the blocks bench, and the supply row (present). The first cut misses the fix: at 1.71 V with band 0 and VCTRL at 1.25 V, VREG is 49 to 97 mV short (listed as vco_regulator).
   * - R10
     - The ripple budget allowed 0.8 mV on VREG where 30 ps allows 1.64 mV.
     - minor
     - The regulator is budgeted at -26 dB (18 ps) and 12 ps is left for direct paths from VDD.
     - Row supply_ripple from the supply bench, and vco_psrr_10mhz_db (present).
   * - R11
     - The jitter lines used a fixed high-pass corner instead of each source's own transfer.
     - minor
     - Each source goes through its own transfer in the noise integral.
     - Row jitter, with the blocks bench printing each source through its own transfer (pending at 27.3 ps, set by the regulator's noise).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A register write that changes N from 10 to 6 starts no band search, so 600 MHz needs VCTRL below VWL and lock never comes.
     - serious
     - Any register write that changes N clears lock, turns the pump off and starts calibration again.
     - Logic bench case ratio_change, and every cold start, which selects N through the register block.
   * - S2
     - With the pump dead and the ring 5 % fast, 16-cycle FB counts still agree within one, so lock is asserted on a free-running clock.
     - serious
     - Lock also requires REF and FB edges to agree within 0.5 ns throughout both windows, and the model's relock and ramp figures use the same rule.
     - Logic bench case free_running, in which no lock is asserted through 2,000 cycles. The relock and ramp rows run the same RTL.
   * - S3
     - A window taken from VDD moves VWH to 1.19 V at 1.71 V, and a stored code restores 13 % fast at 1.89 V.
     - serious
     - The monitor's string is fed by a current from the bias block, which is a reference voltage over a res_high_po resistor, so the taps are a resistor ratio times that voltage and do not follow VDD.
     - monitor_tap_line_mv (taps from a 10 uA sink) and monitor_bias_tap_line_mv and the tap drift over temperature (taps fed by the bias cell) in the blocks bench (present). With the bias cell the taps still move 13 mV from 1.71 to 1.89 V and 32 to 50 mV from -40 to 105 C, because the IBMON sink is not cascoded and the reference is a VGS. That error has no budget yet (open, listed).
   * - S4
     - A WAKE pulse during the standby conversion is lost, rx_en is cleared at the end of entry and the IP stays off.
     - serious
     - WAKE is latched in an asynchronously set flop that only a completed wake clears. It forces rx_en, and standby entry goes straight to wake when it is set.
     - Logic bench case wake_during_entry.
   * - S5
     - The relock budget assumes receiver and bias start-up times and a DAC precharge that no transistor bench measures.
     - minor
     - Bias and receiver start-up and the precharge error after 300 ns from a discharged C1 are measured on transistors at every corner, and feed the wake simulation.
     - bias_start_ns (86 to 124 ns), refrx_start_ns (40 to 51 ns) and monitor_precharge_err_mv (under 1.1 mV at 300 ns) in the blocks bench at every corner (present). The pump takes 0.6 to 0.8 us to reach its current after EN, so cp_en must rise at wake. Rows relock and relock_mismatch, kirlock_ctrl around the plant with these figures (the pump mirrors' start is still a figure from a run outside CI, listed).

Review of the revised ring and loop
-----------------------------------

After the first transistor loop failed to hold lock, the plan moved the ring to a compressed mapping, VREG = VR0 + 0.5 (VCTRL - VMID), made in a two-stage Miller regulator, with more ring capacitance, a pump transfer target, a synchronised divider reset and the two-run loop bench. The revised plan was reviewed again against the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R12
     - A schematic ring sized 5 % above 1030 MHz at ss_105C_1v71 gives about 864 MHz once extracted at 0.8 of its speed, so N = 10 cannot lock, and the pump code for the lower gain passes a 4-bit setting.
     - serious
     - 15 fF of estimated wire on each ring node, most of the node in the bank, band 0 at VWH of at least 1270 MHz at ss_105C_1v71 in the schematic, and a 5-bit pump setting.
     - ring_low, ring_high and band_overlap on the extracted vco at every corner (blocks bench): band 0 at VWH gives 1182 MHz at ss_105C_1v71, and the drawn ring keeps 0.915 of the schematic's speed in band 0.
   * - R13
     - cp_en rose only after 16 clean cycles while the pump's mirrors need 0.6 to 0.8 us, the divider's phase at closure was arbitrary, and the lock windows were not aligned with closure, so relock took 1.85 to 2.63 us.
     - serious
     - The pump's mirrors follow the bias and EN gates only its switches, the divider is held in reset through the precharge and released through its synchroniser, and the lock windows start at closure.
     - chargepump bench: VCTRL moves 0.001 mV at the PFD's edges with EN low, and the pump reaches its current 8.5 to 11.2 ns after EN (present). divider_reset bench: first FB edge on the third CLK edge at every release phase (present). Logic bench case standby_wake (wake to lock 1.17 us on the tt plant, with the divider's first FB edge two to three ring periods after its release, which is listed as closure_phase). Rows relock and relock_mismatch.
   * - R14
     - A ten-cycle run started where the behavioural ring ran at N times the reference walks 10 ps a cycle from a 0.1 % fit error, so its sign test fails on a healthy loop or passes by chance.
     - serious
     - A probe finds the VCTRL at which the loaded transistor vco runs at N times 100 MHz within 0.01 %, the run starts there with about 300 ps of offset, and each cycle's pump charge is judged against the error at that edge.
     - Loop bench, second run. Row model_agreement, the plant against the settling run from the same start.
   * - R15
     - The settling run stopped at 5 ps from zero while up to 10 ps of static offset is allowed, and still carried the 1 GHz clock through clkbuf.
     - serious
     - The error must stay within 5 ps of its own mean for 20 reference cycles, and ring and divider become one phase integrator that emits only FB and draws the ring's current from VREG.
     - Loop bench, first run, and its CPU time in the loop documentation (present).
   * - R16
     - -32 dB of 20 mV is 0.50 mV on VREG, 20 ps at 2.5 GHz/V, so the split left too little for the direct paths.
     - minor
     - -36 dB including the VR0 path, and the datasheet states that the locked loop shows about 20 % more than the bench.
     - Row supply_ripple, 21.6 to 22.0 ps in the CI run of commit 2686045, and vco_psrr_10mhz_db of the regulator bench, -40.9 to -44.1 dB with VCTRL through 1 kOhm (present). With VCTRL on the loop filter the quiet regulator gives about -33 dB (listed as regulator_psrr_loop).
   * - R17
     - The regulator noise line was under-counted.
     - minor
     - 6.5 nV/sqrt(Hz) at VREG from 0.1 to 30 MHz.
     - Row jitter with the per-source table. The regulator as first drawn gave about 68 nV/sqrt(Hz) and 27.1 ps, and the quiet regulator gives 17 to 20 nV/sqrt(Hz) from 1 to 10 MHz and 6.13 ps (present, see R20).
   * - R18
     - VR0 shared a tap with the clocked HI comparator, so kickback reached VREG.
     - minor
     - The regulator takes VR0 and VMID from a string of its own behind an RC filter.
     - vco_reference bench: VR0 moves 0 to 3 uV peak-to-peak with the comparators clocked (present). Row reference_spur (present).
   * - R19
     - With the drift positive at VREG 1.15 V, band 7 at VWL is fastest fast and hot, not at ff_n40C_1v89.
     - minor
     - Band 7 at VWL is sized against ff at 105 C and 1.71 V.
     - vco bench at the crossing ff, 105 C, 1.71 V: band 7 at VWL is 481 MHz against 540 MHz, and 518 MHz with VREG forced to 1.15 V (present, runs outside CI recorded in the datasheet). No CI row keeps the crossing yet (listed).

Review of the drawn vco and the regulator's noise
-------------------------------------------------

After the vco was drawn, its landing was read as a designer would read it: the jitter row recomputed, the regulator's noise traced device by device, the supply path extracted with resistance, the settling run and model comparison read against their waveforms, and the logic run through cases of its own and the stock flow. The plan then took limits on the regulator's own noise, a bypass of its filtered references while cp_en is low, a short supply path in the drawing, a settled-state lock test, a model comparison on the loop's dynamics, and repairs of the logic. The revised plan was reviewed again against the specification (R26 to R29).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R20
     - The regulator's 79, 68 and 77 nV/sqrt(Hz) at 1, 3 and 10 MHz and 281 nV/sqrt(Hz) at 100 kHz gave 26.7 ps of jitter, because the loop's zero at 221 kHz leaves only -6.6 dB of suppression at 1 MHz.
     - serious
     - Limits on VREG noise (20 nV/sqrt(Hz) from 1 to 10 MHz, 50 nV/sqrt(Hz) at 100 kHz, 6.5 ps), the mapping at 16 times its current, filtered references and tail bias, new compensation.
     - Row jitter and the regulator's noise, peaking and rejection at every corner in the blocks bench (present): jitter 7.00 ps at tt_025C_1v80 with 6.13 ps from the regulator (extracted vco); VREG noise 43.8, 19.9, 17.4 and 17.4 nV/sqrt(Hz) at 0.1, 1, 3 and 10 MHz; peaking 2.81, 3.06 and 3.48 dB at tt, ss and ff (the last two listed); rejection at 10 MHz -43.1, -40.9 and -44.1 dB with VCTRL through 1 kOhm, and about -33 dB with VCTRL on the loop filter (listed).
   * - R21
     - The settling run was judged locked while its mean of 17.75 ps still rose 0.138 ps a cycle with a 460 ns tail.
     - serious
     - Fit an offset plus one exponential, print the static phase offset (within 10 ps) and count the hold once the remaining tail is under 2 ps.
     - Present. The loop bench fits the last 60 reference cycles of the settling run with an offset plus one exponential and prints loop_settle_static_offset_ps, loop_settle_tail_ps and loop_settle_tail_ns, and locked needs the offset within 10 ps and the tail under 2 ps. The creep came from a static phase offset of 20 to 24 ps at tt and ss, which the loop approached on its slow pole: the PFD switched on the slow REF later than on the fast FB, and the pump's offset depended on the bias current. Both are fixed in the PFD and pump. Tests: a trajectory creeping 0.14 ps a cycle, one settling to 12.7 ps and one with a 5 ps tail each fail (tests of lock).
   * - R22
     - Started at the ring's frequency, the model comparison hid a 0.8 % static mapping difference and passed with the plant's pump current 25 % high.
     - serious
     - The plant's mapping is offset to the transistors' operating point and the offset printed, and the measure compares the dynamics so that 0.8 and 1.25 times the pump current fail.
     - Present. The plant's mapping is offset in VREG until it runs at the transistors' starting frequency, printed as loop_model_mapping_offset_pct, and model_error_pct compares the decay per reference cycle fitted to the settling run and to the ten all-transistor cycles. Test: the plant's pump current scaled by 0.8 and by 1.25 reads 20 to 40 % (tests of agreement).
   * - R23
     - 19.5 Ohm to the pass device, 18.4 plus 24.7 Ohm from it to the ring and 20.5 Ohm to VSS slowed the ring by 4 to 5 % and put 3 to 11 mV of the ring's own ripple on its supply, while signoff extracts capacitance only.
     - serious
     - Pass device, VREG tap and decoupling beside the ring, at most 3 Ohm a path, VREG sensed at the ring, and a recorded resistance extraction with a supply bench run on it.
     - Layout document (present): 0.94, 2.42 and 0.57 Ohm to the metal side of the devices' contacts, from a resistance extraction outside CI. The supply bench on that extraction was stopped unfinished (listed as supply_bench_rc).
   * - R24
     - A change of N written in standby was lost, standby was ignored after cal_fail, and the lock test's phase window of two delay cells spans 0.3 ns at the fast cell corner and 0.9 ns at the slow one.
     - serious
     - The request stays pending, standby is taken in every state, and the window stays within 0.35 to 0.7 ns at every library corner.
     - Present. A write of N or of the recalibrate bit is held pending through standby entry, standby and wake and runs when the wake's clean cycles end; standby is taken at closure or cal_fail, and after cal_fail it powers the blocks down. The phase window is a count of inverter taps measured against REFCLK at every calibration and wake: 0.381, 0.446 and 0.412 ns at ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95 (logic bench). Cases ratio_in_entry, ratio_in_standby, ratio_in_wake, standby_after_fail, and phase_transient and free_ring at each library corner. In the routed block the early side of the window is 0.338 ns at ss_100C_1v60 from 43 ps of skew between the REF and FB tap lines (listed as lock_phase_window), and feedback_at_reference is a listed miss.
   * - R25
     - Two configurations of eight workers each and the probes beside the settling run ran up to sixteen simulations on eight cores, each 1.8 to 2.2 times slower, for 55.9 minutes.
     - minor
     - Never more simulations than cores, and the loop bench's ring sweep stops at the band that calibration would choose.
     - The configurations run one after the other, the probes before the settling run, and the loop bench's vco bench stops at the first band below 1 GHz at mid-window (present). CI wall time in the CI document: 36.6 minutes in the CI run of commit 2686045 (listed as ci_wall_time, over the aim of 30).
   * - R26
     - Square-root scaling of the first regulator's noise to 16 times its current gives 19.8, 17.0 and 19.3 nV/sqrt(Hz), over an 18 nV/sqrt(Hz) limit.
     - minor
     - The limit is 20 nV/sqrt(Hz) with the regulator's 6.5 ps line, and the current may go higher.
     - Regulator noise figures of the blocks bench and the jitter row's regulator line (present).
   * - R27
     - A static difference of 0.2 % walks the phase 20 ps a cycle, about 100 ps by cycle 10, while 0.8 and 1.25 times the pump current move cycle 10 by only 33 ps.
     - serious
     - Offset the plant's mapping to the transistors' operating point, print the offset, and compare the fitted decay per cycle.
     - Present, with R22. loop_model_mapping_offset_pct and loop_model_step_mapping_offset_pct print the offset on the settling run and on the ten cycles.
   * - R28
     - Standby taken during calibration, or a change of N written in standby, left codes of another band or N, so wake closed the loop on them.
     - serious
     - A valid flag set only by a completed calibration at the current N, standby during calibration taken when it ends, and a wake without valid codes calibrates.
     - Present. A valid flag set only by a calibration that reaches closure, a standby during calibration taken at closure, and a wake without valid codes or with a request pending runs calibration with lock low. Cases standby_in_calibration, wake_without_codes, ratio_in_entry, ratio_in_standby, ratio_in_wake and standby_after_fail of the logic bench.
   * - R29
     - The two-window hold test passes a slow pole: the loop's own pole near 650 ns carries about 13 % of the start error with the opposite sign, so the test passed with 4.4 ps still to come.
     - serious
     - The exponential fit of R21, and a start error as small as 200 ps.
     - Present. The exponential fit of R21 and a start error of 200 ps, in a settling run of 3.0 us.
   * - R30
     - Through the stock flow the logic missed setup by 1.28 ns at 100 MHz at the slow corner through the lock-code product, the FB counter reached 209 MHz against a fastest FB near 290 MHz, the wake latch did not map to a cell, and ref_lost reached the status register unsynchronised.
     - serious
     - Sequence the product, a counter fast enough for the fastest FB, synchronised status, declared asynchronous clears and a mappable wake flop.
     - Present outside CI. The lock-code step takes one cycle an operation, the FB counter has no long carry, status reads the synchronised ref_lost, the asynchronous clears are declared, and the wake latch is the library's dfbbp flop. A stock-flow run recorded in the control logic chapter (section Timing closure) routed with no violation, with worst setup 0.68 ns and hold 0.22 ns at ss_100C_1v60 and setup 1.41 ns and hold 0.13 ns at ff_n40C_1v95. The flow rows are not built yet (listed as flow).

The review of the revised plan also found that 3 Ohm a path could still put too much of the ring's own ripple on its supply. The ripple row's 10 MHz path does not run through the ring's current, so the plan keeps 3 Ohm and adds the sensing at the ring and the recorded supply bench run on a resistance extraction.

Review of the CI time and the routed logic
------------------------------------------

CI took 50.4 minutes on eight cores with the settling run of 3.0 us, against the limit of 45, and the stock flow's 23 minutes on one thread did not fit beside it. Two revisions of the plan were reviewed against the specification. The first left the monitor's tap decoder out of the settling run and built the routed logic beside the two configurations on a core of its own (R31 to R35). The second, which replaced it, kept the decoder and gave every simulation a core token, ran the ten-cycle run beside the settling run, and took the logic's power from the routed netlist (R36 to R40).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R31
     - The specification lets the settling run make only the oscillator and the dividers behavioural, and a decoder replaced by one resistor is neither. A tap one off or code bits reversed would not show, because the DAC node drives nothing that is on.
     - serious
     - The decoder stays on transistors in the settling run. The time comes from running the ten-cycle run beside it instead (R36).
     - The settling deck instantiates the whole monitor (benches/loop_settle.sp).
   * - R32
     - The loop bench's power step read a VCD and a routed netlist that no rule ordered ahead of it, so it could find them missing, half written or left from an earlier landing.
     - serious
     - The loop bench makes its own VCD and asks for the route through the same lock as the flow bench. The route is marked done only once every file is written.
     - make logic-power, flow/build.tcl (the stamp is written last).
   * - R33
     - An RTL VCD read onto the routed netlist by name annotates nothing when the scope or the flops' names differ, and the figure still prints.
     - minor
     - The VCD takes the netlist's pin names, and the power fails unless every port and at least nine tenths of the flop outputs are annotated. The logic's share is printed on its own as a Liberty estimate.
     - flow/power.tcl prints flop_outputs_annotated and ports_annotated, and the loop bench prints loop_logic_power_mw beside power_mw.
   * - R34
     - A route judged current by file times alone survives a change of the flow's configuration, a tool or the platform, and a fault's copy could route again.
     - minor
     - The route's stamp hashes the RTL, the constraints, the flow's configuration, the tools' versions and the platform's files. No fault reruns a bench that needs the route.
     - flow/build.tcl. The planted faults rerun the logic bench, the divider recovery bench and the blocks bench's mismatch samples.
   * - R35
     - The plan's CPU budget (15 minutes a loop bench, CI near 30 minutes) contradicted its measured 31 to 37 minutes a loop bench.
     - minor
     - The budget is restated from the measured figures and the aim of 30 minutes is recorded as not reached.
     - Continuous integration document, and ci_wall_time in signoff/pending.
   * - R36
     - Tokens that cover only ngspice leave Icarus runs of the plant, OpenSTA, OpenROAD and signoff's own checks of the vco running beside eight token holders.
     - serious
     - Every CPU-bound program of the project takes a token. The vco's configuration runs with one worker inside one token, which covers signoff's own checks. The tokens sit at a fixed path, are counted from nproc or a cgroup quota, and ngspice runs on one thread.
     - benches/cores.py and its tests (no more holders than tokens, a waiting priority run keeps free tokens back, a second token in one thread fails, a child of a holder takes none). The divider recovery bench runs through the bench runner.
   * - R37
     - A requester that holds a token while it waits on the build lock can deadlock the flow, and a failed flow would run again for every requester.
     - serious
     - The lock is taken first and the stamp checked under it, and a token is taken only for the flow's own run. A failure is recorded under its stamp, so that later requesters fail at once with its log.
     - flow/build.tcl.
   * - R38
     - Without an order among waiters, the settling runs could start after most of the short decks and end near minute 47.
     - serious
     - The loop bench's runs up to the end of its settling run, and the flow, wait ahead of the other runs.
     - benches/cores.py (priority waiters), and the CI run's wall time in the continuous integration document.
   * - R39
     - The ten-cycle run's new start with VINT at VCTRL no longer checks the settling run's fitted integrator against the loaded ring.
     - minor
     - The gap between the settling run's final VCTRL and the probes' VCTRL, through the ring's gain, is printed.
     - loop_vctrl_gap_pct in the loop bench (-0.094, -0.158 and -0.035 % in the runs of commit 13fca89).
   * - R40
     - On two cores the work of about 270 CPU-minutes needs about 135 minutes, over CI's 120.
     - serious
     - None in this revision. The two-core figure is recorded and stands in signoff/pending.
     - ci_two_cores in signoff/pending.

Review of the built loop and of its revised plan
------------------------------------------------

The landed loop was read and run again: its analog netlists and benches, the judges of the loop bench and of the model, the specification against what was built, and a clean CI run. The plan was then revised for standby and wake, the model comparison and CI's CPU budget, and the revision was reviewed (R51 to R55). A cover marked "to come" belongs to a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R41
     - Woken from standby at the logic's own timing, the monitor's bias line settled about 0.45 us after WAKE and its taps about 1 us after it, while the precharge ran from 0.24 to 0.54 us, so VINT was left about 1.1 V short of its code at closure at every corner.
     - serious
     - The bias cell's core and IBMON, the monitor's string, its buffer's bias and its comparators' tails run in standby, for 0.174 mW at tt and 0.224 mW at ff, over the 0.2 mW stretch there. IBCP and IBREG are switched in their drains, and IBMON comes from its own filtered branch, so their switching does not reach the string.
     - The wake bench at every corner in CI, and make wake.
   * - R42
     - The bias cell's start was measured against toy loads, and no bench started the bias cell and the monitor together.
     - serious
     - The bias bench loads each output with its consumers' input devices, and the wake bench starts the bias cell, receiver, monitor, regulator and pump mirrors together from standby.
     - The bias bench and the wake bench.
   * - R43
     - The worst of five mismatch samples relocked one lock window from the limit, only tt was sampled, and the DAC buffer was never mismatched.
     - serious
     - An offset loop-back at standby entry, a closure trim of the wake's precharge, a pump code raised by half for 32 cycles after closure, and lock windows that restart at a phase miss. The samples relock in at most 1.02 us at tt in the CI run of commit 9260546. The buffer's mismatch in the samples and the worst sample's offsets at ss are to come.
     - relock_mismatch, and the logic bench cases relock_closure_error, boost_false_lock and standby_loopback. To come for the buffer and for ss.
   * - R44
     - The monitor's benches fed IB from an ideal 10 uA, which put the code-40 target at 1285 mV at ss where the bias-fed string has it near 1081 mV.
     - serious
     - The monitor's benches take IB from the bias cell and wake the monitor from standby.
     - The monitor and precharge benches.
   * - R45
     - The model comparison passed a plant with the filter resistor 20 % high, and its first measure alone passed the pump at 0.8 and 1.25 times.
     - serious
     - The error is the largest of the largest gap, the ratio of decay rates and the ratio of the slow tails' time constants, and an undecided fit fails its measure. Each of the pump, the resistor and C1 at 0.8 and 1.25 times fails.
     - The six scaled-plant tests of the model comparison. On the transistor runs the tail cannot be decided yet, so model_agreement stands in signoff/pending.
   * - R46
     - The ten cycles always started with FB late and judged no charge size, so a pump at half its current or with a dead down half passed.
     - serious
     - Two ten-cycle runs, from FB 300 ps late and 300 ps early, and in every cycle a charge within 25 % of Icp times the error less the static offset wherever the error exceeds 30 ps.
     - The loop bench's ten-cycle figures at every corner, and tests with a half-current pump and a dead down half.
   * - R47
     - The all-transistor loop settled some 25 ps from the settling run at tt and ss and undershot far more after the start.
     - serious
     - Traced to the bank's floating bottom plates, which make the ring speed up for microseconds after it starts (Design failures). The bank of switched MOS capacitors must give every plate a defined voltage. To come.
     - make loop-full at every corner, recorded in the loop document. To come with the bank.
   * - R48
     - The temperature row was judged on a 200 us ramp, described as a bound although the 10 ms run at tt gave the larger error.
     - serious
     - make ramp runs the specification's 10 ms ramp at every corner. It costs about 11.5 CPU-minutes a corner, so CI keeps the 200 us ramp, no comment calls it a bound, and the substitution stands in signoff/pending.
     - make ramp on the tree of commit b2c35a4 (9.0, 33.0 and 2.0 ps at tt, ss and ff, no drop, no band change), and ramp_substitution in signoff/pending.
   * - R49
     - In the settling run the output-cycle count is the phase integrator's own, so it holds by construction.
     - minor
     - The count is judged on the transistor divider in both ten-cycle runs and in make loop-full, and the documents do not call the settling run's count a check.
     - The ten-cycle runs' counts.
   * - R50
     - The bank is built from cap_mim_m3_1 capacitors behind NMOS switches, not the specification's switched MOS capacitors.
     - serious
     - To come: a bank of MOS capacitors, drawn again, with range, overlap and drift measured again on the extraction.
     - To come.
   * - R51
     - The relock budget allowed 0.1 to 0.3 us for a tail that stays outside the phase window for about 0.6 us, and the lock windows' fixed boundaries added one more window.
     - serious
     - Lock windows restart at a phase miss, and the closure error is cut by the loop-back and the trim. A raised loop gain does not shorten the filter zero's tail, and a closure error of 2.4 % still needs 1.86 to 2.5 us on the tt plant (Design failures), so the budget's settling line stands in signoff/pending.
     - relock and relock_mismatch, and relock_closure_budget in signoff/pending.
   * - R52
     - The first three-part measure rested on a tail fitted over ten cycles, where there is none.
     - serious
     - Decay rates fitted cycle by cycle over the ten cycles, and the tail fitted from 0.4 us to the end of the settling run, each failing above 1 % of standard error.
     - The scaled-plant tests of the model comparison.
   * - R53
     - Forcing the monitor's bias line at wake is not enough, because its taps lag the line by over 0.5 us.
     - serious
     - The bias and the string run in standby (R41).
     - The wake bench's tap errors at the start of the precharge.
   * - R54
     - The ten cycles started with VCTRL from the probe and VINT from the settling run, so C2 moved the tenth cycle's error by up to 100 ps.
     - minor
     - Both ten-cycle runs start with VINT at the probed VCTRL, and their difference is printed and held within 0.1 mV.
     - The loop bench's loop_step_late_vint_offset_mv and loop_step_early_vint_offset_mv.
   * - R55
     - The CPU budget in one-core minutes of an unnamed machine did not fit two cores.
     - serious
     - Budgets in CPU-minutes of the slower machine, 200 in all. The blocks bench runs a corner's decks side by side as soon as the figures that each takes are in. Every CI time is recorded with its ngspice CPU-minutes and the tt settling run's CPU.
     - The continuous integration document, and ci_cpu_budget and ci_two_cores in signoff/pending.
