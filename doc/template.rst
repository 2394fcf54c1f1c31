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
     - Written by Magic from mask hints over the whole cell and no further, nsdm from y = 0 to 1.10 um and psdm from 1.10 to 2.38 um.
       The tap exchanges them over its tap diffusions, with psdm from 0 to 1.48 um and nsdm from 1.48 to 2.38 um.
       The exchange boundary lies one implant space (0.38 um) above the row's implant edge, so the tap's nsdm is that far from a neighbour's nsdm.
       Because no implant reaches past the top or bottom edge, a tap can take its psdm down to its own edge whatever lies in the next row.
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
   * - Body pins
     - VPB, a port label on the n-well, and VNB, a port label on a pwell square, each 0.17 um square and centred on x = 0.23 um at the top and bottom edge, in every leaf but the tap.
       Magic writes them to GDS as the n-well and substrate pin layers (64/16 and 122/16), and ``inlat::layout::frame`` draws them wherever the schematic has the ports.
   * - Taps
     - inlat__tap_1, one site wide.
       At most 56 sites (25.76 um) lie between taps, and at most 28 between a row's end and its nearest tap, so that every device is within 14 um of a tap of its well.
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
The kit's rules do not know the template, so the project's own template deck checks it in the GDS that Magic writes.

Template deck
-------------

``inlat/template_deck.py`` is a KLayout deck in Python, run with the klayout module of the machine's Python (``$PYTHON_EXE``).
It reads GDS files and checks every cell without instances as a leaf and every cell whose instances are leaves as one or more rows, grouped by the height at which they sit.
A row is checked in its own frame, with its left end at x = 0 and its VGND rail on y = 0, so a row flipped about a shared rail is judged like an upright one.
The row's geometry is that of its leaves together with the row cell's own shapes inside its band, so that a shape that Magic writes into the parent where leaves interact is judged too.
A cell that holds tap diffusion is a tap.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Rule
     - Applies to
     - Violation
   * - outline.height
     - leaves
     - no single rectangle on the outline layer (235/4), or an outline that is not 2.38 um high from y = 0
   * - outline.sites
     - leaves
     - an outline that is not a whole number of 0.46 um sites wide from x = 0
   * - rail.width
     - both
     - met1 missing from the 0.48 um band centred on either edge, met1 past the band's outer edge or ends, or met1 on the band's inner edge that is wider than a site (0.46 um) or shorter than the metal space (0.14 um), which would widen the rail instead of leaving it as a stub
   * - nwell.edge
     - both
     - n-well below y = 1.10 um, or none just above it, over the cell's width
   * - nwell.reach
     - both
     - any other difference from the well rectangle, which reaches exactly 0.19 um past the top and side edges
   * - implant.nsdm, implant.psdm
     - both
     - outside a tap, nsdm above y = 1.10 um or psdm below it, either one missing from its half, and either one past the outline
   * - implant.overlap
     - both
     - nsdm and psdm over the same area
   * - implant.exchange
     - both
     - in a tap, exchanged nsdm or psdm that holds no tap diffusion, or no implant at all
   * - pin.row, pin.grid, pin.layer
     - leaves
     - a li1 pin label on row 0 or 6, off the pin grid, or a signal pin on met1
   * - marker.81_4
     - both
     - any 81/4 (areaid.sc) shape
   * - row.grid, row.orient, row.nested
     - rows
     - a leaf off the site grid, overlapping another or leaving a gap; a leaf rotated, in an array or flipped against its row; an instance of a cell that has instances of its own
   * - tap.spacing, tap.end
     - rows
     - more than 56 sites between two taps, more than 28 between a row's end and its nearest tap, or no tap

Each violation is printed on one line with its file, cell, rule and place in um, and a table of the rules follows with the number of leaves and rows that each ran on.
The exit status is 1 on any violation and 2 for a file that is missing, is not GDS, cannot be read or holds no cell.

``make deck`` runs it on every leaf, on the word row and on ``inlat_deck_rows``, and ``make test`` runs it before ``signoff run``.
The GDS files are written to ``build/gds`` by ``mk/gds.tcl`` in batch Magic, with the cell outline that Magic writes from the fixed bounding box.
``inlat_deck_rows`` is built by the same script from the leaves and is not part of the library: every leaf stands between two taps upright and again mirrored, and the same row is placed flipped above it about the shared VPWR rail, so that the deck sees each leaf beside a tap on either side in all four orientations.

The cases are in ``tests/deck.test``.
Each is a short text in ``tests/cases/deck`` from which ``tests/deck_case.py`` writes a GDS file at test time, with synthetic leaves, taps and rows.
For each limit there is a case exactly at it that passes and a case 5 nm or one site past it that fails: rails of 0.48 and 0.47 um (and 0.49 um), an n-well edge at 1.105 and at 1.095 um, a reach of 0.185 um, nsdm up to 1.105 um and psdm down to 1.095 um, pins on rows 1, 5, 0 and 6 and 5 nm off the grid, a stub 0.46 and 0.47 um wide and a ledge 0.135 um deep, a cell 2.385 um high and one 5 nm off the site grid, an 81/4 shape, 56 and 57 sites between taps (upright, in a flipped row, and 57 beside 10 in both orders), 28 and 29 sites at either end, a row without a tap, an empty site, a tap without its well tap, and the psdm piece described below.
A missing file, a file that is not GDS, a GDS cut short and a GDS without a cell each fail with exit status 2.

The first run of the deck on the word row found psdm from y = 0.815 to 1.10 um over the pulse generator's nsdm beside the first tap.
Magic had written it into the row cell: its psdm rule bridges gaps of under 0.38 um between the implant grown around the tap's substrate tie, then at y = 0.315 to 0.735 um, and the one grown around the pulse generator's low pfets at y = 1.28 um.
The kit's deck passed it because the overlap lay over no diffusion.
The substrate tie now sits at y = 0.135 to 0.555 um, so the implants grown around it and around the lowest pfets are 0.475 um apart, and the implants stop at the cell edges so that the tap's psdm can reach down to its edge.
The well tie moved to 2.245 um by the same rule, and both ties keep 0.135 um from the edges so that two taps mirrored about a rail stay 0.27 um apart.
The fault tap_tie_high of ``signoff/inlat_cells.toml`` puts the substrate tie back at 0.315 to 0.735 um in a copy of the project, and ``make deck`` must then fail with psdm below the well edge.
