# kirlock

kirlock is a supply-regulated ring PLL for SKY130 at 1.8 V. It clocks the network-on-chip of a packet switch at 600, 800 or 1000 MHz from a 100 MHz LVDS-level reference. A three-stage inverter ring runs from its own two-stage Miller regulator, which maps the control voltage VCTRL onto the ring supply as VREG = VR0 + 0.5 (VCTRL - VMID), so the ring is tuned through its supply between 1.15 and 1.35 V, well above the pfet threshold. The regulator's mapping pairs run at about 2 mA for low noise, its references VR0 and VMID and its tail bias are filtered near a few kHz and bypassed while the pump is off, so that they settle within the wake, and it senses VREG at the ring. A 3-bit switched capacitor bank sets the band. A clocked monitor with a 6-bit resistor-string DAC lets the control logic search the band, flag a control voltage that leaves its window, store VCTRL before standby and restore it on wake.

```
REFP,REFN -> refrx --REFCLK--+-------------------------------------------------> logic (100 MHz)
                             |                                  FB, CMP_HI, CMP_LO ^   |  BAND, NSEL, ICP, CODE,
                             v                                                     |   v  enables, RSTB
                            pfd -> chargepump -> VCTRL --+--> vco --RING--+--> clkbuf -> CLK_OUT
                             ^                     |     |  (regulator,   |
                             |                loopfilter |   ring, bank,  |
                             |                     |     |   restorer)    |
                             |                    VINT <-+- monitor       |
                             |                         (window, DAC,      |
                             |                          comparators)      |
                             +---------- FB <--------------- divider <----+
bias (core and IBMON always on, IBCP and IBREG with RX_EN): IBCP to chargepump, IBREG to vco, IBMON to monitor
```

The nine analog blocks are hand-written SPICE subcircuits in `spice/`, one block a file (the vco as its two halves, `vco_reg.spice` and `vco_core.spice`, under `vco.spice`), connected by `spice/kirlock.spice`. The vco is drawn in Magic from the kit's device generators by `layout/vco.tcl`, and signoff simulates its extraction in place of its schematic. Their testbenches are in `benches/`. The control logic kirlock_ctrl is SystemVerilog in `rtl/`, and its cocotb testbench, which closes the loop around a reference-cycle plant of the macro, is in `tests/logic/`. The transistor loop benches still hold the codes, enables and RSTB with sources. The measurement code and the plant, the first part of the loop model, are the Python package in `model/kirlock`. The design is described in `doc/`.

## Results

The vco is drawn, and every figure of its two halves comes from their extractions with capacitance only. The other blocks are still schematics with estimated wire loads. The figures were taken from the run of .ci/run on a clean clone of commit 9260546, in which `signoff run signoff/vco.toml` ended SIGNOFF PASS and `signoff run signoff/kirlock.toml` ended SIGNOFF OPEN, with only model_agreement failing, which stands in signoff/pending (see Continuous integration in doc/). The model rows come from kirlock_ctrl in Icarus around a plant fitted to each corner's block figures, and from the linear loop and noise model at the lock point that it reaches. The flow rows come from the route of kirlock_ctrl through the stock OpenROAD flow that CI makes, timed by OpenSTA at the library's slow and fast corners.

