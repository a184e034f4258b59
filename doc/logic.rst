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
     - Gray-coded FB counter and its synchroniser into REFCLK's domain
   * - kirlock_phase.sv
     - REF-to-FB phase window
   * - kirlock_watchdog.sv
     - lost-reference watchdog in FB's domain
   * - kirlock_divide.sv
     - rounded restoring divider for the lock and pump codes
   * - kirlock_sync.sv
     - two-flop synchronisers and the reset synchroniser
   * - kirlock_delay.sv
     - chain of sky130_fd_sc_hd__dlygate4sd2_1 cells (0.26 ns each in simulation)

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
     - standby request, taken on its rising edge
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

REFCLK exists only while the receiver runs, so rx_en comes from a flop that reset sets asynchronously, ORed with the wake latch. The receiver holds REFCLK low until its own start-up has passed, so the logic sees no runt pulse. FB, the comparators and the standby request enter through two-flop synchronisers. FB is counted on its falling edge in its own domain and read across as Gray code, because its rising edge lines up with REFCLK in lock and the falling edge is half a divided period away at every N. The sequencer waits 16 clean REFCLK cycles after reset and after wake before it changes a code.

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
     - vco, monitor and divider on, DAC holds VINT at code 32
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
     - target against the three counts
     - 1
   * - 4
     - SOLVE
     - lock code and pump code
     - 34
   * - 5
     - PRECHARGE
     - DAC drives VINT to the stored code, divider held in reset, pump off
     - 30
   * - 6
     - CLOSE
     - DAC released, divider released, cp_en raised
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
     - clean cycles after REFCLK returns
     - 16
   * - 13
     - RELOCK
     - pump off and divider held after a lost reference
     - 4

Calibration
-----------

Calibration runs after reset, after a write to the control register that changes N, and on a write of its recalibrate bit. Lock is cleared and the pump is turned off first. The DAC holds VINT at mid-window (code 32) and a binary search counts FB over 64 reference cycles for band trials 4, 2 or 6, and then the last bit, keeping the slowest band whose count reaches 64. Because the ring runs faster when hot at the typical and slow corners, the band one step slower is then taken (control bit heat_faster, set after reset), which puts the lock point above mid-window, where heating moves it toward the middle.

The chosen band is counted over 256 cycles with VINT at code 0 (VWL), 32 and 63 (VWH). If the count at VWH is below 256 the next faster band is tried, and if the count at VWL is above 256 the next slower one. If the target is still outside, or the counts do not rise with the code, cal_fail is set and the loop stays open. The lock code is interpolated in the segment that holds the target, and the pump code is the pump gain register (in quarter units) times the segment's codes over four times its count difference, rounded and held between 1 and 31. Because the count difference goes as Kvco / N, this keeps Icp Kvco / N at the value of 11 uA at 1.15 GHz/V and N = 10. The DAC then drives VINT to the lock code for 300 ns with the divider held in reset.

At closure the DAC is released, and on the same REFCLK edge the divider is released and cp_en is raised. The divider's synchroniser puts its first FB edge two to three ring periods after the release (2 to 3 ns at N = 10, 3.3 to 5 ns at N = 6). Note that FB must never arrive ahead of the reference edge at closure: the PFD's UP output has been set by every reference edge while the divider was held, so an early FB edge would be paired with the previous reference edge and read as almost a whole period of lag. Releasing on the reference edge keeps FB late and the first correction in the right direction.

Lock detection
--------------

The lock detector starts four cycles after closure, when its synchronised inputs reach the first closed-loop edges, and works in windows of 16 reference cycles. A window passes when its FB count is 15 to 17, REF and FB agree within the phase window at every reference edge, and neither comparator reads outside the control window. Lock is asserted at the end of the second passing window in a row. It drops at a failing window, at any reference edge outside the phase window, or on two out-of-window samples in a row. oow follows the comparators while the loop is closed. The band is written only by calibration, so it never changes while locked.

The phase window is a pair of flops with two delay cells (0.52 ns at tt_025C_1v80 by the cells' Liberty tables). FB delayed by the window is sampled on REFCLK and must still be low, and FB is sampled on REFCLK delayed by the window and must be high. A free-running ring a few percent off frequency passes the count test, so the phase test is what shows that the loop is closed.

A watchdog in FB's domain arms while cp_en is high. It samples a REFCLK toggle on FB's falling edge and then on two rising edges, and clears lock and cp_en asynchronously at the fourth FB edge after a missing reference edge, so that VCTRL is held on C1. When REFCLK returns the sequencer holds the divider for four cycles, closes the loop again and restarts the lock windows.

Standby and wake
----------------

A rising edge on standby is taken once the loop is closed. The lock detector is frozen, sar_sel points the low comparator at the DAC, and six trials of six cycles each find the highest code whose tap lies below VCTRL. That code is stored with the band and pump codes, which stay on the outputs, and then the pump, vco and monitor are turned off and the divider is held. The receiver is turned off one cycle later, which stops REFCLK.

WAKE sets the wake latch asynchronously. The latch forces rx_en, vco_en and mon_en at once, and the pump's mirrors start with the bias while cp_en still holds its switches off. After 16 clean cycles the DAC drives VINT to the stored code for 300 ns with the divider held, and the loop closes as after calibration. The latch is cleared only when that closure is reached. A standby entry that finds the latch set at the end of its conversion, or one cycle later, goes straight to the wake sequence, so a WAKE pulse during entry is never lost. A reset during standby starts the receiver through rx_en's asynchronous set and runs a cold start.

Verification
------------

The logic bench (``python3 benches/logic.py logic``, signoff bench logic) runs kirlock_ctrl in Icarus under cocotb, closed around the reference-cycle plant of ``model/kirlock/plant.py``. The plant's parameter sets in ``tests/cases`` are generated from the blocks bench of a CI run. The bench advances the plant and the logic together in quarters of a reference period, drives REFCLK only while rx_en is high and the receiver's measured start-up has passed, and feeds FB edges and comparator levels from the plant. Its figure is the number of failing cases.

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

The reset test (``python3 benches/logic.py reset``, signoff bench reset) resets kirlock_ctrl from Icarus's unknown start, from all ones and from four random states, with every signal below the ports deposited (registers and nets alike, nets recompute from their drivers), and counts the outputs that are unknown or floating during and after reset. The blocks bench runs the cold starts at N = 6, 8 and 10, relock and the temperature ramp around the plant fitted to its own corner (the Loop model document describes them) and prints cal_failures with the other model rows.

Every case passed in the CI run of commit ec92c39, whose wall time is given under Continuous integration. The cases were checked against slips planted on copies of the RTL: a phase test forced true (free_running fails), the freeze removed (standby_entry fails), rx_en without the wake latch (standby_wake fails), no recalibration on a change of N (ratio_change fails), cal_fail never set (bands_miss fails), and the wake latch cleared outside the wake sequence (wake_during_entry fails). The signoff fault ``tests/faults/watchdog_unarmed.patch`` leaves the watchdog unarmed, which lost_reference catches.
