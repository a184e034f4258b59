.. Generated from the signoff values of the CI run of commit 9260546 by
   python3 doc/characteristics.py /tmp/ci-kirlock/main/build/signoff/kirlock/spec/values.csv 9260546
   Regenerate it rather than edit it.

.. list-table::
   :header-rows: 1
   :widths: 30 18 8 8 8 5 9 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source, run
   * - Lowest ring frequency of the slowest band inside the control window (ring_low)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 261.119
     - 325.035
     - 408.3
     - MHz
     - at most 570
     - extracted vco, blocks bench, CI run of commit 9260546
   * - Highest ring frequency of the fastest band inside the control window (ring_high)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1152.94
     - 1405.61
     - 1741.36
     - MHz
     - at least 1030
     - extracted vco, blocks bench, CI run of commit 9260546
   * - Least overlap of adjacent bands, as a share of the narrower band's span (band_overlap)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 48.0923
     - 56.0469
     - 62.9921
     - \%
     - at least 10
     - extracted vco, blocks bench, CI run of commit 9260546
   * - Cold-start calibrations that fail to reach lock inside the window, each N (calibration)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit 9260546
   * - Closed-loop -3 dB bandwidth of the jitter transfer at the calibrated lock point, each N (loop_bandwidth)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 3.486
     - 3.486 to 3.679
     - 3.862
     - MHz
     - 2 to 6
     - model, blocks bench, CI run of commit 9260546
   * - Jitter-transfer peaking, each N (loop_peaking)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0.546
     - 0.666 to 0.687
     - 0.842
     - dB
     - at most 1.5
     - model, blocks bench, CI run of commit 9260546
   * - Integrated random jitter at 1.0 GHz, 10 kHz to 50 MHz (jitter)
     - N = 10, tt_025C_1v80 only
     -
     - 7.073
     -
     - ps
     - at most 10
     - model, estimate from device noise, blocks bench, CI run of commit 9260546
   * - Integrated random jitter at 1.0 GHz, 10 kHz to 50 MHz (jitter_stretch)
     - N = 10, tt_025C_1v80 only
     -
     - 7.073
     -
     - ps
     - at most 7 (stretch)
     - model, estimate from device noise, blocks bench, CI run of commit 9260546
   * - Largest time-interval error through a 25 to 105 C ramp in 10 ms at 1.0 GHz (ramp_tie)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 3
     - 11
     - 29
     - ps
     - at most 100
     - model, blocks bench, CI run of commit 9260546
   * - Times the lock flag drops through the temperature ramp (ramp_lock_drops)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit 9260546
   * - Band changes through the temperature ramp (ramp_band_changes)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit 9260546
   * - Wake to lock with retained codes, die within 10 C of its entry temperature, each N (relock)
     - N = 6, 8, 10, 10 C either way, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1.0025
     - 1.0125 to 1.0225
     - 1.0725
     - us
     - at most 2
     - model, blocks bench, CI run of commit 9260546
   * - Relock time with the mismatch of comparators, DAC and pump (relock_mismatch)
     - N = 6, 8, 10, 10 C either way, tt_025C_1v80, 5 mismatch samples
     - 0.9925
     -
     - 1.0225
     - us
     - at most 2
     - model, blocks bench, CI run of commit 9260546
   * - Reference spur at 1.0 GHz from pump mismatch and leakage (spur_mismatch)
     - N = 10, tt_025C_1v80, 5 mismatch samples
     - -105.86
     -
     - -95.7
     - dBc
     - at most -32
     - model, blocks bench, CI run of commit 9260546
   * - Standby power, codes kept, ring, pump and receiver off (standby_power)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0.13628
     - 0.174341
     - 0.224241
     - mW
     - at most 0.2 (stretch)
     - extracted vco, blocks bench, CI run of commit 9260546
   * - Closed loop on transistors reaches and holds lock from a preset phase error (lock_typical)
     - N = 10, tt_025C_1v80 only
     -
     - 1
     -
     -
     - at least 1
     - extracted vco, loop bench, CI run of commit 9260546
   * - Closed loop on transistors reaches and holds lock at every corner (lock_corners)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1
     - 1
     - 1
     -
     - at least 1
     - extracted vco, loop bench, CI run of commit 9260546
   * - Reference spur at 1.0 GHz in the locked loop run (reference_spur)
     - N = 10, ss_105C_1v71 only
     -
     - -80
     -
     - dBc
     - at most -32
     - extracted vco, loop bench, CI run of commit 9260546
   * - Active power locked at 1.0 GHz, receiver and logic included (active_power)
     - N = 10, logic from its routed netlist (Liberty estimate), tt_025C_1v80 only
     -
     - 10.055
     -
     - mW
     - at most 12
     - extracted vco, loop bench, CI run of commit 9260546
   * - Largest gap between model and transistors over the phase-step response, as a share of the step (model_agreement)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - not measured
     - not measured
     - not measured
     - \%
     - at most 20
     - no value from the loop bench in the CI run of commit 9260546
   * - Added peak-to-peak time-interval error from 20 mV peak-to-peak at 10 MHz on the supply (supply_ripple)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 21.37
     - 21.37
     - 21.77
     - ps
     - at most 30
     - extracted vco, supply bench, CI run of commit 9260546
   * - Failed checks of the self-checking logic bench around the model (logic_bench)
     - N = 6, 8, 10, plants of tt, ss and ff, library corners ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95
     -
     - 0
     -
     -
     - at most 0
     - model, logic bench, CI run of commit 9260546
   * - Outputs unknown after reset in Icarus (logic_reset)
     -
     -
     - 0
     -
     -
     - at most 0
     - RTL in Icarus, reset bench, CI run of commit 9260546
   * - Routing and antenna violations after the stock OpenROAD flow (flow_routed)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0
     -
     -
     - at most 0
     - routed layout of the stock flow, flow bench, CI run of commit 9260546
   * - Worst setup slack at the slow and fast corners with a 5 % derate (flow_setup_slack)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0.6693 to 1.4043
     -
     - ns
     - at least 0
     - routed layout of the stock flow, flow bench, CI run of commit 9260546
   * - Worst hold slack at the slow and fast corners with a 5 % derate (flow_hold_slack)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0.1224 to 0.198
     -
     - ns
     - at least 0
     - routed layout of the stock flow, flow bench, CI run of commit 9260546
   * - Forced illegal divider states at N = 6, 8 and 10 still illegal after six cycles at 1 GHz (divider_recovery)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - schematic, divider_recovery bench, CI run of commit 9260546
