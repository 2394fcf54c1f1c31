Macro
=====

The register file is built in levels from the leaves: the word row holds one word, and the core stacks eight word rows under the flops that capture the data, the address and the write enable.
The full macro, with the decoders, buffers and ties around the core, is not built yet.

Word row
--------

inlat_rf8x8_word is one word of the register file: a tap, the pulse generator and eight bits, each a latch (inlat__latch_1) and a read driver (inlat__rdrv_1), with two more taps.
The pulse generator drives WP and WPB to every latch, SELB turns on every read driver, and each bit takes its write bitline D and drives its read bitline Z.
It is the first level of the macro.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - CLK
     - input
     - met1, left edge, row 2
     - clock of the pulse generator
   * - EN
     - input
     - met1, left edge, row 5
     - word enable from the decoder
   * - SELB
     - input
     - met1, left edge, row 4
     - read select, active low
   * - D0 to D7
     - input
     - met2, top edge
     - write bitlines
   * - Z0 to Z7
     - tri-state output
     - met2, top edge
     - read bitlines, the complement of the stored bits while SELB is 0
   * - VPWR, VGND
     - supply
     - met1 rails
     - power and ground, to which the row ties the body pins VPB and VNB of every leaf

The row is 119 sites wide, 54.74 um by 2.38 um.
A run of ``signoff run signoff/inlat_rf8x8.toml`` prints 157.64 um2 for it, its bounding box with the n-well's reach and the rails.

Floorplan
~~~~~~~~~

``macro/inlat_rf8x8_word.floorplan`` places the leaves, one line each with the instance, the cell and its x in um.

.. list-table::
   :header-rows: 1

   * - Sites
     - Contents
   * - 0
     - tap0
   * - 1 to 20
     - pulse generator
   * - 21 to 56
     - bits 0 to 2
   * - 57
     - tap1
   * - 58 to 105
     - bits 3 to 6
   * - 106
     - tap2
   * - 107 to 118
     - bit 7

A bit is 12 sites, the latch in its first 7 and the read driver in its last 5.
56 sites lie between tap0 and tap1, the most that the template allows, 48 between tap1 and tap2 and 12 past tap2.
The schematic (``macro/inlat_rf8x8_word.sch``) instantiates the same leaves from their symbols and is written by ``mk/word_schematic.py``.
The track plan of the row is given in Row template, Word-row tracks.

Tiler
~~~~~

The procedures of ``inlat::tiler`` place the leaves from a floorplan and draw metal and contacts in the parent cell only, never diffusion or poly, so no device crosses a cell boundary.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Procedure
     - Action
   * - ``begin NAME FLOORPLAN``
     - reads the floorplan and the ports of the schematic netlist, checks the row and places every leaf
   * - ``pin INSTANCE PIN``
     - gives the centre of a leaf's pin in the parent
   * - ``track ROW X0 X1``
     - draws a met1 wire 0.14 um wide along a track
   * - ``drop NET INSTANCE PIN``
     - drops from a track to a leaf pin with an mcon and its met1 pad
   * - ``bitline NET INSTANCE PIN``
     - takes a leaf pin to met2 through an mcon and a via1 and runs the met2 wire to the top edge, where it is labelled
   * - ``entry NET ROW X``
     - runs a net on a track from the left edge, where it is labelled, to x
   * - ``finish``
     - checks the pads, labels the rails and saves the cell

``begin`` refuses a garbled floorplan line, a cell that has no layout in ``build/mag``, a leaf without a fixed outline, a placement off the 0.46 um site grid, overlapping leaves, more than 56 sites between taps, and more than 28 between a row end and the nearest tap.
``finish`` refuses two pads on adjacent tracks whose edges are less than 0.14 um apart.
The cases are in ``tests/tiler.test``.

``make macro`` draws the row in batch Magic from ``macro/inlat_rf8x8_word.tcl``.

Sign-off
~~~~~~~~

``signoff/inlat_rf8x8.toml`` includes the locked limits of the macro and lists inlat_rf8x8_word and inlat_rf8x8_core with their layouts and the leaves' folder.
Its drc, lvs and pex pass for the row in ``signoff run``.
The macro's own rows (patterns, race, clock stop, access and write-through) have no macro or bench yet, and each stands on the pending list.

