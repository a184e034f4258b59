Design review
=============

The plan was reviewed against the specification before any circuit was drawn, and again by a second reading of the plan. Each row gives the failing case, its severity, the fix taken into the design and the test or run that covers it. A cover marked "to come" belongs to a part that is not built yet, and that part stands in signoff/pending.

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
     - Rows loop_bandwidth and loop_peaking from the model (to come). The behavioural loop with these values settles from 1 ns (present, make loop-behavioural).
   * - R2
     - Standby clears rx_en, REFCLK stops, and WAKE waits in a synchroniser clocked by REFCLK.
     - serious
     - rx_en is set asynchronously by reset and WAKE, and the receiver holds REFCLK low until its amplifier has settled.
     - Receiver start-up gate and refrx_start_ns in the blocks bench (present). Logic bench cases with clk stopped while rx_en is low (to come).
   * - R3
     - At ss_105C_1v71 and ff_n40C_1v89 calibration fails on a ring that only just meets the range rows.
     - serious
     - Bands about 14 % apart with a 50 % span, corner targets of 540 and 1080 MHz, reachability judged at VWL, mid-window and VWH with the neighbouring band tried.
     - Rows ring_low, ring_high and band_overlap from the vco bench (present). Row calibration (to come).
   * - R4
     - One pump code per N leaves the loop gain 2.4 times high where ff_n40C_1v89 locks near VWL at N = 6.
     - serious
     - The pump code is set from the measured FB-count slope at the lock code.
     - Rows loop_bandwidth and loop_peaking at the calibrated lock point (to come). The pump's 4-bit current setting is built (present, chargepump bench).
   * - R5
     - A 3-step search can leave only 7.7 % of headroom against 8 to 16 % of drift while heating.
     - serious
     - The band is kept on the side that the ring's measured drift moves toward mid-window.
     - vco_drift_pct in the blocks bench (present: +20 to +36 % from 25 to 105 C at fixed VCTRL, above the 8 to 16 % the review assumed). Rows ramp_tie, ramp_lock_drops and ramp_band_changes (to come).
   * - R6
     - The lock counter samples FB on the edge it counts, so windows read 15 or 17 at random.
     - serious
     - FB is counted on its falling edge, half a divided period from REFCLK, and windows accept a difference of one.
     - divider_duty_pct in the blocks bench (present). Logic bench case with FB within 0.5 ns of REFCLK (to come).
   * - R7
     - A lost reference leaves lock asserted while the pump drives VCTRL down and the ring stops.
     - serious
     - A counter in the FB domain clears lock and cp_en after four FB edges with no reference edge.
     - chargepump_leak_off_na, the pump's hold with EN low (present). Logic bench lost-reference case (to come).
   * - R8
     - The standby conversion reads the low comparator, so lock drops and OOW rises during entry.
     - minor
     - The window check is frozen during conversion.
     - Logic bench standby case (to come).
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
     - Row jitter with the model printing each source (to come).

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
     - Logic bench selecting each N through the registers (to come, the logic is not built).
   * - S2
     - With the pump dead and the ring 5 % fast, 16-cycle FB counts still agree within one, so lock is asserted on a free-running clock.
     - serious
     - Lock also requires REF and FB edges to agree within 0.5 ns throughout both windows, and the model's relock and ramp figures use the same rule.
     - Logic bench case with an open loop and the relock and ramp rows (to come, the logic and the model are not built).
   * - S3
     - A window taken from VDD moves VWH to 1.19 V at 1.71 V, and a stored code restores 13 % fast at 1.89 V.
     - serious
     - The monitor's string is fed by a current from the bias block, which is a reference voltage over a res_high_po resistor, so the taps are a resistor ratio times that voltage and do not follow VDD.
     - monitor_tap_line_mv (taps from a 10 uA sink) and monitor_bias_tap_line_mv and the tap drift over temperature (taps fed by the bias cell) in the blocks bench (present). With the bias cell the taps still move 13 mV from 1.71 to 1.89 V and 32 to 50 mV from -40 to 105 C, because the IBMON sink is not cascoded and the reference is a VGS. That error has no budget yet (open, listed).
   * - S4
     - A WAKE pulse during the standby conversion is lost, rx_en is cleared at the end of entry and the IP stays off.
     - serious
     - WAKE is latched in an asynchronously set flop that only a completed wake clears. It forces rx_en, and standby entry goes straight to wake when it is set.
     - Logic bench case with WAKE pulsed during entry (to come, the logic is not built).
   * - S5
     - The relock budget assumes receiver and bias start-up times and a DAC precharge that no transistor bench measures.
     - minor
     - Bias and receiver start-up and the precharge error after 300 ns from a discharged C1 are measured on transistors at every corner, and feed the wake simulation.
     - bias_start_ns (86 to 124 ns), refrx_start_ns (40 to 51 ns) and monitor_precharge_err_mv (under 1.1 mV at 300 ns) in the blocks bench at every corner (present). The pump takes 0.6 to 0.8 us to reach its current after EN, so cp_en must rise at wake. The wake simulation in the model (to come).
