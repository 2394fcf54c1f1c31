Routed block
============

inlat_cells_block is a two-word, eight-bit slice of the register file built from the central row cells in standard-cell rows, as a user would place and route them beside other logic.
The data inputs and the write enable of each word are captured in flops on the rising edge of CLK.
Each word's pulse generator fires on the falling edge of CLK while its captured enable is high, and its WP and WPB go to the eight latches of the word.
The read drivers of the two words share eight tri-state read bitlines, which leave the block as outputs and carry the complement of the selected word.
The block is the netlist ``block/inlat_cells_block.v``, placed and routed by ``block/route.tcl`` in OpenROAD and streamed to GDS by ``block/stream.py``.
``signoff run signoff/inlat_cells.toml`` judges its GDS in the check routed.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock of the flops and the pulse generators
   * - D[7:0]
     - input
     - write data, captured on the rising edge
   * - WE[1:0]
     - input
     - write enable of each word, captured on the rising edge
   * - SELB[1:0]
     - input
     - read select of each word, active low
   * - RBL[7:0]
     - tri-state output
     - read bitlines, the complement of the bits of the word whose SELB is 0
   * - VPWR, VGND
     - supply
     - met4 stripes of the power grid

Every input is a block port, because the library has no tie cell yet.
Only one SELB may be 0 at a time, and with both at 1 the bitlines float.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Use
   * - inlat__dfxtp_1
     - 8
     - data_flop0 to data_flop7, one write bitline each
   * - inlat__dfxtp_2
     - 2
     - enable_flop0 and enable_flop1, the write enables
   * - inlat__pgen_1
     - 2
     - word0_pulse and word1_pulse
   * - inlat__latch_1
     - 16
     - word0_latch0 to word1_latch7
   * - inlat__rdrv_1
     - 16
     - word0_driver0 to word1_driver7
   * - inlat__tap_1
     - placed by the script
     - tapcells, row-end taps and filler

Flow
----

``make block`` runs the three scripts and writes ``build/block``.
The clock stays ideal, and there is no clock-tree synthesis, resizing, buffering, tie insertion or hold repair, because the central cells hold no buffer or tie cell.

``block/route.tcl`` reads the kit's technology LEF of sky130_fd_sc_hd, the site ``lef/inlat7t.lef``, the cells' LEF as rebuilt in ``build/lef`` and the typical library ``lib/inlat__tt_025C_1v80.lib``.
The core is a near-square of whole rows and sites at a utilisation of 50% (``BLOCK_UTILISATION`` sets another), rounded so that cells other than taps cover at least that share of it.
Its corner lies on the 0.46 um by 0.34 um pin grid, so every li1 pin sits on a li1 and a met1 track.
``initialize_floorplan`` flips alternate rows, and the pins are placed on the die edge on met2 and met3.

``tapcell`` places inlat__tap_1 at a distance of 28 sites with the same cell as end cap.
It staggers its taps, one every two distances in a row and offset by one distance in the next row, so a row holds a tap every 56 sites, and the end taps hold the 28 sites at each row end.
In this block the tapcells fall at site 28 of one row and site 56 of the next (at both in the bottom and top rows), and with the end taps at sites 0 and 61 no row has more than 55 sites between two taps.
A row narrower than the distance would get no tapcell at all, and there the end taps alone keep the spacing.
After detailed placement, ``filler_placement inlat__tap_1`` fills every gap, because a gap of one to three sites would leave the n-wells of its neighbours 0.08 to 1.00 um apart, under the 1.27 um rule.

The power grid follows every row rail with met1 at 0.48 um, and joins the rails to met4 stripes 1.6 um wide on a 13.8 um pitch through via stacks.
The met4 stripes run to the die edge and are the VPWR and VGND pins.
The global connections join every VPWR and VPB pin to VPWR and every VGND and VNB pin to VGND, as the taps join the wells in the layout.
Signals are routed on met1 to met5, with ``detailed_route -or_seed 1``.
The script stops with exit status 1 when the detailed-route report (``build/block/route.drc``) holds a violation, and with an error when that report is missing or holds a line that is not part of a violation entry (``block/violations.tcl``, tested in ``tests/block.test``).
It writes ``inlat_cells_block.odb``, ``.def`` and a short summary.

``block/stream.py`` reads the DEF with the LEF files and the layer map ``block/layers.map``, and takes every placed cell from the GDS that ``mk/gds.tcl`` writes to ``build/gds``, never from its LEF.
Each leaf keeps its own name, and the via cells of the routing and of the grid are flattened into the top cell, so that the template deck sees only leaves and rows.
A placed cell with no GDS, a missing or garbled DEF, a missing LEF and a missing or broken GDS each stop it with a message and exit status 1, leaving no output file (``tests/stream.test``).
``make deck`` runs the template deck on the block's GDS beside the leaves and the word row.

Results
-------

