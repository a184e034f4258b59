Closed loop
===========

The loop multiplies REFCLK by N through the PFD, the current-steering pump, a series R-C filter with a ripple capacitor, and the regulated ring. The plan's values are 11 uA of pump current at N = 10 with a ring gain of 1.15 GHz/V, R = 12 kOhm, C1 = 60 pF and C2 = 1.2 pF. Calibration sets the pump code from the ring's measured gain, so the loop gain Icp Kvco / N is what is held, not the current.

Behavioural loop
----------------

benches/loop_behavioural.sp closes the loop on ideal blocks with the plan's values: an XSPICE tristate PFD with a 150 ps reset, an ideal pump, the filter, a 30 MHz regulator pole and a ring whose phase is integrated from its control voltage. It starts with FB 1 ns behind REF and VCTRL at the lock point. It is a design aid and is never part of sign-off.

.. list-table::
   :header-rows: 1

   * - Figure (make loop-behavioural, model)
     - Value
   * - Initial phase error
     - 995 ps
   * - Settled within 5 ps of the final value after
     - 2.02 us
   * - Final phase error
     - -3.5 ps
   * - Reference cycles held within 5 ps
     - 98

The phase error falls through zero within 300 ns and undershoots to about -100 ps. The rest is the slow tail of the filter zero at 221 kHz, whose 720 ns time constant sets the settling time to 5 ps. The transistor loop therefore runs for 3.2 us.

Transistor loop
---------------

benches/loop.sp instantiates spice/kirlock.spice, with every block on transistors, the LVDS reference through 50 Ohm legs and a 100 Ohm termination, and the logic's clock root, FB flop and the fabric clock buffer as loads. The codes and enables are held by sources where the logic would leave them. benches/blocks.py runs it at one corner:

1. The vco and refrx benches give the band curves, the ring gain and the receiver delay.
2. The band and VCTRL for 1 GHz come from the band curves, and the pump code is 11 uA scaled by 1.15 GHz/V over the ring's gain at that band (code 3 at tt_025C_1v80).
3. Three probe runs of 110 ns with the pump off and no reference trim the VCTRL preset to the ring's own frequency and find the time of FB's first edge after the divider leaves reset at 100 ns. The ring is timed between 50 and 100 ns, after the restorer's self-bias has settled and before FB starts.
4. The settling run starts the reference so that its first REFCLK edge lies 1 ns ahead of FB's first edge, and runs to 3.2 us with a 20 ps step (50 steps a cycle), KLU and device bypass.
5. Locked is 1 when the REF-to-FB phase error has stayed within 5 ps of its final value for at least 20 reference cycles, with exactly 10 output cycles in every one of them. The spur comes from the periodic part of the output's time-interval error over those cycles, and the power from the supply current over them.

Results of the loop bench in a run of .ci/run on a clean clone of this tree (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
   * - Band and pump code
     - 0, code 3
     - 0, code 4
   * - Ring at the trimmed preset (probe)
     - 1000.5 MHz at 1.0525 V
     - 986.9 MHz at 1.0397 V
   * - Initial phase error
     - 955 ps
     - 1030 ps
   * - Final phase error (mean of the last 20 cycles)
     - 17.6 ps
     - -46.3 ps
   * - Held within 5 ps
     - never
     - never
   * - Locked
     - 0
     - 0
   * - Spur from the last 20 cycles
     - -56.1 dBc
     - -58.6 dBc
   * - Supply power of the blocks
     - 2.75 mW
     - 2.39 mW

At tt_025C_1v80 the error falls from 955 ps through zero to about -130 ps within 300 ns and comes back to within 40 ps of zero by about 1.2 us, with exactly 10 output cycles in every reference cycle. From there it wanders by about 31 ps peak-to-peak over 20 cycles instead of settling, so the 5 ps hold is never met and the row lock_typical is missed. The cause is not traced yet. The chargepump swap into the behavioural loop wanders by 10 ps on its own, and with the ring's 4.3 GHz/V a 0.1 mV disturbance on VCTRL held for one reference cycle moves FB by about 4 ps, so the pump's charge per cycle and the monitor's comparator kickback are the first suspects. A flatter ring and a larger pump current would shrink the effect in proportion.

.. image:: lock_transient.png

CPU time
--------

The tt_025C_1v80 settling run of 3.2 us took 57 to 60 minutes on one core in the signoff run, against the plan's 20-minute budget, about 21 ms for each of its 160,000 time steps with KLU and device bypass. The three probe runs take about 8 minutes more. The two-run form that the specification allows above 30 minutes is not built yet.

