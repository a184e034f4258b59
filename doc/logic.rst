Control logic
=============

kirlock_ctrl is synthesisable SystemVerilog for sky130_fd_sc_hd, clocked by REFCLK at 100 MHz. It calibrates the band, the pump code and the DAC code of the analog macro, closes the loop, detects lock and loss of lock, and runs the standby conversion and the wake sequence. The RTL is in ``rtl/`` and reads in Icarus (``-g2012``) and in Yosys (``read_slang``).

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - kirlock_ctrl.sv
     - sequencer, FB count windows, wake latch, output enables
   * - kirlock_regs.sv
     - register block
   * - kirlock_lock.sv
     - lock and out-of-window detector
   * - kirlock_fb_count.sv
     - FB counter in FB's domain, read across as Gray code
   * - kirlock_phase.sv
     - REF-to-FB phase window, its two tapped lines and the ring that sets its tap count
   * - kirlock_watchdog.sv
     - lost-reference watchdog in FB's domain
   * - kirlock_divide.sv
     - rounded restoring divider for the lock and pump codes
   * - kirlock_sync.sv
     - two-flop synchronisers, the reset synchroniser and the wake flop (sky130_fd_sc_hd__dfbbp_1)
   * - kirlock_delay.sv
     - library cells of the phase window (sky130_fd_sc_hd__inv_1, nand2_1 and clkbuf_4), with simulation delays taken from plusargs

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - REFCLK from the receiver
   * - rst_n
     - in
     - reset, asserted asynchronously and released on the second REFCLK edge
   * - fb_clk
     - in
     - divider output
   * - cmp_hi, cmp_lo
     - in
     - monitor comparators, clocked by REFCLK in the macro
   * - standby
     - in
     - standby request, latched on its rising edge and kept until it is taken
   * - wake
     - in
     - asynchronous wake pulse
   * - reg_addr[2:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]
     - bus
     - register block, written on REFCLK's rising edge, read combinationally
   * - band[2:0], nsel[1:0], icp[4:0], dac_code[5:0]
     - out
     - codes of the macro
   * - rx_en, vco_en, cp_en, mon_en
     - out
     - block enables
   * - dac_drive, sar_sel, div_rst_n
     - out
     - DAC onto VINT, low comparator against the DAC, divider reset
   * - lock, oow, cal_fail
     - out
     - status

The register map is in the datasheet.

Clocking and reset
------------------

REFCLK exists only while the receiver runs, so rx_en comes from a flop that reset sets asynchronously, ORed with the wake latch. The receiver holds REFCLK low until its own start-up has passed, so the logic sees no runt pulse. The comparators and the standby request enter through two-flop synchronisers. The sequencer waits 16 clean REFCLK cycles after reset and after wake before it changes a code.

FB is counted on its falling edge in its own domain and read across as Gray code, because its rising edge lines up with REFCLK in lock and the falling edge is half a divided period away at every N. The band search can drive FB as fast as band 0 at VWH over N = 6 (290 MHz on the ff plant), so the counter carries no long carry chain between two FB edges. Its two low bits count every edge, and the ten upper bits move only on every fourth edge, from two five-bit halves that are incremented a cycle ahead into registers. The wrap of the low bits is also decoded a cycle ahead. The Gray code is formed from the next count and registered, so exactly one bit changes at each FB edge.

The wake latch is a library flop with asynchronous set and reset (sky130_fd_sc_hd__dfbbp_1). WAKE sets it and reset clears it. The cell lets its set win, so the set is gated by the reset. The status register reads lock through the synchronised copy of the watchdog's output, while the lock and cp_en ports are cleared by the watchdog directly.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Cycles
   * - 0
     - START
     - clean cycles after reset
     - 16
   * - 1
     - POWER
     - vco, monitor and divider on, DAC holds VINT at code 32, phase window calibrated
     - 30
   * - 2
     - SEARCH
     - three band trials, each 16 cycles of settling and 64 of counting
     - 240
   * - 3
     - POINTS
     - counts at codes 0, 32 and 63, each 32 cycles of settling and 256 of counting
     - 864, twice with the neighbouring band
   * - 14
     - CHECK
     - target against the three counts, segment chosen
     - 1
   * - 4
     - SOLVE
     - segment differences, then the lock code and the pump code by division
     - 38
   * - 5
     - PRECHARGE
     - DAC drives VINT to the lock code, or after a wake to the stored code less the closure trim, divider held in reset, pump off
     - 30
   * - 6
     - CLOSE
     - DAC released, divider released, cp_en raised, pump code raised by half for 32 cycles
     - 1
   * - 7
     - RUN
     - loop closed, lock detection
     -
   * - 8
     - FAIL
     - cal_fail set, pump off, DAC at code 32
     -
   * - 9
     - CONVERT
     - standby conversion, six bits
     - 36
   * - 15
     - LOOPBACK
     - pump off, DAC drives the converted code onto VINT, released, converted again
     - 68
   * - 10
     - OFF
     - pump, vco and monitor off, divider held
     - 1
   * - 11
     - SLEEP
     - receiver off, REFCLK stopped
     -
   * - 12
     - WAKE
     - clean cycles after REFCLK returns, phase window calibrated
     - 16
   * - 13
     - RELOCK
     - pump off and divider held after a lost reference
     - 4