Core
----

inlat_rf8x8_core stacks the eight word rows under two rows of flops.
The eight data flops (inlat__dfxtp_1) capture D0 to D7 at the rising edge of CLK and drive the write bitlines WBL0 to WBL7 down through every word row.
The three address flops and the write-enable flop (inlat__dfxtp_2) capture A0 to A2 and WE for the decoders, which are not drawn yet.
Until they are, the core takes each word's EN and SELB at its left edge, as the decoders will drive them.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
     - Function
   * - CLK
     - input
     - met2, top edge
     - clock of every flop and pulse generator
   * - D0 to D7
     - input
     - met2, top edge
     - write data
   * - A0 to A2, WE
     - input
     - met2, top edge
     - address and write enable
   * - AQ0 to AQ2, WEQ
     - output
     - met2, top edge
     - captured address and write enable, to the decoders
   * - EN0 to EN7
     - input
     - met1, left edge, on each word row's own EN entry
     - word enables from the decoders
   * - SELB0 to SELB7
     - input
     - met1, left edge, on each word row's own SELB entry
     - read selects from the decoders, active low
   * - RBL0 to RBL7
     - tri-state output
     - met2, bottom edge
     - read bitlines, the complement of the selected word's bits
   * - VPWR, VGND
     - supply
     - met4 stripes over the full height
     - power and ground, to which the rows tie the body pins VPB and VNB of every leaf

The core is 119 sites wide and 25.16 um high, 54.74 um by 25.16 um or 1377.3 um2.
A run of ``signoff run signoff/inlat_rf8x8.toml`` prints 1414.4 um2 for it, its bounding box with the n-well's reach and the rails.
That is 22.1 um2 a bit, against 19.7 um2 a bit for the word row by the same measure, because the flop rows and their gaps add 6.12 um of height to the 19.04 um of the word rows.

Floorplan
~~~~~~~~~

``macro/inlat_rf8x8_core.floorplan`` gives each row with its y and orientation, and each cell with its x and row.

.. list-table::
   :header-rows: 1

   * - Row
     - y (um)
     - Orientation
     - Contents by site
   * - 0 to 7
     - 0.00 to 16.66, 2.38 apart
     - N for even rows, FS for odd
     - word rows word0 to word7, sharing their rails
   * - 8
     - 19.72
     - FS
     - taps at 0 and 1, data0 to data3 at 2 to 57, a tap at 58, data4 to data7 at 59 to 114, taps at 115 to 118
   * - 9
     - 22.78
     - N
     - a tap at 0, address0 at 1 to 15, a tap at 16, address1, address2 and enable at 17 to 61, a tap at 62

A data flop is 14 sites and a bit column 12, so the eight data flops fill a row of their own, and the four flops of the address and write enable take the row above it.
Each flop row keeps a tap at most 56 sites from the next and 28 from its ends, as every word row does.

The flop rows keep 0.68 um, two track pitches, from the row below them, with rails of their own.
Where two rows share a rail, a tap of one row that does not sit exactly over a tap of the other leaves nsdm and psdm meeting at a corner, and Magic fills that corner in the parent when it writes the GDS, over the opposite implant.
The word rows line their taps up, but the flops cannot, because eight data flops do not fit between taps placed over the word rows' taps at sites 0, 57 and 106.
The data row is flipped, so that its VPWR side faces the VGND rail of word7, and the address row is upright, so that the two flop rows face each other with VGND.
No two n-wells therefore face each other across a gap.

The data flops are placed so that no Q lies on a bitline column.
Each write bitline runs on met2 from the Q of its flop down to the middle of word7, across on met3 at y = 17.85 um to its own column, and down that column on met2 to the latch of word0.
The jogs do not overlap, so they share one met3 track.

.. list-table::
   :header-rows: 1

   * - Bit
     - Q of the data flop, x (um)
     - Write bitline column, x (um)
     - Read bitline column, x (um)
   * - 0
     - 7.13
     - 9.89
     - 14.95
   * - 1
     - 13.57
     - 15.41
     - 20.47
   * - 2
     - 20.01
     - 20.93
     - 25.99
   * - 3
     - 26.45
     - 26.91
     - 31.97
   * - 4
     - 33.35
     - 32.43
     - 37.49
   * - 5
     - 39.79
     - 37.95
     - 43.01
   * - 6
     - 46.23
     - 43.47
     - 48.53
   * - 7
     - 52.67
     - 49.45
     - 54.51

