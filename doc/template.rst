Row template
============

The inlat cells are drawn in a seven-track row of 2.38 um on a 0.46 um site, which is shorter than the 2.72 um row of sky130_fd_sc_hd.
VGND runs along the bottom edge and VPWR along the top, and alternate rows are flipped about their shared rail.
The numbers below are those held in the namespace ``inlat::template`` of the Tcl package, from which the cell scripts take them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Value
   * - Site
     - inlat7t, 0.46 um wide and 2.38 um high (7 tracks of 0.34 um), class CORE, defined in lef/inlat7t.lef.
       A cell is a whole number of sites wide.
   * - met1 rails
     - 0.48 um wide, centred on y = 0 (VGND) and y = 2.38 um (VPWR).
   * - li1 rails
     - 0.17 um wide on the same centre lines, joined to the met1 rails by one mcon per site at x = 0.23 + 0.46 i.
   * - N-well
     - Lower edge at y = 1.10 um.
       The well reaches 0.19 um past the top edge and past both side edges.
   * - Implants
     - Written by Magic from mask hints over the full cell width, nsdm from y = -0.19 to 1.10 um and psdm from 1.10 to 2.57 um.
       The tap exchanges them over its tap diffusions, with nsdm from -0.19 to 0.19 um and from 1.48 to 2.19 um, and psdm from 0.19 to 1.48 um and from 2.19 to 2.57 um.
       The exchange boundary lies one implant space (0.38 um) above the row's implant edge, so the tap's upper nsdm is that far from a neighbour's nsdm.
   * - n diffusion band
     - y = 0.235 to 0.76 um, so an nfet can be 0.525 um wide before a finger is needed.
   * - p diffusion band
     - y = 1.28 to 2.145 um, which allows a pfet of up to 0.865 um.
   * - Band ends
     - Toward the rails, a 0.13 um poly end cap plus half the 0.21 um poly space to the mirrored row.
       Toward the well edge, the 0.34 um space from n diffusion to the well and the 0.18 um well enclosure of p diffusion.
   * - Poly contact between the diffusions
     - Needs 0.595 um of gap under Magic's rules (0.19 um to n diffusion, 0.235 um to p diffusion).
       An nfet beside such a contact is therefore at most 0.45 um wide.
   * - Devices
     - nfet_01v8 and pfet_01v8 only, with L = 0.15 um and W of at least 0.42 um.
       The schematic netlist is checked against these rules before a layout is drawn.
   * - Pins
     - li1 squares of 0.17 um centred on x = 0.23 + 0.46 i, y = 0.17 + 0.34 j, with j = 1 to 5.
       Rows 0 and 6 would touch the li1 rails and are refused.
   * - Taps
     - inlat__tap_1, one site wide.
       At most 56 sites (25.76 um) lie between taps, so that every device is within 14 um of a tap of its well.
   * - Marker
     - No 81/4 (areaid.sc) layer in any leaf, so the full rule set applies.

Word-row tracks
---------------

In a word row the five tracks between the rails carry met1 wires of the row, drawn by the tiler over the leaves, so no leaf of the row has met1 off its rails.

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Row
     - y (um)
     - Use
   * - 5
     - 1.87
     - Q of each latch to A of its read driver, one met1 stub a bit. EN enters here from the left edge to the pulse generator.
   * - 4
     - 1.53
     - SELB, from the left edge over the tap and the pulse generator to every read driver.
   * - 3
     - 1.19
     - WPB, from the pulse generator to every latch.
   * - 2
     - 0.85
     - WP, from the pulse generator to every latch. CLK enters here from the left edge to the pulse generator, short of WP's start.
   * - 1
     - 0.51
     - The via1 pads of the bitlines, at the D pin of each latch and the Z pin of each read driver.