The figures are from ``make block`` at commit 6d9bc31, on the cells built by ``make`` at that commit, and the sign-off and deck figures from ``.ci/run`` on a clean clone of that commit under ``taskset -c 0,1``, which was green in 1226 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 34.04 um by 33.32 um
   * - Core
     - 28.52 um by 28.56 um, 12 rows of 62 sites
   * - Utilisation
     - 50.3%, cells other than taps over the core
   * - Logic cells
     - 44 (8 inlat__dfxtp_1, 2 inlat__dfxtp_2, 2 inlat__pgen_1, 16 inlat__latch_1, 16 inlat__rdrv_1)
   * - inlat__tap_1
     - 14 as tapcells, 24 as row-end taps and 332 as filler
   * - Wire length
     - 1077 um (met1 392.7 um, met2 580.2 um, met3 76.3 um, met4 27.2 um), as ``report_wire_length`` gives it
   * - Vias
     - 363, as ``detailed_route`` counts them
   * - Detailed-route violations at the end
     - 0
   * - Template deck
     - clean, 6 leaves and 12 rows
   * - Check routed
     - 9 of 9 items pass: every cell used as now drawn, LVS with 456 devices matched, no violation in Magic's full rules or the kit's KLayout deck
   * - Wall time of ``make block``
     - 8.9 s, with the cells already built

The sign-off does not judge the block's timing, antennas or density, and no antenna check was run here.

Utilisation
~~~~~~~~~~~

The same netlist was placed and routed with ``BLOCK_UTILISATION`` from 50% to 80% in steps of 5% by ``block/route.tcl`` at commit 6d9bc31, in runs outside ``make test``.
Every step up to 75% routed with no violation, and the 75% block also passed the check routed and the template deck.
At 80% global placement stops (GPL-0301), because the cells, their pin-density allowance of 71 um2 and the fixed taps exceed the core, so 75% is the highest step that routes.

.. list-table::
   :header-rows: 1

   * - Setting
     - Core
     - Utilisation
     - Wire length
     - Violations
   * - 50%
     - 28.52 um by 28.56 um
     - 50.3%
     - 1077 um
     - 0
   * - 55%
     - 28.06 um by 26.18 um
     - 55.7%
     - 1034 um
     - 0
   * - 60%
     - 25.76 um by 26.18 um
     - 60.7%
     - 1066 um
     - 0
   * - 65%
     - 23.92 um by 26.18 um
     - 65.4%
     - 985 um
     - 0
   * - 70%
     - 24.38 um by 23.80 um
     - 70.6%
     - 1078 um
     - 0
   * - 75%
     - 22.54 um by 23.80 um
     - 76.3%
     - 1156 um
     - 0
   * - 80%
     - 21.16 um by 23.80 um
     - not placed
     - not routed
     - stopped at GPL-0301

Timing
------

``block/timing.tcl`` times the routed block in OpenSTA at the typical corner with the typical library and a 10 ns clock on CLK.
The parasitics come from ``extract_parasitics`` with the sky130hd platform's rules (``$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules``), written to SPEF and read back.
Inputs arrive 2 ns after the rising edge of CLK with 0.08 ns ramps, and the outputs are due 2 ns before the next one into 5 fF.

WP of a pulse generator is launched by the falling edge of CLK, so it is declared a generated clock of CLK, and so is WPB.
Both edges of the pulse follow the falling edge of CLK (master edges 2, 2 and 4), so the ideal pulse has no width.
With the clocks propagated, the two edges take the pulse generator's CLK to WP arcs, and the pulse that the latches see is the difference of the two (0.76 ns into the routed word line).
Every latch is then timed as a latch of its word's write pulse, with setup against the closing edge and hold after it.

.. list-table::
   :header-rows: 1

   * - Check
     - Worst path
     - Slack
   * - Setup, all paths
     - word0_latch7, opened by WP at 5.31 ns, through word0_driver7 to RBL[7], arriving at 5.83 ns
     - 2.167 ns
   * - Setup at the latches
     - data_flop7 to word0_latch7/D, arriving 0.20 ns after the rising edge, long before the pulse opens at 5.31 ns (0.66 ns of borrowing allowed)
     - 5.11 ns
   * - Hold, all paths
     - WE[1] to enable_flop1, set by the 2 ns input delay
     - 2.001 ns
   * - Hold at the latches
     - data_flop6 to word0_latch6/D at the next rising edge, against WP falling at 6.07 ns
     - 4.12 ns
   * - Read select
     - SELB[1] through word1_driver7 to RBL[7], arriving at 2.44 ns
     - 5.56 ns

No setup or hold slack is negative.
The slowest path is the write-through from a latch that opens on the falling edge to the read bitline.
One kind of path stays untimed: the captured enable from enable_flop0 and enable_flop1 to EN of the pulse generators, because the library gives EN no setup or hold check.
EN changes 0.2 ns after the rising edge and the pulse starts after the falling one, so it has half a cycle to settle, and the pulse bench judges the pulse generator's behaviour when EN changes.
The delays come from the Liberty tables, whose arcs the sign-off re-simulates in ngspice, and no simulation of the routed block itself was run.