Each read bitline runs on met2 from the read driver of word7 down to the bottom edge.
The data and address inputs and the captured address run on met2 from their flops to the top edge, on columns that no flop pin of the row above uses.
CLK enters at the top edge at x = 0.23 um, over the first site, and runs down a met2 spine with a via1 onto each word row's own clock entry, and a met3 bus in each flop row (y = 20.60 um and 24.30 um) feeds the flops' clock pins.
VPWR and VGND are met4 stripes 1.6 um wide over the full height, VPWR at x = 5.29 um and 30.13 um and VGND at x = 18.63 um and 45.31 um, joined to every rail of their net by a stack of via1, via2 and via3.
The stripes lie on columns that no bitline or flop pin crosses at a rail, and are wide enough for the 0.8 um via4 of a power grid above.

Tiling the core
~~~~~~~~~~~~~~~

``make macro`` draws the core in batch Magic from ``macro/inlat_rf8x8_core.tcl`` with the procedures that the core adds to ``inlat::tiler``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Procedure
     - Action
   * - ``begin NAME FLOORPLAN``
     - also reads row lines and places each cell upright or flipped in its row; a cell whose own floorplan lies beside the core's is a tiled row
   * - ``pin INSTANCE INNER/PIN``
     - gives a leaf pin inside a tiled row, mirrored in a flipped row
   * - ``stack NET INSTANCE PIN``
     - takes a leaf pin up to met2 through an mcon, a met1 pad and a via1
   * - ``vertical NET X Y0 Y1``, ``jog NET X0 X1 Y``
     - draw met2 along a column, and met3 between two via2s
   * - ``via1``, ``via2``, ``via3``
     - draw one via with its pads
   * - ``stripe NET X HALF``
     - draws a met4 stripe and its stack onto every rail of its net
   * - ``edge_pin``, ``side_pin``
     - label a met2 pin on the top or bottom edge, or a met1 pin on the left edge
   * - ``finish_rows STRIPES``
     - checks the pads, draws every row's rails, labels the stripes and saves the cell

Every met2, met3 and met4 shape that the tiler draws is claimed for its net, and a shape that comes closer than the layer's spacing to one of another net is refused.
``begin`` also refuses rows that overlap, two rows that meet VPWR to VGND, and a cell in a row that the floorplan does not give, and ``pin`` refuses a column that a tiled row does not hold.
``stripe`` refuses a stripe outside the cell and a stripe whose stack would meet another net's wire at a rail.
The cases are in ``tests/tiler.test``.

The template deck checks each flop row as a row of leaves, and a word row placed whole in the core as the cell that it checks on its own.
A row cell that holds cells that hold cells is still refused (``tests/deck.test``).

Read-back
~~~~~~~~~

The sign-off judges the core as it comes back from GDS, the way a macro drawn in KLayout reaches Magic, and not as the tiler drew it.
``make readback`` runs ``inlat::tiler::stream`` (from ``mk/stream.tcl``), which writes the core's GDS with ``gds contacts yes``, so that every contact arrives as a via cell, and the six leaves as a leaf library GDS of their own, ``build/readback/inlat_leaves.gds``.
``build/gds`` keeps GDS without via cells, because the template deck would take every via cell for a leaf and every leaf for a row, and the routed block's stream reads the same files.

A fresh Magic (``mk/readback.tcl``) then sets ``gds flatglob`` on ``$$*$$``, the names that Magic gives its via cells, ``gds noduplicates true`` and ``gds ordering`` off.
It reads the leaf library and then the core, and saves the core and every cell under it as ``.mag`` in ``build/readback``, which ``signoff/inlat_rf8x8.toml`` names as its layouts and subcell path.
Magic flattens a cell by ``flatglob`` only where the cell is new to the read, so the core's own via cells would stay as instances once the leaf library has defined them.
The read-back therefore deletes every via cell that no cell uses before it reads the next file.
The core's GDS carries a copy of each leaf, which ``noduplicates`` skips with a note, and the digest audit shows that each skipped copy equals the one kept.