A word wire passes over its pin and drops to it with an mcon and a met1 pad of 0.29 by 0.23 um.
D and Z reach met2 with a via1 on a landing pad of 0.32 by 0.26 um, whose 0.26 um side is vertical so that it clears the WP wire on row 2 by 0.14 um, and the bitline runs up on met2 to the row's top edge.
Q and A are joined on row 5, clear of the SELB wire below by 0.155 um at their pads.
Pads on adjacent tracks are staggered so that their edges are at least 0.14 um apart, which for two mcon pads is 0.43 um between centres.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Leaf
     - Pins on the tracks
   * - inlat__latch_1
     - D column 0 row 1, WP column 1 row 2, WPB column 3 row 3, Q column 2 row 5
   * - inlat__rdrv_1
     - SELB column 1 row 4, A column 3 row 5, Z column 4 row 1
   * - inlat__pgen_1
     - CLK column 3 row 2, WP column 16 row 2, WPB column 18 row 3, EN column 14 row 5

Device rows in the drawn cells
------------------------------

The latch and the read driver place every nfet at the bottom of its band, from y = 0.235 to 0.655 um, and every pfet at the top of its band, from 1.725 to 2.145 um, all 0.42 um wide.
The gap between the rows then holds three li1 lanes on pin rows 2, 3 and 4, and the diffusion contacts (cuts centred at y = 0.42 and 1.96 um) keep their li1 one space clear of rows 2 and 4.
Gate contacts lie in the gap, at a low pad (cut from 0.845 to 1.015 um) on row 2 or a high pad (cut from 1.32 to 1.49 um) on row 4.
A low pad leaves row 4 free and a high pad leaves row 2 free.
The two pads are 0.205 um apart in poly, 5 nm short of the poly space, so a column whose n and p parts carry different signals takes one of them in line and reaches the other through poly set aside by a poly space.
Between such parts, poly can also run across a column from y = 0.995 to 1.385 um.
The gate columns, diffusions and contacts of these two cells are drawn by ``inlat::layout::columns`` from a stick list of slots and gates, in which a gate whose rows carry the same net is one poly column and otherwise two parts.
It joins the two contacts of a slot whose rows carry the same signal with one li1 column and takes VGND and VPWR contacts to their rails, and ``inlat::layout::pad`` draws a gate contact at the low or the high pad.

The pulse generator and the flops keep their pfets at the bottom of the band, from 1.28 to 1.70 um, and contact their gates in one of two lanes.
The lower lane lies in the gap between the rows, with the contact cut from y = 0.86 to 1.03 um, and reaches gates of either row.
The upper lane lies above the p row, with the cut from 1.935 to 2.105 um, and reaches p gates only.
Only one contact fits between the rows in a gate column.
Where the n and p gates of a column carry different signals, the upper gate stops at y = 1.15 um, one end cap below the p row, and is contacted in the upper lane.
The lower gate's pad is then set beside the column, one poly space clear of the upper gate, because in line it would come within 0.04 um of the upper gate's end.

The pulse generator also routes in poly above the p row.
Its clock complement runs from y = 2.04 to 2.19 um, which clears by the poly space every gate that ends one end cap above a 0.42 um pfet (1.83 um), and its EN contact sits in the upper lane beside that poly.
Its gate columns, diffusions and contacts are drawn by ``inlat::layout::group`` from a list of slots and gates, which places a contacted slot 0.43 um and an uncontacted one 0.36 um from gate to gate.

The flops use the same rows and lanes.
Their clock runs in a poly lane above the p row (y = 2.04 to 2.19 um) that joins three gate columns, and the D and CLK pads lie in the gap between the rows.
Their gate columns, diffusions and contacts are drawn by ``inlat::flop::draw``, which places them with ``inlat::layout::places`` from a list of slot widths, so that a pad beside a column can be given the space it needs. ``inlat::layout::group`` places its slots with the same procedure.

Where it is enforced
--------------------

The procedures of ``inlat::template`` refuse a cell width off the site grid, a pin outside rows 1 to 5, a diffusion outside its band and a schematic device outside the device rules.
The cell scripts draw through these procedures, and their cases are in tests/template.test and, run in batch Magic, tests/layout.test.

``signoff run`` applies the kit's KLayout deck and Magic's full rules to each cell placed between taps, and to the cells in abutment.
The project's own template deck, which is to check the rails, wells, implants, the absence of 81/4 and the tap spacing, is not written yet and stands on the pending list of the sign-off.
