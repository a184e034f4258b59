Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause and fix. Figures come from schematic runs of the block's own testbench at tt_025C_1v80 unless a corner is named.

vco and clkbuf
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - VREG latched at 1.74 V with VCTRL at 1.25 V.
     - The error amplifier's l = 0.5 PMOS loads needed about 1.4 V of VSG and pushed the input pair into triode.
     - Short, wide loads (l = 0.15, w = 40 and 38).
   * - Every band spans 140 to 190 % of its mid-window frequency and Kvco at 1 GHz is about 4.3 GHz/V, against 50 % and 1.15 GHz/V in the plan.
     - With VREG = VCTRL the ring runs from 0.85 to 1.25 V, close to the pfet_01v8 threshold of 0.7 to 0.9 V. A series resistor, a resistive pull-up and longer pfets did not flatten the low end.
     - None in this cut. A compressed mapping (VREG about 1.15 to 1.35 V over the window) needs an architecture change and its review. Calibration scales the pump code down to about 3.
   * - Added time-interval error of 39.6 ps from 20 mV of supply ripple.
     - The l = 0.15 pass device passed too much of VDD to VREG.
     - l = 0.2 on the pass device, -38.9 dB at 10 MHz and 22.5 ps.
   * - Regulator bandwidth of 25 MHz at ff_n40C_1v89.
     - 20 pF on VREG put the dominant pole too low.
     - 12.8 pF, 42 MHz at ff_n40C_1v89.
   * - RING stopped toggling at VWL at ff_n40C_1v89.
     - The restorer's input inverters on VREG had too little drive near threshold.
     - Low-threshold NMOS in the restorer's input inverters.
   * - Start-up became unreliable with a larger restorer coupling capacitor and bias resistor.
     - The self-biased input took longer to reach its trip point than the ring took to start.
     - Back to 50 fF and about 600 kOhm.
   * - Bands 6 and 7 read twice their frequency at VWL.
     - A restorer with a heavier pfet in its second inverter produced extra edges on slow ring edges.
     - The lighter inverter was restored. RING's duty cycle stays at 39 to 42 %.

pfd, chargepump and loopfilter
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Reset pulse of 578 ps with a delay chain in the reset path.
     - The NAND flops and the reset NAND alone take about 280 ps.
     - Delay chain removed and the clear path upsized, 140 to 222 ps over the corners.
   * - Pump drew no bias.
     - A PMOS enable switch in series with the IB diode cannot pass 0.66 V with a threshold near 1 V.
     - NMOS enable switch gated by EN.
   * - Dump offset of 28 mV at VCTRL = 1.4 V.
     - The mirror-loaded NMOS pair went into triode under its 1.1 V PMOS diode load.
     - Folded-cascode amplifier with one high-impedance node.
   * - Dump amplifier oscillated at about 25 MHz.
     - A level-shifting follower inside the load loop made a two-pole high-gain loop.
     - Same folded cascode.
   * - Static phase offset of about 38 ps.
     - Body effect raised the up switches' threshold close to their source, so the up pulse was late on and early off.
     - Up switches in a well tied to their common source.
   * - Up to 10 % mismatch between up and down currents in mismatch samples.
     - Small 4/2 and 2/2 mirror units.
     - 8/4 PMOS and 4/8 NMOS units in strong inversion, 2.3 % at most in eight samples.
   * - Charge per cycle 5.8 % low after the upsizing.
     - The up source node was charged from the up current while VCTRL moved, and the down source node was much smaller.
     - 64 fF on the down source node.
   * - Both PFD outputs high in the operating point.
     - The PFD's latches settle in a metastable state in the dc solution.
     - The flop nodes are preset (all reset) in every deck that holds the PFD.

bias and refrx
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The bias core relaxation-oscillated, 7.2 uA on average against 9.7 uA at the operating point.
     - Three poles between 10 and 30 MHz.
     - Lower gain in the feedback device, a faster mirror and 2 pF on the loop node.
   * - The bias settled at 7.7 uA with the start-up still on.
     - The feedback device could not carry the branch current, so the start-up sense never tripped.
     - Feedback device w = 1 l = 2 and a stronger sense device.
   * - Bias start-up took 154 ns.
     - The start-up kick pulled the mirror gate down, which held the loop node at ground.
     - The kick lifts the loop node through a follower instead, about 100 ns.
   * - Output current 3.8 % low at 0.3 V on the pin.
     - Output conductance of the l = 2 output devices.
     - Outputs at w = 16 l = 4, 1.9 % low.
   * - Receiver power of 1.17 mW at tt and 1.45 mW at ff.
     - The differential-to-single-ended PMOS (w = 20) conducted about 0.7 mA in their on half cycle.
     - w = 8, 0.77 mW.

divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The count started one edge early after reset.
     - RSTB rose 70 ps after a CLK rising edge, while the master still held the sampled 1.
     - RSTB was released in the low phase of CLK in the bench. The divider now synchronises RSTB to its own clock (see the last section).
   * - The recovery bench saw 23 of 32 illegal states.
     - A state tag was read as a number, so one divider was forced twice and another never.
     - Non-numeric tags. All 32 states are now seen and every one recovers within 5 edges.

