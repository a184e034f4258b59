# kirlock

kirlock is a supply-regulated ring PLL for SKY130 at 1.8 V. It clocks the network-on-chip of a packet switch at 600, 800 or 1000 MHz from a 100 MHz LVDS-level reference. A three-stage inverter ring runs from its own regulator, whose reference is the control voltage VCTRL, so the ring is tuned through its supply. A 3-bit switched capacitor bank sets the band. A clocked monitor with a 6-bit resistor-string DAC lets the control logic search the band, flag a control voltage that leaves its window, store VCTRL before standby and restore it on wake.

```
REFP,REFN -> refrx -> REFCLK ---------------------------------------------> logic (100 MHz)
                        |                                                     |  ^
                        v                                                     v  |
                       pfd -> chargepump -> VCTRL --> vco -> RING -> clkbuf -> CLK_OUT
                        ^                    |  \       (regulator, ring, bank, restorer)
                        |               loopfilter \                     |
                        |                   VINT <- monitor (comparators, DAC, precharge)
                        +--- FB <------------------------------ divider <+
```

The nine analog blocks are hand-written SPICE subcircuits in `spice/`, one block a file, connected by `spice/kirlock.spice`. Their testbenches are in `benches/`. The measurement code and, later, the loop model are the Python package in `model/kirlock`. The design is described in `doc/`.

## Results

RESULTS_TABLE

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