Calibration
-----------

Calibration runs after reset, after a write to the control register that changes N, and on a write of its recalibrate bit. Lock is cleared and the pump is turned off first. The DAC holds VINT at mid-window (code 32) and a binary search counts FB over 64 reference cycles for band trials 4, 2 or 6, and then the last bit, keeping the slowest band whose count reaches 64. Because the ring runs faster when hot at the typical and slow corners, the band one step slower is then taken (control bit heat_faster, set after reset), which puts the lock point above mid-window, where heating moves it toward the middle.

The chosen band is counted over 256 cycles with VINT at code 0 (VWL), 32 and 63 (VWH). If the count at VWH is below 256 the next faster band is tried, and if the count at VWL is above 256 the next slower one. If the target is still outside, or the counts do not rise with the code, cal_fail is set and the loop stays open. The lock code is interpolated in the segment that holds the target, and the pump code is the pump gain register (in quarter units) times the segment's codes over four times its count difference, rounded and held between 1 and 31. Because the count difference goes as Kvco / N, this keeps Icp Kvco / N at the value of 11 uA at 1.15 GHz/V and N = 10. The segments span 32 and 31 codes, so each product is a shift, less the operand for the upper segment. The segment, its differences, each product and each division take cycles of their own, so no arithmetic path spans more than one subtraction. The DAC then drives VINT to the lock code for 300 ns with the divider held in reset.

At closure the DAC is released, and on the same REFCLK edge the divider is released and cp_en is raised. The divider's synchroniser puts its first FB edge two to three ring periods after the release (2 to 3 ns at N = 10, 3.3 to 5 ns at N = 6). Note that FB must never arrive ahead of the reference edge at closure: the PFD's UP output has been set by every reference edge while the divider was held, so an early FB edge would be paired with the previous reference edge and read as almost a whole period of lag. Releasing on the reference edge keeps FB late and the first correction in the right direction.

A write of N or of the recalibrate bit sets a pending request. The request starts calibration at once in every state but CONVERT, OFF, SLEEP and WAKE. In those it waits, and it is taken at the end of the wake's clean cycles. The band, pump and DAC codes carry a valid flag. Only a calibration that reaches closure sets it, and a write of N or of the recalibrate bit, the start of a calibration and cal_fail clear it. Note that nsel follows the control register at once, so a change of N during standby entry reaches the divider before the conversion ends and the stored code is then not used.

Lock detection
--------------

The lock detector starts four cycles after closure, when its synchronised inputs reach the first closed-loop edges, and works in windows of 16 reference cycles. A window passes when its FB count is 15 to 17, REF and FB agree within the phase window at every reference edge, and neither comparator reads outside the control window. Lock is asserted at the end of the second passing window in a row. A reference edge outside the phase window restarts the window count on that edge, so the first window starts at the first edge back inside the phase window and lock comes exactly 32 edges after the last miss. Lock drops at a failing window, at any reference edge outside the phase window, or on two out-of-window samples in a row. oow follows the comparators while the loop is closed. The detector is held off while a recalibration request is pending and while the phase window is being calibrated. The band is written only by calibration, so it never changes while locked.

The phase window has two limits. A 0.3 ns phase transient must not drop lock, so each side must be wider than 0.3 ns with some margin. A free-running ring 0.3 % off frequency walks 30 ps a reference cycle and must not stay inside the window for the 32 edges of two windows, so each side must stay below about 0.48 ns. A fixed chain of library cells cannot meet both, because its delay at ss_100C_1v60 is about 2.7 times that at ff_n40C_1v95. The window is therefore a number of taps of an inverter line, and that number is counted against REFCLK at every calibration and every wake.

