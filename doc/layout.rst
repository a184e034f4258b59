vco layout
==========

The vco is drawn in Magic by one script, layout/vco.tcl, which places the kit's device generators and wires them by coordinates. `make layout` runs it in build/layout and leaves the cells vco_reg, vco_core and vco (the top cell, which holds the other two) as .mag files, and vco.gds. `make layout-plot` draws doc/layout.png from that GDS with KLayout. Neither the GDS nor an extraction is kept in the repository.

.. image:: layout.png
   :width: 100 %

Floorplan
---------

The vco is 1070.9 by 158.1 um (169,290 um2). The regulator (vco_reg) takes the whole outline, and the ring core (vco_core, 55.6 by 42.3 um) is placed in a notch at its foot, 742.8 um from the left edge. Three groups of the regulator sit left to right.

The reference string (XS2 to XS9, each three 5.73 um segments in parallel) and the filter resistors XT5, XF1 and XF2, drawn in segments of 100 um, take the left 306 um. The capacitors XT6, XF3, XF4 and the Miller capacitor XE4 lie over them as one row. A column of metal1 trunks joins the tracks of the four routing channels between the resistors and the device rows.

Four device rows follow, each with a channel of metal2 tracks below it. The first holds the long nfets (XT3, the sinks, XE2 and XBL), drawn as fingers of at most 26 um so that every part of their diffusion is within 15 um of the guard. The second holds the three mapping pairs with their degeneration resistors, the nulling resistor XE3, the input mirror XN1 to XN8 and the small switches. It starts 0.6 um right of the first row so that no drop from one row meets a drop from the other in their shared channel. The third holds the mirror load, the second stage, the tail and tap feeds XT1, XT2, XP6 and XP7, the cascode XB5 and the pfet switches, with XP1 and XP5 beyond its well. The fourth holds the 48/4 mirrors and the lvt string and tail feeds XS1, XS10, XP2 and XP3. The regulator's pins face the core across a 4 um channel, each at the height of the core pin it meets.

The supply path is placed around the ring core. The pass device XMP (20 fingers of 10 um) stands just above the core's VREG rail. Its source bars run left to a VDD spine, which also feeds the analog rows through the top channel, and its drain bars run right to a VREG spine that drops onto the rail. The decoupling capacitor XCD (8 by 4 units of 30 by 30 um) lies right of the core, with the MOS capacitors XCM1 to XCM4 under it in two stacks of two. Their gates and their VSS are led out on metal2 straps to the array's edges. A metal5 sheet covers the array, the pass device and the regulator's own VREG trunk (XBL, XDIS), and takes the top plates through a metal4 bar along the array's top edge. The bottom plates meet a metal4 bar under the array, which joins a VSS column between the core and the array and a metal5 VSS bar along the foot of the cell back to the regulator's VSS trunk.

The joints between the halves are drawn only in the top cell:

- VSS, EN, enb and VDD cross the channel straight into the core's pins.
- VSENSE crosses into the core's VREG pin at the left end of its rail, which carries no ring current.
- VSSREF climbs to metal5 in the channel and comes down on the left end of the ring's VSS rail.
- VREG comes from the spine over the ring's whole rail on metal3, metal4 and metal5 with via arrays.
- A metal3 strap with via2 along the ring's VSS rail leads to the VSS column. It is only 0.95 um tall because it must keep 1.34 um from the MiM of the banks below and of the tap loads above (capm.11).

Large contacts are drawn as contact areas, which Magic fills with cuts. Cut areas that touch, or that stack on a cut area of another type, are not filled on one grid and break KLayout's via rules, so the via2 of the pass device's bars stand beside their via1 and stop short of the spines.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VCTRL, IB, CPEN
     - metal2
     - left edge of the regulator, at the foot of the cell
   * - VDD
     - metal4
     - on the VDD spine, left of the pass device
   * - VSS
     - metal3
     - on the VSS column, right of the core
   * - EN
     - metal3
     - in the channel left of the core
   * - BAND0 to BAND2
     - metal2
     - bottom edge, right of the core
   * - RING
     - metal4
     - bottom edge of the core

