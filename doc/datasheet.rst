kirlock datasheet
=================

kirlock is a supply-regulated ring PLL for SKY130 at 1.8 V that multiplies a 100 MHz LVDS-level reference by 6, 8 or 10. This edition covers the analog macro with its compressed supply mapping, VREG = VR0 + 0.5 (VCTRL - VMID), which runs the ring from 1.15 to 1.35 V over the control window. The control logic, the register map and the standby and wake timing are not built yet, so their sections are missing from this edition.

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

The figures are those of the README's results table, from the CI run of commit ba27bc4 on schematic netlists. Tuning curves at tt_025C_1v80 (schematic, make tuning, nine points a band, the whole vco with its regulator and the bias cell):

.. image:: tuning_curves.png

The vco bench was also run once outside CI at the crossings of the specification's ranges, with the window taps that the monitor's string gives at each (schematic, benches/blocks.py's monitor-bias and vco benches with hand-made corners). Every crossing keeps the range and the overlap. Band 7 at VWL fast and hot stays under the 540 MHz that the plan asks of it.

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