monitor
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - DAC buffer 22 to 28 mV below its tap.
     - Single-stage amplifier with a loop gain of 60 to 150.
     - Wide-swing cascoded mirrors and cascoded output devices.
   * - 5 to 8 mV of systematic buffer offset.
     - Mirror pairs of unequal finger width, whose thresholds differ in the kit.
     - Identical unit fingers with m multipliers.
   * - The low comparator decided the wrong way and its reference moved 27 mV a clock.
     - Latch kickback straight onto the high-impedance string taps.
     - A resistor-loaded preamplifier ahead of each latch.
   * - Comparator decisions wrong with correct inputs.
     - With the default trtol the whole clock edge and the regeneration fell inside one 190 ps step.
     - trtol = 1 in the monitor benches.
   * - 15 mV of hysteresis in the low comparator.
     - The hold latch loaded the two sense outputs differently depending on the held state.
     - Equal inverters on both sense outputs ahead of a NOR latch.
   * - SAR trip 80 mV from the settled tap.
     - A 0.2 pF capacitor on the reference charge-shared with the DAC node when SAR rose.
     - Capacitor removed, the preamplifier already isolates kickback.
   * - Precharge 12 mV off the tap after 300 ns.
     - Switching the buffer's bias disturbed the string current by about 1 %, which recovers with the string's 100 ns time constant.
     - The buffer's bias runs whenever EN is high and only its tail switches with DRIVE.

Block swaps
-----------

Each block was swapped on its own into the loop of behavioural blocks (`make loop-swaps`, tt_025C_1v80, 2.5 us from a 1 ns phase error, band 0 and pump code 3). The behavioural loop and the swaps of bias, refrx, pfd, loopfilter, clkbuf and divider settled within 5 ps and held. The monitor swap was not run, because its 2.5 us run would take about 29 minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The chargepump swap settled near -23 ps but wandered by about 10 ps peak-to-peak, so it never held within 5 ps for 20 cycles.
     - The offset matches the pump's fixed charge error divided by the low pump current of code 3. The wander is not traced: the 20 ps time step and the pump itself are both candidates.
     - Traced to device bypass in the deck (see the last section), which no loop deck uses now.
   * - The vco swap preset from the band curve did not settle in 2.5 us.
     - The band points read about 2 % fast, because they are taken a few cycles after start-up while VREG still settles, so the loop started 21 MHz off.
     - A probe run with the pump off measures the ring's own frequency and trims the preset. The trimmed run passed the lock test but was still drifting by 2.5 us, so the closed loop runs for 3 us.
   * - In the first behavioural run of the swap deck the loop pumped the wrong way and VCTRL fell to 1017 mV.
     - The first FB edge came before the first reference edge, so the detector read a 1 ns lag as a 9 ns lead.
     - The divider is released from reset before the reference starts, and the first reference edge is placed 1 ns ahead of the first FB edge. The transistor loop deck does the same.

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The behavioural loop's phase error moved in steps of about 10 ps.
     - The behavioural FB edge was a hard step, so its crossing could only be found to one time step.
     - A steep tanh edge, which the crossing interpolation resolves.
   * - A 40 ns transistor loop run took 40 s of analysis, about 20 ms a time step, so the whole settling run would take over 50 minutes.
     - About 850 BSIM4 devices evaluated at every iteration, and 20 s of every run spent parsing the kit's whole standard-cell netlist.
     - KLU and device bypass in the loop deck (11 ms a step), and only the standard cells that a deck names are passed to ngspice.
   * - In the first transistor loop run VREG started at 0.28 V and took 28 ns to reach VCTRL, and the ring ran 11 % slow.
     - The dc solution with one ring node preset found the regulator in its low state.
     - VREG is preset to VCTRL with the ring node, and a probe run trims the preset to the ring's own frequency before the phase is set.
   * - VCTRL stepped by about 15 mV at each PFD output edge with the pump disabled.
     - Charge sharing between the floating up source node and VCTRL, traced later (see the last section).
     - EN now gates only the switch drive.

Flattened ring, Miller regulator and two-run loop
-------------------------------------------------