REF and FB each pass one head buffer (clkbuf_4) and then a line of 16 inv_1 cells. The REF head clocks 16 flops that sample the FB line's taps, and the FB head clocks 16 flops that sample the REF line's taps, so the heads cancel. FB is early when its tap k is already high at REF's edge, and late when REF's tap k is already high at FB's edge. Odd taps are inverted, which the selection undoes. Each result passes two more flops into REFCLK's domain, and the phase is good when neither is set. Together the two checks cover every phase outside the window for duty cycles near 50 %.

A ring of the same inverters and one nand2_1 runs for 35 REFCLK cycles and is counted by a ten-bit ripple counter, which is read only once the ring has stopped. The tap count is that count over 32, rounded and held between 2 and 15. A line tap drives a sampling flop as well as the next inverter, so it is about a third slower than a ring stage, and the 35 cycles allow for that. With the delays of the Liberty tables (next inverter, sampling flop and 1.5 fF of wire on each tap) the logic bench gives:

.. list-table::
   :header-rows: 1

   * - Library corner
     - Ring count
     - Taps
     - Window (ns)
   * - ss_100C_1v60
     - 138
     - 4
     - 0.381
   * - tt_025C_1v80
     - 242
     - 8
     - 0.446
   * - ff_n40C_1v95
     - 364
     - 11
     - 0.412

The table counts the cell delays only. The sampling flops' setup time widens both sides alike, and a skew between REF and FB at the two heads narrows one side and widens the other. Neither is in the logic bench, and the skew of the routed block is given under Timing closure.

A watchdog in FB's domain arms while cp_en is high. It samples a REFCLK toggle on FB's falling edge and then on two rising edges, and clears lock and cp_en asynchronously at the fourth FB edge after a missing reference edge, so that VCTRL is held on C1. When REFCLK returns the sequencer holds the divider for four cycles, closes the loop again and restarts the lock windows. Any other loss of lock leaves the loop closed with its band, pump and DAC codes. Lock returns through new windows if the loop recovers, and otherwise the host writes the recalibrate bit.

Standby and wake
----------------

A rising edge on standby sets a request that is kept until it is taken. It is taken once the loop is closed. A request that arrives during calibration therefore waits for closure, or for cal_fail. From closure, the lock detector is frozen, sar_sel points the low comparator at the DAC, and six trials of six cycles each find the highest code whose tap lies below VCTRL. The loop is then opened for an offset loop-back. The DAC drives the converted code onto VINT for 30 cycles and is released, and a second conversion reads it back through the same buffer, release step and comparator that the wake's precharge and the first conversion pass through. The stored code is the first code less the difference of the two, with the correction held within 8 steps, so the comparator's and the buffer's offsets cancel and only the two conversions' quantisation remains. Lock and cp_en fall at the start of the loop-back, and entry to OFF takes about 105 cycles. The code is stored with the band and pump codes, which stay on the outputs, and then the pump, vco and monitor are turned off and the divider is held. The receiver is turned off one cycle later, which stops REFCLK. After cal_fail there is no conversion, and the blocks are turned off at once.

WAKE sets the wake latch asynchronously. The latch forces rx_en, vco_en and mon_en at once, and the pump's mirrors start with the bias while cp_en still holds its switches off. The phase window is calibrated again during the clean cycles. After 16 clean cycles, codes that are valid with no request pending are restored: the DAC drives VINT for 300 ns with the divider held, and the loop closes as after calibration. The precharge code is the stored code less a closure trim of 0 to 2 steps. The divider's first FB edge comes about 3.3 ring periods after its release while UP has been set since the precharge, so the first cycles after closure raise VINT by about 250 / (spread N) steps, where spread is the calibration's FB count difference over its segment. The trim is that figure rounded: one step below a spread of 83, 62 and 50 and two below 28, 21 and 17 at N = 6, 8 and 10. At every closure the pump code is raised by half (at most 31) for 32 reference cycles and then stepped back on a reference edge. The 32 cycles end before the earliest lock (4 warm-up edges and two windows), so lock never rises on the raised code. Otherwise the wake runs a full calibration with lock low. The latch is cleared only when the closure or the calibration is reached. A standby entry that finds the latch set at the end of its conversion, or one cycle later, goes straight to the wake sequence, so a WAKE pulse during entry is never lost. A reset during standby starts the receiver through rx_en's asynchronous set and runs a cold start.

