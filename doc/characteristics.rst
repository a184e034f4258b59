.. Generated from the signoff values of the CI run of commit d4a085d by
   python3 doc/characteristics.py build/signoff/kirlock/spec/values.csv d4a085d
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
     - 261.131
     - 325.171
     - 408.414
     - MHz
     - at most 570
     - extracted vco, blocks bench, CI run of commit d4a085d
   * - Highest ring frequency of the fastest band inside the control window (ring_high)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1152.92
     - 1405.74
     - 1741.33
     - MHz
     - at least 1030
     - extracted vco, blocks bench, CI run of commit d4a085d
   * - Least overlap of adjacent bands, as a share of the narrower band's span (band_overlap)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 48.0403
     - 56.0186
     - 62.9643
     - \%
     - at least 10
     - extracted vco, blocks bench, CI run of commit d4a085d
   * - Cold-start calibrations that fail to reach lock inside the window, each N (calibration)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit d4a085d
   * - Closed-loop -3 dB bandwidth of the jitter transfer at the calibrated lock point, each N (loop_bandwidth)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 3.571
     - 3.72 to 3.962
     - 3.962
     - MHz
     - 2 to 6
     - model, blocks bench, CI run of commit d4a085d
   * - Jitter-transfer peaking, each N (loop_peaking)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0.542
     - 0.639 to 0.662
     - 0.831
     - dB
     - at most 1.5
     - model, blocks bench, CI run of commit d4a085d
   * - Integrated random jitter at 1.0 GHz, 10 kHz to 50 MHz (jitter)
     - N = 10, tt_025C_1v80 only
     -
     - 6.75
     -
     - ps
     - at most 10
     - model, estimate from device noise, blocks bench, CI run of commit d4a085d
   * - Integrated random jitter at 1.0 GHz, 10 kHz to 50 MHz (jitter_stretch)
     - N = 10, tt_025C_1v80 only
     -
     - 6.75
     -
     - ps
     - at most 7 (stretch)
     - model, estimate from device noise, blocks bench, CI run of commit d4a085d
   * - Largest time-interval error through a 25 to 105 C ramp in 10 ms at 1.0 GHz (ramp_tie)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 2
     - 9
     - 33
     - ps
     - at most 100
     - model, blocks bench, CI run of commit d4a085d
   * - Times the lock flag drops through the temperature ramp (ramp_lock_drops)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit d4a085d
   * - Band changes through the temperature ramp (ramp_band_changes)
     - N = 10, 25 to 105 C in 200 us, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - model, blocks bench, CI run of commit d4a085d
   * - Wake to lock with retained codes, die within 10 C of its entry temperature, each N (relock)
     - N = 6, 8, 10, 10 C either way, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1.1425
     - 1.1725
     - 1.5325
     - us
     - at most 2
     - model, blocks bench, CI run of commit d4a085d
   * - Relock time with the mismatch of comparators, DAC and pump (relock_mismatch)
     - N = 6, 8, 10, 10 C either way, tt_025C_1v80, 5 mismatch samples
     - 1.1725
     -
     - 1.9725
     - us
     - at most 2
     - model, blocks bench, CI run of commit d4a085d
   * - Reference spur at 1.0 GHz from pump mismatch and leakage (spur_mismatch)
     - N = 10, tt_025C_1v80, 5 mismatch samples
     - -104.94
     -
     - -94.8
     - dBc
     - at most -32
     - model, blocks bench, CI run of commit d4a085d
   * - Standby power, codes kept, ring, pump and receiver off (standby_power)
     - tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 9.67401e-06
     - 3.82404e-05
     - 0.000372505
     - mW
     - at most 0.2 (stretch)
     - extracted vco, blocks bench, CI run of commit d4a085d
   * - Closed loop on transistors reaches and holds lock from a preset phase error (lock_typical)
     - N = 10, tt_025C_1v80 only
     -
     - 1
     -
     -
     - at least 1
     - extracted vco, loop bench, CI run of commit d4a085d
   * - Closed loop on transistors reaches and holds lock at every corner (lock_corners)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 1
     - 1
     - 1
     -
     - at least 1
     - extracted vco, loop bench, CI run of commit d4a085d
   * - Reference spur at 1.0 GHz in the locked loop run (reference_spur)
     - N = 10, ss_105C_1v71 only
     -
     - -80.1
     -
     - dBc
     - at most -32
     - extracted vco, loop bench, CI run of commit d4a085d
   * - Active power locked at 1.0 GHz, receiver and logic included (active_power)
     - N = 10, logic from its routed netlist (Liberty estimate), tt_025C_1v80 only
     -
     - 10.079
     -
     - mW
     - at most 12
     - extracted vco, loop bench, CI run of commit d4a085d
   * - Largest gap between model and transistors over the phase-step response, as a share of the step (model_agreement)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 2.75
     - 7.78
     - 14.51
     - \%
     - at most 20
     - model against extracted vco, loop bench, CI run of commit d4a085d
   * - Added peak-to-peak time-interval error from 20 mV peak-to-peak at 10 MHz on the supply (supply_ripple)
     - N = 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 21.36
     - 21.36
     - 21.76
     - ps
     - at most 30
     - extracted vco, supply bench, CI run of commit d4a085d
   * - Failed checks of the self-checking logic bench around the model (logic_bench)
     - N = 6, 8, 10, plants of tt, ss and ff, library corners ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95
     -
     - 0
     -
     -
     - at most 0
     - model, logic bench, CI run of commit d4a085d
   * - Outputs unknown after reset in Icarus (logic_reset)
     -
     -
     - 0
     -
     -
     - at most 0
     - RTL in Icarus, reset bench, CI run of commit d4a085d
   * - Routing and antenna violations after the stock OpenROAD flow (flow_routed)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0
     -
     -
     - at most 0
     - routed layout of the stock flow, flow bench, CI run of commit d4a085d
   * - Worst setup slack at the slow and fast corners with a 5 % derate (flow_setup_slack)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0.5945 to 1.411
     -
     - ns
     - at least 0
     - routed layout of the stock flow, flow bench, CI run of commit d4a085d
   * - Worst hold slack at the slow and fast corners with a 5 % derate (flow_hold_slack)
     - library corners ss_100C_1v60 and ff_n40C_1v95
     -
     - 0.1293 to 0.2157
     -
     - ns
     - at least 0
     - routed layout of the stock flow, flow bench, CI run of commit d4a085d
   * - Forced illegal divider states at N = 6, 8 and 10 still illegal after six cycles at 1 GHz (divider_recovery)
     - N = 6, 8, 10, tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89
     - 0
     - 0
     - 0
     -
     - at most 0
     - schematic, divider_recovery bench, CI run of commit d4a085d