| Row | Limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Source, run | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ring_low | at most 570 MHz | 325.0 | 261.1 | 408.3 | extracted vco, blocks | met |
| ring_high | at least 1030 MHz | 1405.6 | 1152.9 | 1741.4 | extracted vco, blocks | met |
| band_overlap | at least 10 % | 56.0 | 48.1 | 63.0 | extracted vco, blocks | met |
| calibration | 0 failures | 0 | 0 | 0 | model (kirlock_ctrl around the plant fitted at the corner), blocks | met |
| loop_bandwidth | 2 to 6 MHz | 3.49 to 3.68 | 3.56 to 3.86 | 3.49 to 3.66 | model, blocks (N = 6, 8, 10) | met |
| loop_peaking | at most 1.5 dB | 0.69 | 0.57 | 0.84 | model, blocks (largest of N = 6, 8, 10) | met |
| jitter | at most 10 ps rms (tt) | 7.07 | | | model, blocks (estimate from device noise on the extracted vco, 6.19 ps from the regulator) | met |
| jitter_stretch | 7 ps rms (tt, stretch) | 7.07 | | | model, blocks | stretch, missed |
| ramp_tie | at most 100 ps | 11 | 29 | 3 | model, blocks (200 us ramp; the 10 ms ramp of make ramp is in doc/model.rst) | met |
| ramp_lock_drops | 0 | 0 | 0 | 0 | model, blocks | met |
| ramp_band_changes | 0 | 0 | 0 | 0 | model, blocks | met |
| relock | at most 2 us | 1.02 | 1.07 | 1.01 | model, blocks (largest of N = 6, 8, 10 and 10 C either way, wake figures from the wake bench) | met |
| relock_mismatch | at most 2 us, 5 samples | 1.02 | | | model, blocks (largest of five samples) | met |
| spur_mismatch | at most -32 dBc, 5 samples | -95.7 | | | model, blocks (largest of five samples) | met |
| standby_power | 0.2 mW (stretch) | 0.174 | 0.136 | 0.224 | schematic and extracted vco, blocks (standby bench, bias cell and monitor string kept alive) | stretch, missed at ff |
| lock_typical | locked (tt) | 1 | | | extracted vco, loop (settling run with fitted offset 2.71 ps and tail -0.11 ps, and two ten-cycle runs) | met |
| lock_corners | locked | 1 | 1 | 1 | extracted vco, loop (fitted offsets 2.71, 5.57 and -3.58 ps) | met |
| reference_spur | at most -32 dBc (ss) | | -80.0 | | extracted vco, loop (settling run, held cycles) | met |
| active_power | at most 12 mW (tt) | 10.06 | | | extracted vco, loop (ten-cycle run, 8.74 mW) plus the logic's 1.32 mW, a Liberty estimate on its routed netlist with the locked case's activity | met |
| model_agreement | at most 20 % | not printed | not printed | not printed | model against extracted vco, loop (largest gap 2.34, 7.20 and 2.61 %; slow tail 17.4, 33.0 and 37.4 % with undecided fits) | pending |
| supply_ripple | at most 30 ps | 21.37 | 21.58 | 21.77 | extracted vco, supply (vco and clkbuf) | met |
| logic_bench | 0 failures | 0 | | | model (kirlock_ctrl around the committed plants), logic, with feedback_at_reference a listed miss | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus, reset | met |
| flow_routed | 0 violations | 0 | | | routed kirlock_ctrl, flow (routing and antenna checks) | met |
| flow_setup_slack | at least 0 ns | 0.67 (ss_100C_1v60), 1.40 (ff_n40C_1v95) | | | routed kirlock_ctrl and its parasitics, flow (OpenSTA, 5 % derate) | met |
| flow_hold_slack | at least 0 ns | 0.20 (ss_100C_1v60), 0.12 (ff_n40C_1v95) | | | routed kirlock_ctrl and its parasitics, flow (OpenSTA, 5 % derate) | met |
| divider_recovery (own row) | 0 unrecovered states | 0 | 0 | 0 | schematic, divider_recovery | met |
| vco_supply_ripple (signoff/vco.toml) | at most 30 ps | 9.89 | 12.25 | 7.95 | extracted vco alone, ripple | met |

The drawn vco passes Magic's full design rules and the kit's KLayout deck and matches its schematic in netgen. It covers 169,290 um2 (1070.9 by 158.1 um), most of it the regulator with its 80 pF of decoupling, of which about 22 pF are MOS capacitors under the MiM beside the ring core. The supply path measures 0.94, 2.42 and 0.57 Ohm from the VDD port to the pass device, from the pass device to the ring and from the ring to the VSS port (resistance extraction outside CI, described in doc/layout.rst), and the planted layout fault (a missing via on one bank switch) is caught by LVS.

kirlock_ctrl is routed by the kit's stock OpenROAD flow in CI: 2,945 cells after synthesis (27,375 um2) and 30,566 um2 of cells at 45 % utilisation after routing, with no routing or antenna violation (CI run of commit 9260546). Five register groups that hold still while the loop is locked run on REFCLK through library clock gates, and the clock trees use buffers no larger than clkbuf_8, so the logic takes 1.32 mW while locked at tt_025C_1v80 (1.05 and 1.53 mW at ss and ff, Liberty estimates on the routed netlist with its parasitics and the activity of the logic bench's locked case). The stock flow repairs the slow and fast library corners, and OpenSTA times the route at each on its own with a 5 % derate.