.. list-table::
   :header-rows: 1

   * - Layout
     - Structures or cells
     - Via cells
     - References to via cells
   * - Leaf library GDS
     - 15
     - 9
     - 247
   * - Core GDS
     - 17 (9 via cells, 6 leaves, the word row and the core)
     - 9
     - 511
   * - Read-back in ``build/readback``
     - 8 (6 leaves, the word row and the core)
     - 0
     - 0

On 90bfdcd, ``make readback`` takes 1.1 s on eight cores, 0.4 s of it the read, and each audit 0.1 s or less.
Three audits judge the read-back, each a target of its own.
The read always finishes and saves its result, because Magic keeps the first definition of a name, so a fault reaches every check that it must fail, and ``make test`` runs all three after the tests and the template deck.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - Check
   * - ``digest-audit``
     - Lists every structure of both files with a digest of its shapes by layer, its labels and its references in ``build/readback/digests``, with the elements sorted and every polygon taken from its lowest point in one direction, so that the order of writing does not count. It fails on a name that carries two different contents, naming the name and both places.
   * - ``label-audit``
     - Every label of a leaf in the leaf library must be a port of the leaf's xschem symbol (``cells/LEAF/LEAF.sym``). A label that is not, or a leaf with no symbol, fails with the leaf, the text, its layer and its place.
   * - ``read-scan``
     - The read's log must show the settings and the end of the read. Any message of a name already defined, a duplicate or an error fails, as does the note of a skipped copy of anything but a leaf. Every saved cell must be a leaf, the word row or the core, and every cell that one uses must be saved, so no via cell may survive.

``inlat/gds_audit.py`` holds the three audits, which read GDS with their own record reader, so that a file with two structures of one name is read as written.
A missing file, a file that is not GDS and a file cut short each fail with a message that names the file.
``tests/readback.test`` (25 cases) writes small GDS from the text cases in ``tests/cases/readback`` with ``tests/gds_case.py`` at test time and runs the audits and a read-back in Magic on them: one name with the same contents in two files in both orders, with different contents in both orders, a shape moved by one database unit, two contents in one file, a label that is a port and one that is not, a leaf with no symbol, a via cell that a pattern does not match, a library with two leaves of one name, and logs of a read that did not finish, ran under ``gds ordering`` or skipped the core.

Extraction study
~~~~~~~~~~~~~~~~

``make extraction`` runs ``mk/extraction.tcl`` in a fresh Magic on the read-back core.
It extracts every cell alone, children before parents, and runs ``feedback clear`` before each cell, because feedback survives ``load``, and saves the cell's feedback to ``build/extraction/feedback/CELL.feedback``.
It writes the hierarchical netlist of the core without and with plain capacitors, then flattens the core with ``flatten -dotoplabels`` into inlat_rf8x8_core_flat, extracts it with its own feedback and writes the flat pair, all four under ``build/extraction``.
The netlists are in SPICE3 form, because netgen takes the ``$`` that starts Magic's inline comments in the ngspice form for a device.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transistors and instances
     - Plain capacitors
   * - ``inlat_rf8x8_core_hier.spice``
     - 119 lines in 7 subcircuits
     - 0
   * - ``inlat_rf8x8_core_hier_c.spice``
     - 119 lines in 7 subcircuits
     - 6,113
   * - ``inlat_rf8x8_core_flat.spice``
     - 1,368 transistors
     - 0
   * - ``inlat_rf8x8_core_flat_c.spice``
     - 1,368 transistors
     - 8,359

``make feedback-report`` (``inlat/extraction.py feedback``) reads the nine feedback files and writes one table to ``build/extraction/feedback.txt``, with a summary in ``reports/extraction_feedback.txt``.
A "device missing 1 terminal" passes only where ``macro/feedback_explanations.txt`` names the cell, the device's type and its place in the cell's ``.ext`` file and gives a reason.
Every other message that Magic gives as extraction feedback is an error, and a message or line that the parser does not know fails too, as does an explanation that matches no entry.
On 2dad885, every one of the nine cells (the six leaves, the word row, the core and the flat core) has no feedback entry, and the file of explanations holds none.