Supply path
-----------

The path resistances come from a resistance extraction of the flattened vco (Magic, extresist with a tolerance of 0.0001 and no simplification), made outside signoff. With the devices removed, each figure is the resistance between the port's label node and the named terminals tied together, taken at the metal side of the devices' diffusion contacts. Those contacts belong to the kit's devices, and in the ring alone they add about 7 Ohm to each rail, so they are left out of the limit of 3 Ohm. The first drawing, measured the same way, is given for comparison.

.. list-table::
   :header-rows: 1

   * - Path
     - This drawing (Ohm)
     - First drawing (Ohm)
   * - VDD port to XMP sources
     - 0.94
     - 15.8
   * - XMP drains to the ring's pfet sources
     - 2.42
     - 18.1
   * - ring's nfet sources to VSS port
     - 0.57
     - 2.5

Most of the 2.42 Ohm lies in the pass device's own local interconnect and contacts, which scale with its width (1.60 Ohm at 300 um). XCD's top plates are 0.35 Ohm from the ring's sources.

Checks and extraction
---------------------

signoff/vco.toml holds the drawn vco to Magic's full design rules and the kit's KLayout deck, to an LVS match by netgen against spice/vco.spice with its two halves, and to the ripple row on its capacitance-only extraction. In signoff/kirlock.toml the two halves are cells of their own, each with its layout, because a listed parent would hide its children's layout. The loop and block benches therefore simulate both extractions, but not the joints between them.

.. list-table:: signoff run of signoff/vco.toml on this drawing, CI run of commit 2686045
   :header-rows: 1

   * - Check
     - Result
   * - DRC (Magic and KLayout)
     - pass
   * - LVS
     - match
   * - ripple.tie_pp_ps at tt, ss, ff (extracted, limit 30 ps)
     - 10.22, 12.62 and 8.21 ps
   * - LVS with the fault bank_switch_via applied
     - no match (one net more in the layout, the open bottom plate of a bank capacitor), so the fault is caught

The extraction holds 935 transistor fingers, most of them in the regulator, and a 400 ns ripple run on it took about 38 minutes of CPU. The bench runner joins the fingers that share model, size and all four nets into one device with m before it simulates, which gives the same edges within 0.003 ps in about a tenth of the time, so the ripple bench at three corners took 14 minutes in CI. The supply bench was also started once on the resistance extraction at tt_025C_1v80, as a check of the supply path, but there every finger sits on its own node of the resistance network, so the fingers cannot be joined, and the run was stopped unfinished. No tie_pp_ps on the resistance extraction is recorded, and the check stands in signoff/pending. The capacitance-only figure at tt is 10.22 ps (ripple bench) and 21.60 ps with clkbuf (supply bench of signoff/kirlock.toml), both from the CI run of commit 2686045.

The core is drawn as before. The drawn ring runs at 0.915 of the schematic with its former 15 fF wire estimates in band 0 and at 0.95 in band 7 (VREG forced at 1.15 and 1.35 V, tt_025C_1v80). Each ring node carries 21.5 to 23.7 fF to everything in the core's own extraction, about 5.7 fF of it to VREG, 4.6 to 5.6 fF to VSS and 8.9 fF to its own bank's bottom plates. n3 carries 2 fF more than the others for the closing wire. The joints add 0.2 to 0.4 fF to each ring node and 1.4 fF to t1, which the VSSREF strip passes over.

.. list-table:: wiring capacitance to everything, capacitance-only extraction of the vco (signoff, tt)
   :header-rows: 1

   * - Net
     - fF
   * - n1, n2, n3
     - 21.9, 22.0, 23.9
   * - gate (pass device gate)
     - 222
   * - o1, da
     - 381, 274
   * - vr0, vmid
     - 396, 219
   * - top, mid
     - 363, 119
   * - pg, pc
     - 392, 378
   * - nbf, nbias
     - 992, 167
   * - VREG (without XCD and XCM)
     - 3470
   * - VCTRL, IB, CPEN
     - 85, 93, 134