locked is 1 when the loop bench's runs hold: the settling run, with the ring and divider replaced by a phase integrator fitted at the corner, settles from about 200 ps, holds within 5 ps of its own mean for 20 reference cycles, and ends within 10 ps of static phase offset with under 2 ps of tail still to come in an exponential fitted to its last 60 cycles, and two ten-cycle runs on transistors alone, from FB 300 ps late and 300 ps early, show exactly 10 output cycles and a correcting pump charge within 25 % of Icp times the error in every cycle. The runs, the all-transistor settling runs of `make loop-full` and the CPU times are in doc/loop.rst. Figures of the plan that are not rows of the specification, and that the design does not meet yet (the regulator's peaking at ss and ff, its rejection with VCTRL on the loop filter, its references at closure on the extraction, its step and power, the pump's transfer error at 5 ps, the ring drift at the slow corner), are listed in signoff/pending, with the parts not built yet. The vco's layout is described in doc/layout.rst, the model and its figures in doc/model.rst, and the blocks' runs at the crossings of the specification's ranges in doc/crossings.rst. Design failures and their fixes are kept in doc/failures.rst, and the review of the plan in doc/design_review.rst.

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine (it is installed there, not in this repository). `signoff run signoff/kirlock.toml` runs every bench of `signoff/kirlock.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which are kept in `signoff/kirlock.limits.toml`. `signoff run signoff/vco.toml` holds the drawn vco to DRC, LVS and its own supply-ripple row (`signoff/vco.limits.toml`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`, and SIGNOFF FAIL that something else failed. Every limit not yet met and every part not yet built is listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice and `signoff`:

| Purpose | Command |
| --- | --- |
| Closed loop at tt_025C_1v80 on the schematics (vco, ring and receiver benches, then the settling run and the ten cycles on transistors; signoff runs the same bench on the extracted vco) | `python3 -m pip install -r requirements.txt && make loop` |
| Control logic bench alone (kirlock_ctrl in Icarus around the loop's plant, about a minute) | `python3 -m pip install -r requirements.txt && python3 benches/logic.py logic` |
| Reset test of the control logic | `python3 benches/logic.py reset` |
| Cold starts, relock and the specification's 10 ms temperature ramp around each corner's committed plant (about 12 minutes of CPU a corner) | `make -j3 ramp` |
| The vco's layout, as Magic cells and GDS in build/layout | `make layout` |
| Tests and sign-off, as CI runs them | `bash .ci/run` |

Other targets: `make blocks CORNER=ss_105C_1v71` runs the block benches at one corner (with the corner's own resistor and capacitor models, on schematics), `make loop-full CORNER=...` the all-transistor settling run on the netlist of the last signoff run, `make wake` the loop on transistors from standby through WAKE to lock at every corner on the same netlists, `make supply` the supply-ripple bench, `make tuning` the tuning-curve sweep, `make loop-behavioural` the loop on behavioural blocks, `make loop-swaps` the behavioural loop with one block at a time on transistors, `make crossings` the shortest bench of each block at the crossings of the specification's ranges, `make plots` the plots in `doc/` from the results of `make tuning`, `make loop` and `make loop-full`, `make layout-plot` the layout picture in `doc/`, `make flow` the route of kirlock_ctrl through the stock OpenROAD flow into build/flow (about 20 minutes on one thread, once for every change of the RTL or the flow's configuration) with the flow bench's figures, `make logic-power CORNER=...` the logic's power on that route, and `make check` the tests of the measurement code. Every simulation takes a core token from one pool for the machine (`benches/cores.py`), so runs started by hand beside CI share its cores instead of adding to them.

Python packages come from PyPI (numpy, scipy, matplotlib, pytest, cocotb). ngspice 45, Magic, netgen, KLayout, Icarus Verilog, OpenROAD with its stock flow under /opt/orfs, Yosys, OpenSTA, the sky130A PDK and `signoff` are taken from the machine, and .ci/run installs Icarus from Debian's packages where the machine lacks it.