Four comparisons run netgen with a setup file and judge its final result, which must read "Circuits match uniquely." (``inlat/extraction.py netgen``).
An output without a final result, any other result, or a missing output fails.
The hierarchical netlist against the xschem netlist is also judged cell by cell.
netgen runs it with ``-noflatten`` naming every leaf that holds devices (``DEVICE_LEAVES`` in the Makefile, every leaf but the tap), so that a leaf that does not match fails instead of being flattened into its parent.
The judge (``--cells``) then fails on any cell whose netlists do not match uniquely, whose pin lists are not equivalent or were altered to match, and on any cell that netgen flattened.
The one exception is the tap, which holds no device, so its extraction has no subcircuit and netgen flattens its empty one from the xschem netlist.
The judge accepts that only for a cell named by ``--empty`` that holds no device in the xschem netlist that ``--netlist`` gives.
The other three comparisons keep the final result alone, because netgen must flatten there: the hierarchical and flat netlists share no leaf, and in the parasitic netlists every leaf carries its inner nodes as ports.
The parasitic pairs use ``mk/netgen_parasitic.tcl``, which sources the kit's setup and ignores every plain capacitor, so that the parasitic netlists are compared with nothing stripped from them.
The kit's setup alone fails them with "Top level cell failed pin matching", because the xschem netlist holds no capacitor.
The flat netlist against the xschem netlist is the lvs of the sign-off on the read-back core, and is not repeated.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Target
     - Netlists compared
     - Setup
     - Result
   * - ``hier-flat``
     - hierarchical against flat
     - the kit's
     - match
   * - ``hier-schematic``
     - hierarchical against ``build/spice/inlat_rf8x8_core.spice``, with ``-noflatten``
     - the kit's
     - match, every leaf with devices matched as a cell
   * - ``hier-flat-c``
     - hierarchical against flat, with capacitors
     - ``mk/netgen_parasitic.tcl``
     - match
   * - ``hier-schematic-c``
     - hierarchical with capacitors against the xschem netlist
     - ``mk/netgen_parasitic.tcl``
     - match, with the leaves flattened

Every leaf with devices has the body pins VPB and VNB (Leaf cells), so its extraction has the ports of its schematic and netgen matches it as a cell in the word row and the core.
Before the body pins, each such leaf extracted with its n-well and the substrate as two ports more than its schematic, netgen flattened it, and a port label left inside a leaf was lost in the flattening, so the leaf_label fault passed ``make hier-schematic``.
That fault now fails the comparison ("Subcell(s) failed matching"), as well as the leaf's lvs in the cells configuration and the label audit.

``make study`` runs the report and the four comparisons, and ``make test`` runs it after the read-back's audits.
On 2dad885 the whole study takes 6.9 s on eight cores, 5 s of it the extraction.
``tests/extraction.test`` (27 cases) covers the report (an error, an explained and an unexplained missing terminal, two missing terminals, an explanation of a device that is not there, a line and a message that the parser does not know, an empty and a missing feedback file, a garbled file of explanations) and the reading of netgen's result on small buffers (a match, one net changed in both orders, capacitors under each setup, an output cut short and a missing one).
The cell-by-cell judge runs netgen on a row of two buffer leaves and an empty tap: a clean pair passes, a leaf with one extra port fails with ``-noflatten``, and fails too where netgen may flatten and instead drops the port, an output in which netgen flattened a leaf fails though its top matches, a flattened tap that is not named empty fails, as does one named empty that holds a device or with no netlist to show it, and an output cut short or missing fails.

Capacitance study
~~~~~~~~~~~~~~~~~

The study compares each net's capacitance in the hierarchical extraction with that in the flat one.
The hierarchical side is the set of hierarchical ``.ext`` files written once more with ``ext2spice hierarchy off`` (``inlat_rf8x8_core_hoff_c.spice``), which carries every cell's own coupling and every parent's into one netlist with nets named by instance path.
The flat side is the flat extraction with its capacitors.
Both sides name few nets the same way, because the flat core keeps only its 43 pins, so ``inlat/capacitance.py`` pairs the nets through their devices.