The register block runs on REFCLK, so a write presented while REFCLK is stopped is taken only at the first REFCLK edge after WAKE, and a change of N then sends the wake to calibration.

Timing closure
--------------

A short configuration runs kirlock_ctrl through the stock OpenROAD flow on sky130hd with CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), a setup margin of 0.2 ns and a hold margin of 0.1 ns. Adders are left to ABC, because chains of the kit's full-adder cell took 0.9 ns a bit at ss_100C_1v60. The SDC sets REFCLK at 10 ns and FB at 3.4 ns, its fastest during the band search, with derates of 0.95 and 1.05 on cells and nets. Its exceptions are:

.. list-table::
   :header-rows: 1

   * - Exception
     - Reason
   * - crossings between REFCLK and FB bounded at 3.0 ns, no hold check
     - Gray count, watchdog, phase results and lost reference, each into a synchroniser
   * - comparators and standby bounded at 5.0 ns, no hold check
     - each enters a two-flop synchroniser
   * - false paths from rst_n and wake
     - asynchronous set and reset, released through synchronisers
   * - false paths from REFCLK to FB's asynchronous pins
     - resets are released while the divider holds FB
   * - false paths from FB to lock and cp_en
     - the watchdog's intended asynchronous clear
   * - the ring gate's feedback arc disabled, ripple counter unclocked
     - the ring is a loop by design, read only once stopped
   * - the two head buffers cut from the timing graph, the lines and ring dont_touch, with their nets and the heads' nets
     - REF and FB reach the window ahead of the clock trees, and clock tree synthesis leaves the window alone

The heads take REF and FB at the ports because the two clock trees differ. In a run with the window's sampling flops inside the trees, REF reached its line and its sampling flops 1.27 ns after the port at ss_100C_1v60 and FB 0.71 ns after, which moves the window by 0.56 ns to one side. With the heads cut from the timing graph the sampling flops are unclocked in STA. Their picks are one and-or level into their synchronisers.

