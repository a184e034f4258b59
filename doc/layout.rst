vco layout
==========

The vco is drawn in Magic by one script, layout/vco.tcl, which places the kit's device generators and wires them by coordinates. `make layout` runs it in build/layout and leaves the cells vco_reg, vco_core and vco (the top cell, which holds the other two) as .mag files, and vco.gds. `make layout-plot` draws doc/layout.png from that GDS with KLayout. Neither the GDS nor an extraction is kept in the repository.

.. image:: layout.png
   :width: 100 %

Floorplan
---------

The regulator (vco_reg, 472.9 by 143.4 um) is on the left. Its capacitors form one row along the top (XB8, XF3, XF4, the Miller capacitor XE4, and the decoupling capacitor XCD as 11 by 4 units of 30 by 30 um) and cover the transistors and resistors, which are wired on metal1 and metal2 only. The reference string and its filter resistors take the left part. Four device rows to the right hold the long nfet sinks, the three mapping pairs with their degeneration resistors drawn as XA1, XA3, XA2 (and likewise for C and D), the mirror load and second stage, and the 48/4 mirrors beside the pass device XMP, which is 20 fingers of 15 um with 2 um source and drain bars.

The ring core (vco_core, 55.6 by 42.3 um) sits 14 um to the right of the regulator and above its pins. Its left part holds the enable inverter, the level restorer, the coupling capacitor XCT1 and the self-bias resistor XRF. The three ring stages are identical 10 um columns, placed in the order that drives n1, n2 and n3, so that only the closing wire from n3 runs back along the row. Each column's bank capacitors sit over their own switches, and a 4 um VREG rail runs along the top of the pfets.

Five metal3 risers in the channel between the two cells join VSS, VDD, VREG, enb and EN. They are drawn only in the top cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VCTRL, IB
     - metal2
     - left edge of the regulator, at the foot of the cell
   * - VDD, VSS, EN
     - metal3
     - risers in the channel
   * - BAND0 to BAND2
     - metal1
     - right edge of the core
   * - RING
     - metal4
     - bottom edge of the core

Checks and extraction
---------------------

signoff/vco.toml holds the drawn vco to Magic's full design rules and the kit's KLayout deck, to an LVS match by netgen against spice/vco.spice with its two halves, and to the ripple row on its capacitance-only extraction. In signoff/kirlock.toml the two halves are cells of their own, each with its layout, because a listed parent would hide its children's layout. The loop and block benches therefore simulate both extractions, but not the risers between them, which add a few femtofarads to nets that already carry 80 pF (VREG) or are static.

The drawn ring runs at 0.915 of the schematic with its former 15 fF wire estimates in band 0 and at 0.95 in band 7 (VREG forced at 1.15 and 1.35 V, tt_025C_1v80). Each ring node carries 21.5 to 23.7 fF to everything, about 5.7 fF of it to VREG, 4.6 to 5.6 fF to VSS and 8.9 fF to its own bank's bottom plates. n3 carries 2 fF more than the others for the closing wire. These figures come from the core's extraction alone, made while it was drawn.