Every device of the hierarchical ``.ext`` files is moved into the core's coordinates through the transforms of the instances above it, flips included, and matched to the flat device of its type at the same place.
Magic reports a device at the lower-left corner of its gate, which a flip moves to the gate's other end, so the corner of the moved gate box is taken, with the gate along either axis.
The gates and bodies of the matched devices pair their nets at once, and a source or drain pairs once the device's other channel terminal is known.
Every net of each side must pair with exactly one net of the other, and every label of the flat side must name its partner too.
A net that pairs with none or with two, and a device that matches no flat device or one already taken, fails with its name and place.
On the read-back core all 1,368 devices and 783 nets pair.

The substrate is tied to VGND by the taps, so a net's ground capacitance is its capacitance to VGND and VSUBS together, and VGND's own total is compared in its place.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared
     - Tolerance
   * - ground capacitance of each net
     - every net but VGND
     - within 1% or 0.02 fF
   * - total capacitance of VGND
     - VGND
     - within 1% or 0.02 fF
   * - coupling of each pair of nets
     - pairs over 0.1 fF on either side
     - within 5%

``make capacitance``, part of ``make study``, writes the table of every compared net and pair to ``build/extraction/capacitance.txt`` and a summary with the counts, the largest differences and every miss to ``reports/capacitance.txt``.
A miss does not fail the target, but it must stand on the pending list as plan:miss:capacitance, and that row must go when no miss is left.
The run on 85e1f06 takes 2.9 s, 1.4 s of it the comparison and the rest the bitline figure below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared
     - Missed
     - Worst
   * - ground capacitance
     - 782
     - 253
     - +116.4%, 0.391 against 0.181 fF, node a_37_371# of the pulse generator in six word rows
   * - total of VGND
     - 1
     - 1
     - +7.2%, 259.0 against 241.5 fF
   * - coupling pairs over 0.1 fF
     - 835
     - 0
     - within 5%

Every miss lies in the capacitance to VGND and the substrate, which the hierarchical side gives higher on 253 nets, while every coupling pair agrees.
SELB1 to SELB6 are 19.3% over (1.06 against 0.89 fF), and the read bitlines and pins such as D0 to D7 agree.

The same hierarchical ``.ext`` files written with ``hierarchy on`` (``inlat_rf8x8_core_hier_c.spice``) are compared the same way as a report only, after their subcircuits are flattened with each port taking the name of the net that it meets.
That netlist loses most of the capacitance to the substrate: RBL0 has 0.134 fF to VGND against 1.121 fF flat (-88%), all eight read bitlines are 29 to 90% low, SELB0 to SELB7 come out slightly negative, and VGND's total is 151.4 against 241.5 fF (-37%).
It serves the connectivity comparisons of the extraction study and is never simulated.

A second figure checks the extraction's scale on one net.
``inlat/bitline.py`` selects the write bitline WBL0 (data0/Q) in the flattened read-back core, saves it as a cell, and works out its capacitance by hand from the union of its shapes on every layer: the area and perimeter of its li1, met1, met2 and met3 times the per-area and edge capacitances of each layer in the kit's technology LEF for sky130_fd_sc_hd (``sky130_fd_sc_hd__nom.tlef``, LAYER li1 to met3, CAPACITANCE CPERSQDIST and EDGECAPACITANCE), and the overlap of its met2 with the met1 it crosses times the met2-over-met1 value of the kit's Magic technology file (``sky130A.tech``, section extract, defaultoverlap of metal2 over metal1).
Its via cuts add nothing of their own, because their pads are in the metal areas.
The figure is compared with the sum of every capacitor on the net in the hierarchy-off netlist, and a factor of 2 either way fails.

.. list-table::
   :header-rows: 1

   * - Part of WBL0
     - Geometry
     - Capacitance (fF)
   * - met2, area and perimeter
     - 3.589 um2, 48.13 um
     - 1.878
   * - li1, area and perimeter
     - 2.985 um2, 38.18 um
     - 1.664
   * - met1, area and perimeter
     - 0.749 um2, 10.44 um
     - 0.443
   * - met3, area and perimeter
     - 1.033 um2, 6.92 um
     - 0.296
   * - met2 over met1 (24 word-wire and 9 rail crossings)
     - 1.095 um2
     - 0.147
   * - hand total
     -
     - 4.428
   * - extracted, all 277 capacitors on the net
     -
     - 7.076