These failures were met while the ring was moved to the compressed mapping (VREG 1.15 to 1.35 V over the control window), the regulator became a two-stage Miller amplifier, the pump's transfer was repaired, the divider's reset was synchronised and the loop bench took its two-run form. Figures are schematic runs of the named bench at tt_025C_1v80 unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The first-cut ring ran 1.6 to 1.9 times too fast at VREG 1.15 to 1.35 V.
     - It was sized for VREG 0.85 to 1.25 V.
     - Bank doubled, 15 fF of wire on each ring node, inverter widths cut by 18 %.
   * - Band 7 at VREG 1.15 V reached 580 MHz fast and hot (ff, 105 C, 1.71 V).
     - The ring's drift is positive at low VREG, so band 7 at VWL is fastest fast and hot.
     - Inverter drive cut by 10 % and the bank raised by about 3 %, 518 MHz.
   * - The step from band 0 to band 1 was 30 % at ss_105C_1v71.
     - A binary bank is linear in capacitance, not geometric.
     - LSB capacitor under binary and MSB over, largest step 25 %.
   * - The ring drifts 6.6 to 9.3 % from 25 to 105 C at ss_105C_1v71 with VREG fixed.
     - With most of the node in MIM capacitance, the frequency follows the pfet's drive, whose temperature coefficient is positive at this VREG.
     - Open. A stronger pfet with a weaker nfet cut it by about 1.3 % at a 9 % cost in speed and was not taken.
   * - The regulator latched with VREG at VDD.
     - The drains of the two input pairs sat on the wrong side of the mirror, since the second stage and the pass device together do not invert.
     - Drains swapped.
   * - The mapping slope was about 4 % high.
     - The l = 1 tails left saturation at VWL, and the pair drains neared triode at VREG 1.35 V under standard pfet loads with a threshold near 1 V.
     - Tails at w = 32 l = 2 and low-threshold pfet mirror loads.
   * - Regulator step overshoot of 15 to 20 % and PSRR at 10 MHz of -34 to -35.5 dB, against the plan's clean step and -36 dB.
     - A pole pair near 100 MHz from the local loop around the second stage. Every compensation tried that reached 60 degrees of margin lost 2 to 5 dB of rejection.
     - Open, listed. The supply-ripple row is judged on its own bench.
   * - The regulator's output noise is about 70 nV/sqrt(Hz) against the plan's 6.5 nV/sqrt(Hz).
     - Each of the three degenerated input pairs has its own tail and 20 kOhm of degeneration, whose noise appears differentially.
     - Open, listed. It bears on the jitter row, which waits for the model.
   * - The vco bench with an ideal 10 uA on IB put VREG about 0.12 V above the mapping at ss_105C_1v71.
     - The regulator's own string scales with its bias current, and an ideal current ignores that the bias cell's current follows the resistor corner.
     - The vco, tuning-curve and supply benches feed IB from the bias cell.
   * - The PFD's UP minus DN width grew 1.27 times as fast as the input time difference.
     - The later flop was cleared while its output was still rising, so its reset came early.
     - Two inverters of delay after the reset NAND, slope 1.02 to 1.05.
   * - The pump's charge near zero was 1.6 times Icp times the error.
     - The PFD's width slope above, a dump capacitor close in size to the source nodes, and wide switches.
     - 1.8 pF on the dump node, minimum-width switches and no capacitor on the down source node, gain ratio 1.02 to 1.05 over the corners.
   * - VCTRL stepped by about 12 mV at each UP rise with the pump disabled.
     - With EN low the follower was off, the up source node floated near 0.8 V, and the up switch joined it to VCTRL.
     - Mirrors and follower run with the bias, and EN gates only the switch drive, 0.001 mV.
   * - Static phase offset of 37 to 40 ps after the gain repair.
     - Channel charge of w = 1 switches, about 0.43 fC a cycle.
     - Minimum-width switches, 9.3 ps at tt, 11.2 ps at ss_105C_1v71 (still over the plan's 10 ps).
   * - Code 31 up and down currents differ by 3.3 % at ss_105C_1v71.
     - The minimum-width up switch drops about 0.2 V at 30 uA.
     - Open. Codes used at N = 10 lie between 8 and 21.
   * - The transfer bench's charges jumped between cycles.
     - Trapezoidal integration rang on the ammeter current.
     - Gear integration in that deck.
   * - The divider's count started one edge early for RSTB rising just after a CLK edge.
     - RSTB went straight to the counter's flops, which sample it at the buffered clock.
     - Two-flop synchroniser on the counter's own clock, first FB rising edge on the third CLK edge after release at every phase.
   * - The first synchroniser counted 4 edges instead of 3 for a release 20 ps before an edge.
     - The RSTB path was 34 ps slower than CLK to the flops' clock.
     - RSTB input inverters resized so that RSTB is sampled within 3 ps of the CLK edge.
   * - The recovery bench saw 14 of 32 illegal states and reported recovery in one edge.
     - The synchroniser came up cleared at the operating point and reset the forced states.
     - The bench forces the synchroniser released and fails below 32 states.
   * - The monitor bench printed comparator offsets of 382 to 396 mV in mismatch samples 1, 3 and 4.
     - Its trip ramps spanned 6 mV each side of the reference, so a comparator that never tripped was measured at a later crossing.
     - Ramps of 40 mV each side, and a ramp that never trips fails the run.
   * - Comparator offsets reach 14.7 mV in mismatch samples, beyond a 6.25 mV DAC step.
     - Matching of the comparators' input pairs.
     - Open, listed with the relock rows.
   * - The chargepump swap into the behavioural loop wandered by 12 ps peak-to-peak and settled at -21.6 ps.
     - Device bypass in the deck made the pump's charge jump from cycle to cycle. The same run without bypass settled at -9.9 ps with 5.9 ps peak-to-peak over its last 60 cycles.
     - No loop deck uses bypass.
   * - The first settling run started 2 % fast, so the error swung from 621 ps to -1.35 ns before it settled.
     - The preset VCTRL came from the vco bench's 1 GHz point, while the stand-in follows its own fit of the ring at forced VREG, which differs by about 10 mV of VREG.
     - The preset is solved on the fit and mapped through the regulator's measured VREG.
   * - Settling-run edges wandered by up to 12 ps against a 20 ps-step reference.
     - The default trtol lets the step grow across the stand-in's FB edge.
     - trtol = 1 with a 200 ps ceiling, within 2 ps of the reference run.
   * - The pump code came out 26 at ss_105C_1v71, twice what the ring's gain asks.
     - The vco bench took Kvco from 10 mV steps around mid-window, read while VREG still settled through its slow tail, which gave 490 MHz/V at ss against a window slope near 1 GHz/V.
     - Kvco comes from the quadratic through the band's points at VWL, mid-window and VWH, 975 MHz/V and code 13.
   * - The vco bench's regulator runs found no bandwidth and no step once the bias cell fed IB.
     - The bias cells took the vco's EN, which those runs pull low to stop the ring, so the regulator lost its bias.
     - The bias cells in the bench are enabled from their own supply.
   * - The first signoff run of this tree failed its supply bench at every corner.
     - The supply bench now takes the window taps from the monitor-bias deck, and its cell list lacked the monitor, so signoff's netlist had no monitor cell.
     - The monitor joined the supply bench's cell list.

Control logic
-------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Every cold start in the first logic bench run ended in cal_fail with counts that held the target.
     - The reachability test read the three point counts on the edge that stored the last one, so it saw a stale count.
     - A CHECK state between the last count and the test.
   * - The first N = 8 and N = 10 cold starts calibrated at N = 6.
     - The bench changed the register bus on the same time step as REFCLK's rising edge, so the write took the previous data.
     - The bench drives the bus in the middle of a reference period.
   * - The watchdog cleared cp_en two FB edges after every closure.
     - Its synchroniser was cleared while disarmed, so after arming it compared stale zeros and saw no reference edges.
     - The synchroniser runs from reset and only the idle count follows the arming.
   * - The watchdog tripped at the fifth FB edge after a missing reference edge.
     - Two rising-edge flops and a compare stage make three FB edges of latency before two idle edges can be counted.
     - The first stage samples on FB's falling edge, half a divided period sooner, and lock and cp_en fall at the fourth edge.
   * - Lock rose for one cycle when a lost reference returned.
     - The lock detector stayed enabled on the cycle that the sequencer left RUN, while the watchdog had already been disarmed.
     - The detector is disabled as soon as the synchronised lost-reference flag is seen.

Loop model
----------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The first comparison of the plant with the settling run missed by 16.0, 14.1 and 21.8 % (tt, ss, ff), with the transistor loop correcting faster at tt and ff and stalling near 170 ps at ss.
     - The settling run starts where its fitted ring runs at 1 GHz, but the regulator in the loop puts VREG 1.3 to 1.8 mV away from the vco bench's mapping, so the transistor ring starts 0.3 % off frequency while the plant's ring starts on it. A resonant regulator in the plant (fitted to the vco bench's bandwidth and peak) moved the gap by under 0.5 %.
     - The plant starts at the transistor ring's own starting frequency, read from the settling run before its first reference edge. The gap is 2.0 to 2.4 % with the same start. The static difference is listed.
   * - Removing the vco bench's two unused runs 10 mV either side of mid-window moved the mid-window and VWH frequencies by 0.3 to 0.6 % and Kvco at 1 GHz by 1.2 %, for 6 % less CPU.
     - Those runs also gave the later reads their settling time.
     - The runs were kept.
   * - The jitter estimate is 27.3 ps at tt_025C_1v80 against 10 ps.
     - The regulator's output noise is about 68 nV/sqrt(Hz) from 1 to 30 MHz, ten times its budget, from the mirror load and the tail sinks of its degenerated pairs, and the bias cell's flicker below 100 kHz.
     - Open, listed. The regulator's error amplifier and its reference filter must be redesigned.
   * - A deck of the standby bench printed no figure in the blocks bench.
     - bench.py takes only figure names that begin with a cell or bench prefix, and "standby" was not one.
     - The prefix was added.

Drawn vco
---------

These failures were met while the vco was drawn in Magic (layout/vco.tcl) and its extraction was put back into the loop. Figures come from capacitance-only extractions at tt_025C_1v80 unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The extracted regulator oscillated with 1 mA of DC load at tt (33 mV peak-to-peak) and from 0.8 mA at ff_n40C_1v89 (57 mV at 1 mA), where the ring draws 0.3 to 0.55 mA and more in band 0.
     - About 42 fF of wiring on o1, the first stage's output, lowered the second pole. Swapping the Miller capacitor's plates, to put o1 on the top plate, moved only 6 fF off o1 and left every case oscillating.
     - The nulling resistor XE3 was halved to about 16 kOhm (l = 15). The extracted regulator is stable up to 2 mA at tt and ff, and a 0.4 to 1 mA step settles to 1 mV in 28 to 37 ns.
   * - The reference string's resistors, drawn as segments whose lengths add up to the schematic's, put vr0 and vmid 12 and 10 mV high.
     - Each joint between segments adds two contact heads to the resistance.
     - The segments are drawn shorter, so that each resistor simulates within 0.005 % of its schematic value. LVS sees them 0.7 % short, inside its 1 % tolerance.
   * - After the halves were joined, LVS of the whole vco found VREG, VDD and EN split between the regulator and the core, while DRC was clean.
     - The joints were drawn at the core's own pin heights, not at its placed heights, so they ended in empty space.
     - The joints add the core's placement offset.
   * - The regulator cell landed 0.6 um low in the top cell.
     - Magic's getcell puts a cell's outline, not its origin, at the box.
     - A placement step reads the cell's outline first and offsets the box by it.
   * - With the extracted vco the settling run at ss_105C_1v71 was still 102 ps off when it ended at 2.4 us, so lock_corners failed there. tt and ff held only after a long tail.
     - The preset VCTRL comes from the vco bench's mapping, read with the ring's pulsed current, while the settling run's regulator carries the fitted ring's steady current. With the extracted regulator the two differ by up to 7.4 mV of VREG (0.6 % of frequency at ss), which the filter's integrating capacitor then had to absorb.
     - A 60 ns run of the settling deck with the pump off reads VREG at the preset, and VCTRL is corrected once by the mapping's local slope. Every corner now holds from 1.6 to 1.8 us.
   * - The first CI run with the drawn vco took about 58 minutes, over the limit of 45.
     - Each vco bench run takes 1.3 to 2 times as long on the extracted halves, whose transistors are drawn as fingers. The supply bench ran the whole vco bench only to find the 1 GHz point, and the vco's own configuration added its ripple bench beside the loop bench.
     - The supply and ripple benches start at the 1 GHz point of the committed parameter set and trim VCTRL on short runs. The settling run is 2.1 us, and the transistor probes run beside it. Running the vco's configuration at a lower priority starved its ripple bench past its 30 minute limit, so it runs at normal priority with 60 minutes.
   * - The drawn ring ran at 0.915 of the schematic with its 15 fF wire estimates in band 0 and 0.95 in band 7, below the 0.95 first hoped for.
     - Each ring node carries 21.5 to 23.7 fF of wiring and coupling, and the bank's bottom plates add their own capacitance to the substrate, which the schematic did not have. Halving that bottom-plate capacitance in the netlist raised band 0 by 6 %.
     - Kept: the extracted ring still reaches band 0 at VWH of 1182 MHz at ss_105C_1v71, above the 1080 MHz that the range with margin asks.

Quiet regulator
---------------

These failures were met while the regulator was redesigned for noise, with the mapping at 16 times its first current, the reference and tail-bias filters moved to a few kHz with a bypass while CPEN is low, and the regulator sensing VREG at the ring. Figures come from schematic runs of the regulator with the bias cell, VCTRL driven through 1 kOhm and a resistor for the ring's load of band 0 or band 7, at tt_025C_1v80 unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The mapping at 16 times its current with the first compensation scaled (Miller capacitor four times larger, nulling resistor a quarter) gave -35.7 dB of rejection at 10 MHz at tt and -34.5 dB at ss_105C_1v71, and 50.9 nV/sqrt(Hz) at 100 kHz.
     - The faster first stage moved the crossover up while the pass gate's pole stayed where the 80 uA second stage put it.
     - The second stage runs at 280 uA, the Miller capacitor is 2.4 pF with about 3.4 kOhm of nulling resistance, the pass device is 200 um wide and an 80 uA bleed holds its transconductance at light load. Worst peaking 2.47, 2.78 and 2.27 dB and rejection -37.6, -37.1 and -37.3 dB at tt, ss and ff.
   * - 80 or 160 pF of MOS capacitance added to VREG peaked the regulator 4.0 and 4.8 dB at ss and lost rejection (-32.9 and -32.2 dB).
     - A larger output capacitance lowers the output pole toward the crossover.
     - VREG keeps its 80 pF in total.
   * - Compensation trials around the final one peaked too far: the nulling resistor a third lower 5.6 dB at ss, the Miller capacitor at 3 units on the first 80 uA second stage 4.0 dB at ss, a 320 uA second stage 3.3 dB at ss, a 240 uA second stage with 3 units of Miller capacitance 9.7 dB at ff (24 degrees of margin), a pass device of 0.25 or 0.3 um length 3.6 to 5.5 dB at ff, a 160 uA bleed 5.1 dB at ff. A 160 uA second stage gave -36.0 dB of rejection at ss.
     - Each moves either the pass gate's pole or the zero against a crossover that spans 35 to 120 MHz over the corners.
     - The final values above, found between these trials.
   * - A filter of about 1 MOhm and 20 pF on the gates of the string feed and the tail mirror held the bias line at 1.49 V at closure after a wake.
     - The filter's capacitor charges from the bias cell's small current.
     - Left out. The tap filters alone hold VREG at 37 nV/sqrt(Hz) at 100 kHz.
   * - A bypass of the tap filters by a pfet alone did not conduct at wake.
     - The taps start from ground, where the pfet has no gate drive.
     - Each bypass is a transmission gate.
   * - After a wake the references were still 0.84 to 1.06 V low when CPEN rose 640 ns later, and VREG about 1.25 V low, at every corner. With CPEN held low they came within 1 mV only after 10 to 18 us.
     - The string's 10 uA charged about 14 pF of tap filter capacitance through the 125 kOhm string, and the tail mirror's 20 uA charged about 50 pF of sink gates. No bypass switch can make up for that.
     - The string runs at 48 times its first current through three of the monitor's 625 Ohm units in parallel for each of its units, fed by cascoded mirrors so that VR0 does not move with the supply, and the tail bias has its own 160 uA feed into a diode of eight sink units. The tap filters are 7.2 MOhm with 4.5 pF on VR0 and 1.35 pF on VMID. At closure VR0, VMID and VREG lie within 0.66, 0.55 and 0.32 mV of their settled values at every corner (regulator_wake bench), for about 0.8 mA more.
   * - 32 times the string current with 3.6 pF and 0.45 to 0.9 pF on the taps left VR0 0.73 to 0.78 mV short at ss, and with 7.2 and 1.8 pF 4.7 mV short. A string feed of 4 or 6 units instead of 8 left it 4.7 and 0.91 mV short at ss, and a tail feed of 8 or 12 units left the tail 12.5 and 2.1 mV short.
     - Each slows the charging of the tap or sink gate capacitance at the slow corner.
     - The final sizes above.
   * - 16 times the string current with 1.8 pF on the taps gave -30.6 dB of rejection at 10 MHz.
     - The mapping pairs' gate capacitance couples supply ripple onto VR0 once its filter capacitor is small.
     - VR0 keeps 4.5 pF, and VMID about a third of it, so that the two taps' coupling partly cancels.
   * - The string feed without cascodes put VR0 2 % low and moved it 28 to 35 mV between 1.71 and 1.89 V, so the dropout reached 399 mV.
     - The feed's output resistance at a few hundred mV of drain room.
     - Self-biased cascodes on the nfet mirror and the pfet feed.
   * - Filter resistors of 9.6 to 14.4 MOhm, and the MOS decoupling capacitors, left the vco bench's regulator runs without an operating point: gmin and source stepping failed, ngspice fell back to a transient operating point with the filtered references unsettled, and the regulator's response read 19 to 21 dB of peaking that does not exist.
     - The vco bench held the whole vco with its enable low beside a second regulator, and the disabled vco's nodes gave Newton's method too little to hold on to.
     - The regulator's own runs moved to a bench of their own (regulator), which holds only the regulator and the bias cell and reaches its operating point by source stepping at every corner. The bench runner now fails any run whose source stepping fails, because the fallback leaves slow nodes unsettled without any error.
   * - With the plant parameter sets renewed from the quiet regulator's blocks runs, the logic bench's case ratio_change found the ring at 599.34 MHz at the instant lock asserted after a change from N = 10 to N = 6, 0.11 % from 600 MHz against the case's 0.1 %. It was still rising by about 0.008 MHz a reference cycle. The same plant with no closure error gave 599.23 MHz.
     - The renewed mapping is flatter above mid-window (0.487 against 0.520 of the first drawing), so calibration leaves a larger frequency error at closure, and the loop's slow pole carries it past the lock detector's two windows.
     - Not mended. The case stays in unchanged as a listed miss of the logic bench, which prints it on every run, and it stands in signoff/pending.

vco drawn again
---------------

These failures were met while the vco was drawn again for the quiet regulator.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - The ripple bench of signoff/vco.toml gave no figure at any corner, because each 400 ns run on the extraction took about 38 minutes of CPU and the bench passed its 60 minutes.
     - The extraction holds every finger of the regulator's transistors as a device of its own, 935 in all, against about a hundred devices in the regulator's schematic.
     - The bench runner joins the fingers that share model, size and all four nets into one device with m before it simulates. The circuit is the same, and a run takes about a tenth of the time. The ripple bench at three corners took 14 minutes in the CI run of commit 2686045.
   * - Contact areas of different types that touched or stacked broke the kit's KLayout via rules, while Magic's rules passed.
     - Magic fills each contact area with cuts on the area's own grid, so the cuts of two touching areas do not line up.
     - The via2 areas on the pass device's bars stand beside their via1 areas and stop short of the spines.
   * - A metal3 strap along the ring's VSS rail could not be drawn wider than 0.95 um.
     - It must keep 1.34 um from the MiM capacitors of the banks below and of the tap loads above (capm.11).
     - Kept at 0.95 um with via2 along its length. The VSS path measures 0.57 Ohm to the metal side of the ring's contacts.
   * - A resistance extraction of VDD, VSS and VREG alone put VREG 119 mV above the capacitance-only extraction (DC operating point at tt_025C_1v80, VCTRL 1.07867 V). The regulator's VDD sources sat up to 109 mV below the port, the split tails' sources 15 to 34 mV above VSS and the references' ground 52 mV above it, so the mirrors and tails no longer matched.
     - The regulator's sources reached their ports along the channels' metal2 tracks, in a chain of devices, and the string's 0.48 mA returned along a 1 um track. The capacitance-only extraction joins each net into one node and could not show it.
     - Each group of matched devices has a metal3 sheet of its own, fed from metal5 at its middle, and the references' ground has its own strap on metal3 and metal4 (vco layout, section Regulator supply). VREG now lies 0.3 mV from the capacitance-only figure.

Static phase offset
-------------------

These failures were met while the settling run's static phase offset was traced. Figures come from schematic runs outside CI: the loop bench's settling deck with a 200 ps start error for 3 us, copies of that deck with FB held at fixed delays and an ammeter in each connection of the pump, the regulator and the monitor to VCTRL and VINT, and the pump transfer testbench.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The settling run held a static phase offset of 20.3, 24.3 and 12.0 ps at tt, ss and ff against 10 ps, where the pump transfer testbench gave 6.7, 1.1 and 13.0 ps.
     - The detector's flops switch near 0.63 of the supply, and REF from the receiver rises in 78 to 108 ps from 20 to 80 % where FB rises in 45 ps. REF therefore reached UP 11, 17 and 7 ps later than FB reached DN, counted from their mid-supply crossings. The rest was the pump's own offset at the loop's VCTRL and bias current (next entry). The regulator's VCTRL input and the monitor's comparators and DAC buffer took less than 0.005 fC a cycle (0.4 ps), and no tail longer than the loop's own pole remained.
     - Each detector input has a buffer of two inverters, the first with a 6.72 um nmos against a 0.42 um pmos, which puts its effective threshold near mid-supply. With the loop's own edges the skew is 1.1, 4.1 and -1.7 ps. The pfd testbench prints it as pfd_edge_skew_ps from tanh edges of 92 and 45 ps. The settling run now holds 2.0, 5.3 and -4.5 ps with no remaining tail.
   * - The pump's offset moved with its bias current. At ss_105C_1v71 it was 1.1 ps on the testbench's 10 uA and 7.7 ps on the bias cell's 8.3 uA at the loop's VCTRL.
     - The minimum-width switches run saturated and conduct only with the gate near the rail. Driven edge for edge, both switches of a pair were off at the crossing, so their source node moved, and its refill at turn-on came from VCTRL. The DN switch's gate also overshot by 0.14 V before it turned off. About 0.5 fC left VCTRL at turn-off whatever the current, against a turn-on charge that scales with it.
     - Each switch gate has a driver whose turn-off edge comes through a long device (nmos l = 0.38 um on the DN pair, pmos l = 0.22 um on the UP pair), so the switches of a pair always overlap. The transfer testbench also runs a copy on the bias cell's current and prints pump_offset_bias_ps. It now gives -0.3, -3.1 and 0.7 ps at tt, ss and ff (codes 12, 13 and 11), and -0.5, 1.6 and -2.0 ps on the bias cell's current.
   * - With the offset removed, the settling run from 200 ps was still judged unlocked at ss_105C_1v71 after 2.1 us on the extracted vco (loop bench of signoff sim, outside CI), and at ff_n40C_1v89 or tt_025C_1v80 when the schematic runs were cut at 2.6 or 2.8 us.
     - The loop's slow pole, slower at ss where the ring's gain is lowest, still carried 2 to 3 ps, and once settled the error wanders by about 1 ps over a few hundred nanoseconds. The tail fit over the last 60 cycles read either as a ramp with no bend.
     - The settling run lasts 3.0 us, at which every corner of the schematic runs was judged locked with under 0.2 ps of tail.

Routed logic and CI time
------------------------

These failures were met while the logic's power was measured on its routed netlist and while CI's wall time was brought back under its limit. Power figures come from `make logic-power` (the routed kirlock_ctrl with its parasitics, five microseconds of the logic bench's locked case at N = 10, Liberty tt_025C_1v80), outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The routed logic drew 3.89 mW while locked, against the plan's 0.5 mW, which put the active power at about 12.6 mW against 12 mW.
     - The stock flow built its clock trees mostly from clkbuf_16 (1.88 mW in 74 buffers), and all 459 clocked flops saw every REFCLK and FB edge (1.89 mW), although most of them hold still while the loop is locked.
     - The trees use clkbuf_2 to clkbuf_8 with larger sink clusters (3.23 mW), and five register groups that are idle while locked (sequencer, divider, FB count measurement, phase-window calibration and register block, 333 flops) run on REFCLK through library clock gates (1.34 mW at tt, 1.07 mW at ss and 1.55 mW at ff). The logic bench's output is the same line for line.
   * - CI took 50.4 minutes on eight cores against 45, and the stock flow's 23 minutes had no room beside it.
     - The two configurations had a fixed share of the cores each, each bench ran its decks one after the other, and the chain of the blocks bench's mismatch samples, one loop bench (31 to 37 minutes) and the pump fault's samples two at a time set the wall time.
     - Every simulation takes a core token from one pool for the machine, the loop bench runs its probes and ten-cycle run beside its settling run, a mismatch sample runs its two decks side by side, and the longest chains wait ahead of the others (continuous integration document).
   * - The first plan for the CI time left the monitor's tap decoder out of the settling run, which saved a fifth of each step and changed no edge by more than 0.01 ps over 300 ns.
     - The specification lets the settling run make only the oscillator and the dividers behavioural.
     - The decoder stays on transistors, and the time comes from running the two runs side by side (design review, R31).

Wake from standby
-----------------

These failures were met while the blocks that start at wake were made ready before the steps that need them. Figures come from the wake bench (bias cell, receiver, monitor with its DAC buffer on the loop filter, regulator with the ring's load and the pump's mirrors, from the standby state at the logic's own timing) on schematics with the kit's corner models, outside signoff, unless a signoff run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Woken from standby, the monitor's bias line settled 436 ns after WAKE and its taps not within the run, so VINT was 1099 mV short of its code at closure from 0 V and 516 mV short from VWH at tt, and the pump's sink was 97 % short.
     - The bias cell followed RX_EN, and the monitor's bias line (about 770 um2 of gate on 10 uA) and its resistor string started from zero at every wake.
     - The bias cell's core and IBMON, the string, the buffer's bias and the comparators' tails run in standby, and one tenth of IBCP keeps the pump's bias gates near their level. Standby power rose to 0.17 mW at tt.
   * - With the bias kept alive, the taps were still 10.1 mV off at the start of the precharge.
     - IBCP and IBREG left triode when they were switched on at wake, and their gate charge kicked the shared gate line, which IBMON carried onto the string.
     - IBCP and IBREG are switched in their drains, and IBMON has its own diode branch off the reference with a 1.8 MOhm and 1.5 pF filter (taps within 0.02 mV at every corner).
   * - A quarter-width diode branch for IBMON ran about 30 % high, which put tap 40 at 1.45 V, beyond the DAC buffer's reach (VINT 3.4 to 8.6 mV short at closure).
     - The branch's devices did not match the mirror that sets the other outputs.
     - The branch is a full copy of the reference's output mirror.
   * - The comparators' tails, switched on at wake, pulled VWH and VWL about 6 mV down, and the string took over 200 ns to recover.
     - The input pairs' gate charge came from the string.
     - The tails mirror the buffer's bias and stay on in standby with the comparators' clock stopped.
   * - At ff_n40C_1v89 DRIVE rose only to 0.65 V in the wake bench.
     - The monitor named the internal AND of DRIVE and EN drive, and ngspice names are case-blind, so that net was the DRIVE port itself. Its inverter fought the logic's driver, which the first cut's benches never showed because they drove DRIVE from a source.
     - The internal net is named driveon.
   * - The wake bench's operating point with every enable high did not converge at ff_n40C_1v89.
     - The references' 7.2 MOhm filters and the kit cells on the enables.
     - That operating point alone is solved with the enables and VCTRL held and the filters bypassed, and the transient starts from the standby state.


Relock margin
-------------

These failures were met while relock was given margin at the worst mismatch sample. Figures come from kirlock_ctrl in Icarus around the committed plant parameter sets (model), and from plants made from them with the SAR comparator's offset set to +13.4 or -13.4 mV and the DAC buffer's error to +4 or -4 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - The worst of five mismatch samples relocked in 1.97 us, one lock window from the limit (CI run of commit d4a085d).
     - The conversion at standby entry and the precharge at wake both pass through the SAR comparator and the DAC buffer, whose offsets added 13 to 17 mV (two to three DAC steps) to the closure error. The divider's first FB edge, about 3.3 ring periods after its release, raised VINT by half a step to a step more.
     - An offset loop-back at entry cancels the comparator's and the buffer's offsets, a closure trim starts the precharge 0 to 2 steps low, and a phase miss restarts the lock windows. The worst sample of the blocks bench at tt then relocked in 1.02 us (CI run of commit 9260546), and the hand-made tt plants in 1.10 to 1.13 us.
   * - The pump code raised by half for the first half microsecond after closure gave no relock margin on its own (1.95 us on the tt plant with a -13.4 mV SAR offset, 1.97 us without it).
     - After the first transient VINT decays toward its lock value with R C1 = 0.72 us whatever the pump current, and when the code steps back the phase error returns to its unraised value (-402 ps before and -500 ps after the step back in one trace).
     - The raised code is kept to 32 cycles, where it still shortens a typical relock by 0.05 to 0.2 us, and the closure error is cut instead.
   * - With the raised code held for 50 cycles, lock rose while the code was still raised, and the blocks bench's linear loop read the raised pump code.
     - Two lock windows after four warm-up edges take 36 edges.
     - 32 raised cycles, which end before the earliest lock.
   * - A closure error of 2.4 %, the plan's budget, relocked in 1.86 and 2.50 us on the tt plant, and one hand-made ss plant (+13.4 mV SAR offset, 10 C cooler, N = 8) in 1.75 us.
     - The slow tail of the filter's zero, as above. Both signs relock within 1.68 us only up to about 0.6 % at tt, 0.8 % at ss and 1.2 % at ff.
     - None yet. The closure error is held under those figures by the loop-back and the trim, and the gap stands in signoff/pending.

Judges of the closed loop
-------------------------

These failures were met while the model comparison was given the three measures of the plan and the ten-cycle run its second start and its charge size. Figures come from the loop bench at each corner (`signoff sim`, extracted vco, other blocks schematic) on the tree of commit b113a2d with those changes, and from the committed tt plant against itself with one parameter scaled.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - A decay rate fitted as one geometric ratio over the first ten cycles is never a decided fit on this loop (6.7 % standard error on the noiseless plant).
     - The phase-step response is second order, with a per-cycle rate rising from 0.07 to 0.31 over the ten cycles.
     - The run is fitted as the plant's own trajectory raised to a power, so the fitted power is the ratio of the two decay rates cycle by cycle (0.14 to 0.43 % standard error with 0.5 ps rms of noise).
   * - The ten-cycle run's charge read 16 % low in its first cycle and up to 38 % high in its last against Icp times the error.
     - The charge was weighed with the filter's C2 (1.20 pF), but VCTRL also carries the regulator's inputs, the pump's output and wire, 1.57 to 1.76 pF in all as its relaxation toward VINT between pulses shows.
     - The bench weighs the charge with the capacitance that the relaxation gives, which does not depend on the pump current, so a weak pump still fails.
   * - The plan's model comparison could not be decided on the transistor runs: the slow tail's time constant has a standard error of 3.1 % at tt and 4.8 % at ss against 1 %, and the ten cycles' decay ratios 1.7 to 3.9 %, so model_error_pct is not printed. Decided parts: largest gap 4.9 and 6.6 %, settling run's decay 12.2 and 19.2 % at tt and ss.
     - The run's tail is not one exponential. Its time constant was 540 ns from a 226 ps start and 798 ns from 426 ps, against 642 ns in the plant, with steps of 1 to 5 ps and a creep of about 4 ps over the last 1.5 us. The ring speeds up for microseconds after it starts (next table).
     - Tried three times. A settling run from 400 ps did not pass the lock test within 3 us and left the tail undecided (2.75 %). The plant's C2 taken as VCTRL's measured capacitance, which the loop bench now does, brought the gap to 2.34 % and the decay to 1.54 % at tt in the CI run of commit 9260546, but left the tail's time constant 17.4, 33.0 and 37.4 % from the plant's at tt, ss and ff with standard errors of 2.4 to 3.3 %. The fitted offset of a larger start would need 0.7 to 1.2 ns. The row stands in signoff/pending until the ring's drift is removed.

Static phase offset of the all-transistor loop
----------------------------------------------

These failures were met while the difference between the settling run and make loop-full was traced. Figures come from short decks on the extracted vco at held VCTRL with the pump off (ring, divider and their loads, started as make loop-full starts them), outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - make loop-full settled to -21.0 ps at tt and about -22 ps with a tail still running at ss, where the settling run held +3.66 and +5.36 ps, and it undershot to -71 and -150 ps against -17 and -10 ps.
     - The bank leaves the bottom plate of every capacitor whose switch is off floating. After the ring starts, those plates swing below ground and recharge through the off switch's drain junction over microseconds, so the ring speeds up at fixed VCTRL by 2211, 4039 and 1174 ppm/us at tt, ss and ff in the first half microsecond, and the loop follows with FB early. The settling run's integrator is a static fit and cannot show it. The shape of FB's edge into the PFD moves the offset by only 1.4 ps.
     - None in this drawing. In a copy of the extracted netlist with a 1 MOhm res_high_po from each plate to its ring node, the drift fell to 133 ppm/us at tt, the rest being VREG's own creep, and the settling run and the all-transistor run settled to +0.85 and +1.17 ps, within 0.32 ps of each other. The resistors' own capacitance slowed the ring by about 10 %, so they are not the fix as drawn. The bank of switched MOS capacitors that replaces this one must give every plate a defined voltage.

Runs outside CI
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - make loop-full at three corners beside make wake at three corners ran the machine out of memory, and the kernel stopped the all-transistor run at ss_105C_1v71 after 32 minutes.
     - Each all-transistor deck keeps every node's waveform in memory, about 4 GB after 30 minutes of a 3.2 us run.
     - The runs at tt and ff were stopped so that the wake runs could finish. The loop decks should save only the vectors that they write, and no more than five such runs may share the machine until then.
