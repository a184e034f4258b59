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

The figures are those of the README's results table. Tuning curves at tt_025C_1v80 (schematic, blocks bench):

.. image:: tuning_curves.png