The extracted figure is 1.60 times the hand figure on 85e1f06, so the two agree within the factor of 2.
The hand figure leaves out the side coupling to the neighbouring bitlines and CLK and the fringe to the word wires beyond their overlap, which the extraction gives the net (2.18 fF to the word wires alone against 0.15 fF of overlap), and it takes the full area to the substrate where other metal lies below.
Without its li1 the hand figure would be 2.76 fF, a ratio of 2.56, so the li1 of the flop's output and of the latch pins must be counted for the figure to stand.
``tests/bitline.test`` (13 cases) checks the geometry of a small drawn wire against a calculation, extracted figures just inside and just past the factor of 2 in both directions, and a missing or garbled netlist, a net missing from the netlist or the layout, a LEF without an edge capacitance and a missing technology file.

``tests/capacitance.test`` (25 cases) draws two read drivers, the second upside down, joined in met1 with a long parallel run and a plate, and extracts them with ``mk/extraction.tcl`` at test time.
Its cases cover the pairing of the flipped driver, a pair that agrees, ground capacitance just inside and just past 1% and past the 0.02 fF floor with either side the larger, a coupling pair just under and just over 0.1 fF, a removed coupling capacitor, a net on one side only, a net paired twice, the pending row present, absent and left over, the hierarchy-on report, a flat netlist without the flat cell's subcircuit, and a missing, empty or garbled netlist or ``.ext`` file.

Sign-off of the core
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/inlat_rf8x8.toml --only drc,lvs,pex`` on the core of 40d57bf passes drc (Magic's full rules and the kit's KLayout deck), lvs against the netlist of ``macro/inlat_rf8x8_core.sch`` (1,368 transistors) and pex.
Since 90bfdcd the configuration judges the read-back word row and core (Read-back).
On that commit drc, lvs and pex pass on them, and pex gives the same wiring capacitance as on the drawn layouts, 685.65 fF for the core and 75.667 fF for the word row.
The hvtp_twin_core fault applies the latch's hvtp patch of the cells configuration, rebuilds the core from the patched latch, writes and reads it back, and must fail the core's lvs.
The duplicate_gds_name fault writes a copy of inlat__rdrv_1 under the name inlat__latch_1 ahead of the true latch in the leaf library GDS.
It must fail the digest audit, and after a new read-back, which keeps the foreign cell, the core's lvs (624 nfets in the layout against 688) and the scan (Magic's "Ignoring duplicate definition").
All four entries are caught in ``signoff run --only faults`` on 90bfdcd.
``make deck`` runs the template deck on the core's GDS, clean.

The core bench (Benches, Core bench) writes and reads back the walking one, the checkerboard and its inverse on the extracted core.
The figures below are from ``signoff run signoff/inlat_rf8x8.toml --only spec`` on the core of 40d57bf, with both corners run side by side on eight cores.
The whole run of ``signoff run signoff/inlat_rf8x8.toml`` on the read-back core of 90bfdcd gives the same errors and read times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong bits
     - Slowest read (ns)
     - Slowest bit
     - Wall time of the deck
   * - tt_025C_1v80
     - 0
     - 1.458
     - RBL1 rising, word 0
     - 7 min 13 s
   * - ss_100C_1v60
     - 0
     - 2.105
     - RBL1 rising, word 0
     - 5 min 21 s

Every bit reads back right at both corners, so core_pattern_errors is met.
The slowest read at ss misses the core_read_ns limit of 2.0 ns by 0.10 ns and stands on the pending list.
A rising read bitline is pulled up through the two stacked 0.42 um pfets of inlat__rdrv_1, and no wider read driver or sense stage is drawn yet.

The wall times in the table are those of ngspice's default solver.
Since 2e400e6 the deck sets ``.option klu`` and gives the same errors and read times.
Runs of its composed deck cut to 8 and 16 cycles, one thread each on 2e400e6, take 92.9 s and 124.3 s at tt and 93.3 s and 121.4 s at ss, so a deck costs about 62 s to load and set up and 3.9 s a cycle at tt (65 s and 3.5 s at ss), about 250 s for the 48 cycles.
