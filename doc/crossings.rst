Crossings
=========

The specification's corners pair each process with the passives, temperature and supply that make it worst: tt at 25 C and 1.8 V, ss with high passives at 105 C and 1.71 V, and ff with low passives at -40 C and 1.89 V. Its ranges also allow other combinations. Before the corners were taken as closed, the shortest testbench of each block was run once, outside CI, at the four crossings below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_n40C_1v71
     - ss
     - -40 C
     - 1.71 V
     - high
   * - ff_105C_1v71
     - ff
     - 105 C
     - 1.71 V
     - low
   * - ss_105C_1v71_rclow
     - ss
     - 105 C
     - 1.71 V
     - low
   * - ff_n40C_1v89_rchigh
     - ff
     - -40 C
     - 1.89 V
     - high

The first two are slow and cold, and fast and hot at low supply, each with the passives of its own process. The last two set the passives against the transistors. benches/crossings.py builds each crossing's models from the kit's combined library in the same way as for the specification's corners, with the crossing's resistor and capacitor files, and runs the testbenches through benches/bench.py.

Testbenches and rules
---------------------

A block works at a crossing when its testbench runs without error and its figures meet the rule below. A failed measure, an ngspice error or a missing figure counts as a failure. The vco testbench takes its window taps from the monitor-bias testbench at the same crossing and runs without its regulator-alone and drift runs, and its band curves are also held to the specification's rows ring_low, ring_high and band_overlap.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - The block works when
   * - bias
     - bias.sp
     - IBCP, IBREG and IBMON are within 25 % of 10 uA, the copy on a 10 us supply ramp starts (at least 7.5 uA), and the disabled cell draws under 0.1 uA
   * - refrx
     - refrx.sp
     - REFCLK's duty cycle is 45 to 55 % at common modes of 1.0, 1.2 and 1.4 V
   * - pfd
     - pfd.sp
     - the net pulse width is 90 to 110 ps for a 100 ps lead and 5 to 15 ps for a 10 ps lead, and within 10 ps of zero for aligned edges
   * - chargepump
     - chargepump.sp
     - up and down currents at code 11 are within 10 % of 11 uA, the charge per cycle at a 1 ns lead is within 10 % of the DC current's, and the disabled pump leaks under 1 nA
   * - loopfilter
     - loopfilter.sp
     - R, C1 and C2 are within 30 % of 12 kOhm, 60 pF and 1.2 pF
   * - vco
     - monitor_bias.sp, vco.sp
     - every band runs and rises over the window, the ring is within 3 % of 1 GHz at the VCTRL found for it, and VREG at VWH on 1.71 V is within 20 mV of the mapping
   * - clkbuf
     - clkbuf.sp
     - the duty cycle at 1 GHz is 45 to 55 %
   * - divider
     - divider.sp
     - N = 6, 8 and 10 are counted within 0.05 input periods at 1 GHz, with a duty cycle of 45 to 55 %
   * - monitor
     - monitor.sp
     - the string's DNL is at most 0.5 LSB, the decoder is within 1 mV of its tap, every comparator trips within one DAC step (6.25 mV) of its reference and decides within 5 ns of the clock edge

Results
-------

Results of `make crossings` on commit 0fed54f (schematic). Every block works at every crossing, and the vco keeps the rows ring_low, ring_high and band_overlap at each. The run took 33 minutes of CPU, about 8 minutes a crossing, and build/crossings/ keeps each testbench's folder with its log, the figures of every block (crossings.json) and the printed table.

