kirlock datasheet
=================

kirlock is a supply-regulated ring PLL for SKY130 at 1.8 V that multiplies a 100 MHz LVDS-level reference by 6, 8 or 10. This edition covers the analog macro with its compressed supply mapping, VREG = VR0 + 0.5 (VCTRL - VMID), which runs the ring from 1.15 to 1.35 V over the control window. The control logic kirlock_ctrl calibrates the band, the pump current and the DAC code, detects lock and runs standby and wake. Its register map and timing are given below, with figures from kirlock_ctrl around the plant fitted to each corner's blocks figures (model, logic and blocks benches of the CI run of commit 9260546). The vco is drawn and its extraction is simulated in place of its schematic. The logic is routed by the kit's stock OpenROAD flow in CI (see the control logic chapter), and the other blocks' layouts are not built yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 105 C
   * - Reference
     - 100 MHz, 200 mV differential, common mode 1.0 to 1.4 V
   * - Output
     - 600, 800 or 1000 MHz (N = 6, 8, 10)
   * - Control window VWL to VWH
     - 0.85 to 1.25 V

Pins of the analog macro
------------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - REFP, REFN
     - in
     - LVDS-level reference
   * - CLK_OUT
     - out
     - fabric clock, drives a sky130_fd_sc_hd__clkbuf_16
   * - REFCLK
     - out
     - reference clock for the logic, low until the receiver has settled
   * - FB
     - out
     - divided clock for the logic's counters
   * - BAND0 to BAND2
     - in
     - band code, 0 fastest
   * - NSEL0, NSEL1
     - in
     - 00 for N = 6, 01 for N = 8, 10 for N = 10
   * - ICP0 to ICP4
     - in
     - pump current, code times about 1 uA (about 11 uA at N = 10, set by calibration from the ring's gain)
   * - CODE0 to CODE5
     - in
     - DAC code, VWL plus code times 6.25 mV
   * - RX_EN, VCO_EN, CP_EN, MON_EN
     - in
     - block enables (RX_EN also enables the bias, and the pump's mirrors run with the bias while CP_EN gates only its switches)
   * - DAC_DRIVE, SAR_SEL
     - in
     - DAC onto VINT, low comparator against the DAC tap
   * - RSTB
     - in
     - divider reset, active low, cleared at once and released through a two-flop synchroniser on the ring clock, so FB rises on the third ring edge after RSTB rises
   * - CMP_HI, CMP_LO
     - out
     - VCTRL above VWH, VCTRL below VWL (or below the DAC tap with SAR_SEL)
   * - VCTRL, VINT
     - analog
     - control voltage and integrating-capacitor node
   * - VDD, VSS
     - supply
     - 1.8 V and ground

Characteristics
---------------

The table below is generated from the signoff values of the CI run of commit 9260546, in which the vco was simulated as its capacitance-only extraction and every other block as its schematic with estimated wire loads. The model rows come from kirlock_ctrl in Icarus around a plant fitted at each corner to the blocks bench's figures, and from the linear loop and noise model at the lock point that it reaches. Min and max are taken over the corners, or over the mismatch samples where a row has them, and Typ is at tt_025C_1v80. A row judged at one corner gives that corner's value under Typ.

Random jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The lock rows come from the loop bench's two runs at each corner. In the settling run a phase integrator fitted to the ring bench at that corner stands in for the ring and divider, and the ten-cycle run has every block on transistors and starts 300 ps from lock. The reference spur is taken from the settling run's held cycles. Active power is the ten-cycle run's supply power plus the logic's power on its routed netlist (1.34 mW at tt_025C_1v80, a Liberty estimate with the activity of the logic bench's locked case). The row is judged at tt_025C_1v80, and the same sum is 8.16 mW at ss_105C_1v71 and 12.34 mW at ff_n40C_1v89 (loop bench of the same run). The flow rows come from the route of kirlock_ctrl that CI makes, timed at the library's slow and fast corners.

.. include:: characteristics.rst

Tuning curves
~~~~~~~~~~~~~

The tuning curves below at tt_025C_1v80 come from the schematic (make tuning on the tree of commit c5e93b8, nine points a band, the whole vco with its regulator and the bias cell). The drawn ring runs slower than they show. On its extraction, band 0 at VWH and band 7 at VWL give the ring_high and ring_low rows of the table, against 1890.6 and 365.3 MHz here, and band 1 runs at 965.3 MHz mid-window against 1230.1 MHz (blocks bench of the CI run of commit 13fca89).

.. image:: tuning_curves.png

Crossings
~~~~~~~~~

The vco bench was also run outside CI at the crossings of the specification's ranges, on the schematic, with the window taps that the monitor's string gives at each crossing. The window, band and overlap figures and Kvco below are those of make crossings on commit 0fed54f (Crossings chapter, section Results), which came before the vco was drawn and before its regulator was changed to the present one. The rejection and overshoot columns come from an earlier run of the same benches outside CI, recorded with this table in commit 0c1d3a6, and were not repeated by make crossings. Every crossing keeps the range and the overlap, and band 7 at VWL fast and hot stays under the 540 MHz that the plan asks of it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - VWL to VWH (V)
     - Band 7 at VWL (MHz)
     - Band 0 at VWH (MHz)
     - Least overlap (%)
     - Kvco at 1 GHz (MHz/V)
     - PSRR at 10 MHz (dB)
     - Regulator overshoot (%)
   * - ss, -40 C, 1.71 V, passives high
     - 0.870 to 1.280
     - 199.9
     - 1300.5
     - 73.1
     - 1582
     - -36.7
     - 13.7
   * - ff, 105 C, 1.71 V, passives low
     - 0.822 to 1.209
     - 481.3
     - 1699.7
     - 36.5
     - 853
     - -33.6
     - 17.9
   * - ss, 105 C, 1.71 V, passives low
     - 0.898 to 1.319
     - 414.9
     - 1463.9
     - 43.6
     - 865
     - -35.5
     - 14.4
   * - ff, -40 C, 1.89 V, passives high
     - 0.818 to 1.204
     - 275.3
     - 1641.7
     - 61.7
     - 1436
     - -35.3
     - 26.2

The window taps move by up to 80 mV between these crossings, because the string current follows the bias reference and the resistor corner, which the window's error budget does not cover yet.

Lock transient
~~~~~~~~~~~~~~

The plot shows the loop bench of the CI run of commit 9260546 at tt_025C_1v80 and N = 10 (extracted vco, other blocks schematic): the settling run from 200 ps with the tail that the lock test fits, and the ten reference cycles on transistors from FB 300 ps late with the pump's charge in each cycle. Its fourth panel is empty, because make loop-full on that run's netlists was stopped for lack of memory.

.. image:: lock_transient.png
   :width: 100 %

Phase noise
~~~~~~~~~~~

The plot gives L(f) at 1.0 GHz by source at tt_025C_1v80 and N = 10, estimated by the loop model from the device noise of the extracted vco and the other blocks' schematics, with the noise decks and the N = 10 cold start of the blocks bench of the CI run of commit 9260546.

.. image:: phase_noise.png

Register map
------------

The registers are eight bits wide, written on REFCLK's rising edge with reg_we and read combinationally. Reset sets N = 10, heat_faster and a pump gain of 81, and clears the overrides.

REFCLK stops in standby, so a write presented while it is stopped is not taken until the first REFCLK edge after WAKE, and reg_we must be held until then. Reads need no clock.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
   * - 0
     - CONTROL
     - read, write
     - [1:0] N select (0 for 6, 1 for 8, 2 or 3 for 10); [2] heat_faster, the ring runs faster when hot; [3] recalibrate, write 1, reads 0. A write that changes N also recalibrates. N reaches the divider at once. A request written during standby entry or the wake's clean cycles is kept and runs at the end of those clean cycles, in place of the restore.
   * - 1
     - BAND_SET
     - read, write
     - [7] override, [2:0] band used by the next calibration in place of the search
   * - 2
     - PUMP_SET
     - read, write
     - [7] override, [4:0] pump code that replaces the calibrated one at once
   * - 3
     - PUMP_GAIN
     - read, write
     - pump code times count difference per segment code, in quarter units
   * - 4
     - STATUS
     - read
     - [7:4] sequencer state (codes of the Control logic chapter, section Sequencer), [3] lost reference since the last calibration, [2] cal_fail, [1] oow, [0] lock. Bit 0 clears on a lost reference only through a REFCLK synchroniser, so it falls two REFCLK cycles after the reference returns, while the lock pin falls at once.
   * - 5
     - BAND
     - read
     - [2:0] band in use
   * - 6
     - PUMP
     - read
     - [4:0] pump code in use, raised by half (at most 31) for 32 REFCLK cycles after each closure
   * - 7
     - CODE
     - read
     - [5:0] stored DAC code, from calibration or from the last standby conversion corrected by its loop-back

Calibration and lock timing
---------------------------

The cycle counts below and under Standby and wake timing are those of the RTL, and the times follow from REFCLK at 100 MHz. Reset to lock comes from the logic bench of the CI run of commit 9260546 (model, kirlock_ctrl in Icarus around the committed tt, ss and ff plants).

.. list-table::
   :header-rows: 1

   * - Step
     - REFCLK cycles
     - Time (us)
   * - clean cycles after reset
     - 16
     - 0.16
   * - VINT to mid-window
     - 30
     - 0.30
   * - band search, three trials of 16 and 64
     - 240
     - 2.40
   * - counts at VWL, mid-window and VWH, three of 32 and 256
     - 864 (1,728 with the neighbouring band)
     - 8.64 (17.28)
   * - lock and pump codes, precharge to the lock code
     - 69
     - 0.69
   * - lock detector, two windows of 16 after four cycles
     - at least 36
     - 0.36
   * - reset to lock, logic bench on the tt, ss and ff plants at N = 6, 8 and 10
     -
     - 12.6 to 13.0 (21.5 at N = 10 on the ss plant, where the neighbouring band is counted too)

Standby and wake timing
-----------------------

A rising edge on standby requests standby, and the request is kept until it is taken. It is taken once the loop is closed, so a request made during calibration waits for the loop to close (or for cal_fail). The logic then converts VCTRL through the DAC and the low comparator, opens the loop, drives the converted code back onto VINT and converts it again, and stores the first code less the difference with the band and pump codes. The loop-back cancels the comparator's and the DAC buffer's offsets. It then turns off the pump, vco and monitor and then the receiver, which stops REFCLK. After cal_fail there is no conversion, and the blocks are turned off at once. The bias cell's core, the monitor's string and its buffer and comparator bias stay on in standby, so the monitor is ready when it is next needed. WAKE turns the receiver, vco and monitor on at once with the pump's switches still off, and after the clean cycles the DAC precharges VINT to the stored code less a closure trim of 0 to 2 steps before the loop closes. At closure the pump code is raised by half for 32 cycles.

.. list-table::
   :header-rows: 1

   * - Step
     - REFCLK cycles
     - Time (us)
   * - standby request through its synchroniser
     - 3
     - 0.03
   * - conversion of VCTRL, six trials of six cycles
     - 36
     - 0.36
   * - loop-back, the code driven onto VINT and released
     - 32
     - 0.32
   * - second conversion
     - 36
     - 0.36
   * - pump, vco and monitor off, then the receiver
     - 2
     - 0.02
   * - entry, standby request to REFCLK stopped
     - about 109
     - about 1.09
   * - WAKE to the first clean REFCLK edge
     -
     - 0.043 at every corner
   * - wake latch through its synchroniser, 16 clean cycles, to DRIVE
     - 19
     - 0.18 after the first clean edge
   * - precharge of VINT
     - 31
     - 0.31
   * - closure, WAKE to cp_en
     -
     - 0.533 at every corner
   * - wake to lock, plants of tt, ss and ff at N = 10, 10 C either way
     -
     - 0.99 to 1.01, 0.97 to 1.00, 1.00 to 1.01

The wake figures come from the wake bench of the CI run of commit 9260546, which wakes the bias cell, receiver, monitor on the loop filter, regulator with the ring's load and the pump's mirrors together from the standby state at the logic's own timing (schematic blocks, extracted regulator). At the start of the precharge the monitor's taps lie within 0.02 mV of their settled values at every corner. From VINT at 0 V the DAC buffer brings VINT to its code in 214, 297 and 155 ns at tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89, and VINT lies 0.88, 1.63 and 0.49 mV below the code's tap at closure (3.13, 4.25 and 1.92 mV from VINT at VWH). The pump's mirrors are within 2 % of their current 493, 565 and 436 ns after WAKE. The regulator's references lie 4.5, 13.4 and 1.4 mV below their settled values at closure from VINT at 0 V, which the plant carries into the relock rows. The figures that miss the plan's targets are listed in signoff/pending. Wake to lock comes from the blocks bench of the same run (model, kirlock_ctrl around the plant fitted at each corner), and the relock and relock_mismatch rows of the characteristics give it at every corner and N.

In standby the band, pump and DAC codes are held in the logic's flops and stay on the outputs, while rx_en, vco_en, cp_en and mon_en are low. The codes are kept for as long as VDD is present, so standby has no time limit. VCTRL is not held, and the precharge restores it from the stored code. The relock rows hold for a die within 10 C of its entry temperature, and no run covers a larger change. Standby power is the standby_power row of the characteristics.

The retained codes carry a valid flag. Only a calibration that reaches closure at the current N sets it, and a write of N or of the recalibrate bit, the start of a calibration and cal_fail clear it. A wake whose codes are not valid, or with a request pending, runs a full calibration with lock low instead of the restore. Wake to lock is then that of a cold start (12.7 us on the tt plant at N = 10, blocks bench of the CI run of commit 9260546). The phase window of the lock detector is measured again during the wake's clean cycles.

A WAKE pulse at any time during entry is kept, and the loop wakes instead of sleeping (lock 187 REFCLK cycles after the pulse in the logic bench of the CI run of commit 9260546, model).

Loss of lock
------------

When REFCLK stops while the loop runs, lock and CP_EN fall at the fourth FB edge after the missing reference edge, with no REFCLK edge needed, and VCTRL is held on C1. When REFCLK returns the divider is held for four cycles, the loop closes again with the same codes and lock returns through two new windows (52 REFCLK cycles in the logic bench of the CI run of commit 9260546, model). STATUS bit 3 records the event until the next calibration.

Lock also drops on a window whose FB count is off by more than one, on a REF-to-FB phase error beyond the phase window at any reference edge, or on two samples in a row outside the control window. The loop then stays closed with its band, pump and DAC codes, and lock returns by itself once two windows pass. The logic never recalibrates on its own. If lock does not return, or oow stays set, the host writes the recalibrate bit. The phase window is 0.38 to 0.45 ns either side at the library corners (logic bench of the same run, with the window's cell delays from the Liberty tables). In the routed block REF reaches its tap line 43 ps after FB at ss_100C_1v60, which narrows the early side of the window to 0.338 ns there (stock flow outside CI on the RTL of commit 3459350, Control logic chapter, section Timing closure). That skew is not in the logic bench, and the shortfall against the plan's 0.35 ns floor stands on the pending list.

Physical design
---------------

The vco (regulator, ring, bank and level restorer) is drawn in Magic from the kit's device generators and extracted with capacitance only. The logic kirlock_ctrl is placed and routed by the kit's stock OpenROAD flow on sky130hd in CI (make flow-build, CI run of commit 9260546). The other analog blocks are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - vco area (outline of the top cell)
     - 169,290 um2, 1070.9 by 158.1 um
     - drawn layout, signoff/vco.toml in the CI run of commit 9260546
   * - of which the regulator (vco_reg)
     - the whole outline but a notch at its foot that holds the ring core, with 80 pF of decoupling (32 MiM units over four MOS capacitors) beside the core
     - drawn layout
   * - of which the ring core (vco_core)
     - 55.6 by 42.3 um
     - drawn layout
   * - Wiring capacitance of VREG, without XCD and the MOS capacitors
     - 3.48 pF
     - extracted layout, capacitance only, tt_025C_1v80 (Magic outside signoff, on the drawing of commit 13fca89)
   * - Ring node capacitance to everything
     - 21.5 to 23.7 fF a node
     - extracted vco_core alone, tt_025C_1v80 (Magic outside signoff, on the same drawing)
   * - Added time-interval error from 20 mV peak-to-peak at 10 MHz on the vco's supply alone (vco_supply_ripple, at most 30 ps)
     - 9.89 ps at tt_025C_1v80, 12.25 ps at ss_105C_1v71, 7.95 ps at ff_n40C_1v89
     - extracted layout, ripple bench of the CI run of commit 9260546
   * - kirlock_ctrl core
     - 67,396 um2 (floorplan set for 40 % utilisation)
     - routed layout, stock flow in the CI run of commit 9260546
   * - kirlock_ctrl standard-cell area
     - 27,375 um2 in 2,945 cells after synthesis, 30,566 um2 at 45 % utilisation after routing
     - synthesis and routed layout, the same run
   * - kirlock_ctrl power while locked, N = 10
     - 1.32 mW at tt_025C_1v80, 1.05 mW at ss_105C_1v71, 1.53 mW at ff_n40C_1v89
     - routed netlist with its parasitics and the logic bench's locked case, Liberty estimate (loop bench of the same run)

The vco's layout passes Magic's full design rules and the kit's KLayout deck, and netgen matches it to its schematic (signoff/vco.toml in the CI run of commit 9260546). Its floorplan, ports and node capacitances are described in the vco layout chapter.

The route in the table ended detailed routing with no routing or antenna violation, and the flow rows of the characteristics give its slacks at the slow and fast library corners. The constraints and their exceptions are described in the Control logic chapter, section Timing closure.

.. image:: layout.png
   :width: 100 %
