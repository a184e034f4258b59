# kirlock

kirlock is a supply-regulated ring PLL for SKY130 at 1.8 V. It clocks the network-on-chip of a packet switch at 600, 800 or 1000 MHz from a 100 MHz LVDS-level reference. A three-stage inverter ring runs from its own two-stage Miller regulator, which maps the control voltage VCTRL onto the ring supply as VREG = VR0 + 0.5 (VCTRL - VMID), so the ring is tuned through its supply between 1.15 and 1.35 V, well above the pfet threshold. A 3-bit switched capacitor bank sets the band. A clocked monitor with a 6-bit resistor-string DAC lets the control logic search the band, flag a control voltage that leaves its window, store VCTRL before standby and restore it on wake.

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
bias (enabled with RX_EN): IBCP to chargepump, IBREG to vco, IBMON to monitor
```

The nine analog blocks are hand-written SPICE subcircuits in `spice/`, one block a file, connected by `spice/kirlock.spice`. Their testbenches are in `benches/`. The codes, enables and RSTB are held by sources in the loop benches until the logic exists. The measurement code and, later, the loop model are the Python package in `model/kirlock`. The design is described in `doc/`.

## Results

Figures come from schematic netlists, since no block is drawn yet. They were taken from a run of .ci/run on a clean clone of this tree, in which only the supply bench failed (its cell list lacked the divider that its load uses), and the supply figures from signoff sim runs of the corrected supply bench at each corner. Model rows wait for the loop model, and the logic and flow rows for the logic.

| Row | Limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Source, run | Status |
| --- | --- | --- | --- | --- | --- | --- |
| ring_low | at most 570 MHz | 107.6 | 183.6 | 29.0 | schematic, blocks | met |
| ring_high | at least 1030 MHz | 1910 | 1747 | 1998 | schematic, blocks | met |
| band_overlap | at least 10 % | 96.6 | 91.9 | 99.3 | schematic, blocks | met |
| calibration | 0 failures | | | | model, blocks | not built |
| loop_bandwidth | 2 to 6 MHz | | | | model, blocks | not built |
| loop_peaking | at most 1.5 dB | | | | model, blocks | not built |
| jitter | at most 10 ps rms (tt) | | | | model, blocks | not built |
| jitter_stretch | 7 ps rms (tt, stretch) | | | | model, blocks | not built |
| ramp_tie | at most 100 ps | | | | model, blocks | not built |
| ramp_lock_drops | 0 | | | | model, blocks | not built |
| ramp_band_changes | 0 | | | | model, blocks | not built |
| relock | at most 2 us | | | | model, blocks | not built |
| relock_mismatch | at most 2 us, 5 samples | | | | model, blocks | not built |
| spur_mismatch | at most -32 dBc, 5 samples | | | | model, blocks | not built |
| standby_power | 0.2 mW (stretch) | | | | schematic, blocks | not built |
| lock_typical | locked (tt) | 0 (error wanders 31 ps peak-to-peak) | | | schematic, loop | missed |
| lock_corners | locked | 0 (error wanders 31 ps peak-to-peak) | 0 (final error -46 ps) | 0 (final error -126 ps) | schematic, loop | missed |
| reference_spur | at most -32 dBc (ss) | | not measured (-58.6 from unlocked cycles) | | schematic, loop | missed, the loop does not lock |
| active_power | at most 12 mW (tt) | 3.25 | | | schematic, loop (logic at its 0.5 mW budget) | met |
| model_agreement | at most 20 % | | | | model and schematic, loop | not built |
| supply_ripple | at most 30 ps | 22.3 | 16.7 | 37.6 | schematic, supply (signoff sim) | missed at ff |
| logic_bench | 0 failures | | | | logic | not built |
| logic_reset | 0 unknown outputs | | | | logic | not built |
| flow_routed | 0 violations | | | | flow | not built |
| flow_setup_slack | at least 0 ns | | | | flow | not built |
| flow_hold_slack | at least 0 ns | | | | flow | not built |

The closed loop at tt_025C_1v80 is described, with its lock transient and CPU time, in doc/loop.rst. Block figures at the three corners are in the logs of the blocks bench. Design failures and their fixes are kept in doc/failures.rst, and the review of the plan in doc/design_review.rst.

## Sign-off

The project is judged by `signoff`, a tool the project needs on the machine (it is installed there, not in this repository). `signoff run signoff/kirlock.toml` runs every bench of `signoff/kirlock.toml` at the typical, slow and fast corners and holds each figure to the specification's limits, which are kept in `signoff/kirlock.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is on `signoff/pending`, and SIGNOFF FAIL that something else failed. Every limit not yet met and every part not yet built is listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the PDK under `$PDK_ROOT`, ngspice and `signoff`:

| Purpose | Command |
| --- | --- |
| Closed loop on transistors at tt_025C_1v80 (block benches, then the loop from a 1 ns phase error) | `python3 -m pip install -r requirements.txt && make loop` |
| Tests and sign-off, as CI runs them | `bash .ci/run` |

Other targets: `make blocks CORNER=ss_105C_1v71` runs the block benches at one corner, `make supply` the supply-ripple bench, `make loop-behavioural` the loop on behavioural blocks, `make loop-swaps` the behavioural loop with one block at a time on transistors, `make plots` the plots in `doc/` from the results of `make loop`, and `make check` the tests of the measurement code.

Python packages come from PyPI (numpy, matplotlib, pytest). ngspice 45, the sky130A PDK and `signoff` are taken from the machine.