The figures below come from the route that CI makes, in the CI run of commit 9260546 (OpenROAD 26Q2, one thread, with the clock gating below), read back by OpenSTA on the routed netlist and its extracted parasitics, one library corner at a time, with propagated clocks (the flow bench's logs).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_100C_1v60
     - ff_n40C_1v95
   * - worst setup slack, REFCLK at 10 ns (ns)
     - 1.06
     - 4.83
   * - worst setup slack, FB at 3.4 ns (ns)
     - 0.67
     - 1.40
   * - worst slack of the crossing bounds (ns)
     - 1.80
     - 2.65
   * - worst hold slack (ns)
     - 0.20
     - 0.12

Detailed routing ended with no violation, and the antenna check found no pin or net violation. Synthesis gave 2,945 cells (27,375 um2). The routed block has 30,566 um2 of cells at 45 % of a 67,396 um2 core. The REFCLK paths' worst setup now ends at the DAC code and the stored code, the loop-back's arithmetic. OpenSTA lists the ripple counter as unclocked, rst_n and wake with no input delay, and the ring as a loop cut at its gate.

In the run of the flow outside CI on the RTL of commit 3459350, before the clock gating, REF and FB reached the window's lines and sampling flops 1.010 and 0.967 ns after the ports at ss_100C_1v60 and 0.397 and 0.383 ns at ff_n40C_1v95. The 43 ps between REF and FB at ss_100C_1v60 comes from the placement of the two heads and the buffers that clock tree synthesis puts before them. It narrows the early side of the window to 0.338 ns and widens the late side to 0.424 ns, so the early side misses the 0.35 ns floor by 12 ps in the routed block at that corner (0.398 and 0.426 ns at ff_n40C_1v95). The logic bench does not see this skew.

Clock gating and the clock tree
-------------------------------

Five register groups hold still while the loop is locked, and each takes REFCLK through its own integrated clock gate (``kirlock_clock_gate``, a sky130_fd_sc_hd__dlclkp_1 in synthesis and a latch and an AND gate in simulation). The gate latches its enable while REFCLK is low, so the gated clock cannot glitch, and each enable is asserted in every cycle in which a register of its group can change. The gated logic is therefore cycle for cycle the same as the free-running logic, and the logic bench prints the same figures for both.

.. list-table::
   :header-rows: 1

   * - Group
     - Flops
     - Clocked while
   * - sequencer
     - 175
     - the state is not RUN, or recalibrate, a pending recalibration, the synchronised lost reference, a standby request or a measure, divide or window pulse is set
   * - divider
     - 69
     - start, busy or done is set
   * - FB count over a window
     - 36
     - measure_go, measure_busy or measure_done is set
   * - phase window calibration and tap select
     - 31
     - calibrate is set, the calibration is not idle, or the tap select differs from the decoded taps
   * - register block
     - 22
     - reg_we or recalibrate is set

The lock detector, the FB counter and its synchroniser, the watchdog, the synchronisers, the standby edge detector and the window's sampling flops stay on the free clocks. OpenSTA carries REFCLK through the gates, so the SDC declares no generated clock, and it checks each enable against its gate's setup and hold.

Clock tree synthesis is limited to clkbuf_2, clkbuf_4 and clkbuf_8 (CTS_BUF_LIST), with sink clusters of up to 20 flops within 60 um. The stock settings put a clkbuf_16 in front of every ten or so flops, and those buffers took 1.13 mW of internal power.

The figures below come from ``make logic-power`` on runs of the flow outside CI (one thread): the routed netlist and its extracted parasitics, with the activity of the logic bench's locked case at N = 10. The power is split as report_power gives it.

.. list-table::
   :header-rows: 1

   * - Figure at tt_025C_1v80
     - stock tree, no gating
     - small buffers, no gating
     - small buffers and gating
   * - logic power (mW)
     - 3.89
     - 3.23
     - 1.34
   * - clock trees and gates (mW)
     - 1.88
     - 1.22
     - 0.69
   * - flops (mW)
     - 1.92
     - 1.91
     - 0.56
   * - other cells (mW)
     - 0.09
     - 0.09
     - 0.09
   * - flops, of which gated
     - 502, 0
     - 502, 0
     - 501, 333
   * - clock buffers
     - 74
     - 54
     - 82
   * - worst setup and hold slack at ss_100C_1v60 (ns)
     - 0.68 and 0.22
     - 0.68 and 0.21
     - 0.59 and 0.22
   * - worst setup and hold slack at ff_n40C_1v95 (ns)
     - 1.41 and 0.13
     - 1.41 and 0.12
     - 1.41 and 0.13

The last run routed with no violation and no antenna violation. Its worst setup path is still the FB counter's Gray register at FB's 3.4 ns. The same run gives 1.07 mW at ss_105C_1v71 and 1.55 mW at ff_n40C_1v89, read at the Liberty corners that ``make logic-power`` takes for them. The loop bench of the CI run of commit 9260546, on the route that CI made from the RTL with the standby loop-back and the raised pump code, printed 1.32, 1.05 and 1.53 mW.

Verification
------------

The logic bench (``python3 benches/logic.py logic``, signoff bench logic) runs kirlock_ctrl in Icarus under cocotb, closed around the reference-cycle plant of ``model/kirlock/plant.py``. The plant's parameter sets in ``tests/cases`` are generated from the blocks bench of a CI run. The bench advances the plant and the logic together in quarters of a reference period, drives REFCLK only while rx_en is high and the receiver's measured start-up has passed, and feeds FB edges and comparator levels from the plant. The window's cells take their delays from the sky130_fd_sc_hd Liberty tables at the load that each sees (``tests/logic/liberty.py``). The cases below run at tt_025C_1v80, and the window cases run once at each library corner with that corner's delays. Its figure is the number of failing cases that are not listed misses.

.. list-table::
   :header-rows: 1

   * - Case
     - Check
   * - cold_start_tt, cold_start_ss, cold_start_ff
     - reset, calibration and lock at N = 6, 8 and 10 on each corner's plant; lock held for 200 cycles with the ring within 0.1 % of N times 100 MHz, the phase error within 0.5 ns and oow low
   * - bands_miss
     - a ring at half speed, so that no band reaches 1 GHz: cal_fail is set, and lock and cp_en are never asserted
   * - ratio_change
     - a write from N = 10 to N = 6 while locked: lock and cp_en low two cycles later, a new band search, lock at 600 MHz
   * - free_running
     - the pump dead and the ring 5 % fast after closure: no lock in 2,000 cycles
   * - feedback_at_reference
     - FB driven by the bench with its rising edge from 450 ps before to 450 ps after REFCLK, through zero, for 1,000 cycles: no lock drop
   * - lost_reference
     - REFCLK stopped while locked: lock and cp_en low by the fourth FB edge after the missing reference edge, VCTRL held within 25 mV and then within 1 mV over 0.5 us, lock again through new windows when REFCLK returns
   * - standby_entry
     - lock and oow unchanged through the conversion, stored code within one step of VCTRL (with half a step for the comparator's offset), blocks off, REFCLK stopped, band and pump codes kept
   * - standby_wake
     - WAKE with REFCLK stopped sets rx_en, vco_en and mon_en, the codes come back and the loop relocks at 1 GHz; wake to lock is printed
   * - reset_in_standby
     - reset with REFCLK stopped sets rx_en, and the loop calibrates and locks after the reset is released
   * - wake_during_entry
     - a 2 ns WAKE pulse during the conversion: the sequencer never reaches SLEEP and the loop relocks through the wake sequence
   * - ratio_in_entry
     - N = 8 written during the conversion: lock low three cycles later, standby completes, and after WAKE a band search and solution run with lock low before lock comes at 800 MHz, held 200 cycles within 0.1 %
   * - ratio_in_standby
     - N = 8 presented on the bus with REFCLK stopped: not taken while stopped, then taken after WAKE, with the same checks
   * - ratio_in_wake
     - N = 8 written during the wake's clean cycles, with the same checks
   * - wake_without_codes
     - the recalibrate bit written during the conversion: after WAKE a calibration with lock low, then lock at 1 GHz
   * - standby_in_calibration
     - standby raised during the band search: calibration reaches closure before the conversion, the sequencer sleeps, and WAKE relocks at 1 GHz on the kept codes with no band search
   * - standby_after_fail
     - standby after cal_fail: no conversion, rx_en, vco_en, cp_en, mon_en and dac_drive low, REFCLK stopped, and after WAKE a new calibration with lock never asserted
   * - phase_transient_ss, _tt, _ff
     - at each library corner: the window within 0.35 to 0.7 ns, and FB stepped 300 ps late and 300 ps early for 12 cycles each, twice, with no lock drop
   * - free_ring_ss, _tt, _ff
     - at each library corner: the pump dead and the ring held exactly 0.3 % fast after closure, so that FB walks through the window several times in 1,500 cycles: no lock

The reset test (``python3 benches/logic.py reset``, signoff bench reset) resets kirlock_ctrl from Icarus's unknown start, from all ones and from four random states, with every signal below the ports deposited (registers and nets alike, nets recompute from their drivers), and counts the outputs that are unknown or floating during and after reset. The blocks bench runs the cold starts at N = 6, 8 and 10, relock and the temperature ramp around the plant fitted to its own corner (the Loop model document describes them) and prints cal_failures with the other model rows.

In the logic bench run of this revision (outside CI) every case passed except the two listed misses. ratio_change locks at 599.34 MHz, 0.11 % from 600 MHz against its 0.1 %, while the loop's slow pole still settles. feedback_at_reference sweeps FB to 450 ps, beyond the window, and lock drops 10 times. Wake to lock was 1.17 us on the kept codes and 13.0 to 13.3 us where the wake calibrates (tt plant, N = 8 and 10). The reset test found no unknown output.

The cases were checked against slips planted on copies of the RTL. The first six were planted before the window and the request handling took their present form.

.. list-table::
   :header-rows: 1

   * - Slip
     - Cases that fail
   * - phase test forced true
     - free_running
   * - freeze removed
     - standby_entry
   * - rx_en without the wake latch
     - standby_wake
   * - no recalibration on a change of N
     - ratio_change
   * - cal_fail never set
     - bands_miss
   * - wake latch cleared outside the wake sequence
     - wake_during_entry
   * - a request for calibration no longer kept pending
     - ratio_in_entry
   * - a write of N or of the recalibrate bit ignored during standby entry, standby and wake
     - ratio_in_standby, ratio_in_wake, wake_without_codes
   * - the valid flag not consulted at wake
     - standby_after_fail
   * - a standby request dropped outside RUN
     - standby_in_calibration
   * - standby ignored after cal_fail
     - standby_after_fail
   * - the ring count over 16 instead of 32 (window doubled)
     - free_ring_ss, free_ring_tt, free_ring_ff
   * - the ring count over 64 (window halved)
     - phase_transient_ss, phase_transient_tt, phase_transient_ff
   * - the late check left out
     - free_ring_ss, free_ring_tt, free_ring_ff
   * - the taps' polarity swapped
     - phase_transient_tt

The signoff fault ``tests/faults/watchdog_unarmed.patch`` leaves the watchdog unarmed, which lost_reference catches.