.. list-table::
   :header-rows: 1

   * - Block and figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ss_105C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - bias, IBCP
     - 9.36 uA
     - 10.92 uA
     - 11.99 uA
     - 8.74 uA
   * - bias, start from EN
     - 144 ns
     - 96 ns
     - 116 ns
     - 87 ns
   * - refrx, delay
     - 693 ps
     - 575 ps
     - 740 ps
     - 509 ps
   * - refrx, duty cycle over the three common modes
     - 50.5 to 50.6 %
     - 50.5 to 51.0 %
     - 50.4 to 50.7 %
     - 50.8 to 50.9 %
   * - pfd, reset pulse
     - 430 ps
     - 320 ps
     - 438 ps
     - 259 ps
   * - pfd, net width for a 100 ps and a 10 ps lead
     - 104.1 ps, 8.9 ps
     - 102.1 ps, 9.4 ps
     - 102.9 ps, 9.1 ps
     - 103.4 ps, 11.9 ps
   * - chargepump, up and down at code 11
     - 10.64 uA, 10.46 uA
     - 10.84 uA, 10.83 uA
     - 10.88 uA, 10.85 uA
     - 10.88 uA, 10.84 uA
   * - chargepump, up and down mismatch at code 31
     - 5.2 %
     - 0.5 %
     - 3.3 %
     - 0.0 %
   * - chargepump, charge at a 1 ns lead against the DC current
     - -3.0 %
     - -7.2 %
     - -5.1 %
     - -5.7 %
   * - loopfilter, R and C1
     - 13.19 kOhm, 67.3 pF
     - 10.80 kOhm, 53.1 pF
     - 10.63 kOhm, 53.1 pF
     - 13.39 kOhm, 67.3 pF
   * - vco, window VWL to VWH from the bias cell
     - 870 to 1280 mV
     - 822 to 1209 mV
     - 898 to 1319 mV
     - 818 to 1204 mV
   * - vco, band 7 at VWL (ring_low, at most 570 MHz)
     - 199.9 MHz
     - 481.3 MHz
     - 414.9 MHz
     - 275.3 MHz
   * - vco, band 0 at VWH (ring_high, at least 1030 MHz)
     - 1300.5 MHz
     - 1699.7 MHz
     - 1463.9 MHz
     - 1641.7 MHz
   * - vco, least band overlap (band_overlap, at least 10 %)
     - 73.1 %
     - 36.5 %
     - 43.6 %
     - 61.7 %
   * - vco, band and Kvco at 1 GHz
     - 0, 1582 MHz/V
     - 2, 853 MHz/V
     - 1, 865 MHz/V
     - 1, 1436 MHz/V
   * - vco, VREG at VWH on 1.71 V against the mapping
     - -5.8 mV
     - -5.6 mV
     - -3.5 mV
     - -9.4 mV
   * - clkbuf, delay and duty cycle
     - 140 ps, 51.1 %
     - 113 ps, 51.0 %
     - 145 ps, 50.0 %
     - 91 ps, 51.2 %
   * - divider, duty cycle (every ratio exact within 0.001)
     - 50.6 %
     - 50.7 %
     - 50.9 %
     - 50.5 %
   * - monitor, string with 10 uA forced, VWL to VWH
     - 930 to 1368 mV
     - 756 to 1111 mV
     - 755 to 1109 mV
     - 937 to 1378 mV
   * - monitor, largest trip offset and decision time
     - 2.19 mV, 0.75 ns
     - 2.06 mV, 0.52 ns
     - 1.91 mV, 0.77 ns
     - 1.91 mV, 0.40 ns

The vco figures agree with the crossings table of the kirlock datasheet (section Characteristics), which also gives the regulator's rejection and step overshoot there. Note that the monitor testbench forces 10 uA into the string, so its window follows the resistor corner alone. Fed from the bias cell, whose current follows the same resistors, VWL stays within 818 to 898 mV and VWH within 1204 to 1319 mV over the crossings.

Some figures leave the plan's values while the block still works. Kvco at 1 GHz reaches 1436 and 1582 MHz/V at the cold crossings against the plan's 0.9 to 1.3 GHz/V, and calibration scales the pump code down by the same factor (code 8 and 9). The up and down currents at code 31 differ by 5.2 % slow and cold. The pfd's net width for a 10 ps lead is 11.9 ps fast and cold with high passives, 18.5 % over, where the plan holds the pump's charge per cycle within 10 % from 5 to 100 ps. The pump-transfer testbench, which judges that charge, and the divider's toggle limit (divider_fmax.sp) were not run at the crossings.
