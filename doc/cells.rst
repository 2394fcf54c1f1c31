Leaf cells
==========

The leaf cells are drawn in the ``inlat7t`` row template, whose site is 0.46 um wide and 2.38 um high.
VGND and VPWR run on met1 rails along the bottom and top edges, and every signal pin is on li1.
Each cell has an xschem schematic, which is the source of truth, and a Magic script that draws the layout against it.
The devices are nfet_01v8 and pfet_01v8 with L = 0.15 um and W of at least 0.42 um.
The leaves contain no taps, and rely on inlat__tap_1 placed in the same row.

inlat__latch_1
--------------

inlat__latch_1 is the pulsed-latch bit of a word, built as a static C2MOS latch whose clocked stages are driven by WP and WPB.
The bit is transparent while WP is 1 and WPB is 0, and Q then follows D.
While WP is 0 and WPB is 1 the bit holds its value statically.
WP and WPB must always be complementary, which the sign-off configuration states as ``legal = "WP ^ WPB"``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - write bitline
   * - WP
     - input
     - write pulse, active high
   * - WPB
     - input
     - complement of WP
   * - Q
     - output
     - stored data, equal to D while transparent
   * - VPWR
     - supply
     - power
   * - VGND
     - supply
     - ground

The internal storage node xb is the complement of Q.
The cell contains 10 transistors, all 0.42/0.15 um.

Width: (filled in from the layout)

inlat__rdrv_1
-------------

inlat__rdrv_1 is the tri-state read driver between a latch bit and its read bitline, and it inverts.
While SELB is 0 it drives Z with the complement of A, and while SELB is 1 Z floats.
An internal inverter makes sel, the complement of SELB, for the tri-state stack.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data from the latch bit
   * - SELB
     - input
     - read select, active low
   * - Z
     - tri-state output
     - read bitline
   * - VPWR
     - supply
     - power
   * - VGND
     - supply
     - ground

.. list-table::
   :header-rows: 1

   * - SELB
     - A
     - Z
   * - 0
     - 0
     - 1
   * - 0
     - 1
     - 0
   * - 1
     - x
     - high impedance

The cell contains 6 transistors, all 0.42/0.15 um.

Width: (filled in from the layout)

inlat__tap_1
------------

inlat__tap_1 is one site wide and ties the n-well to VPWR and the substrate to VGND.
It is the tap cell of the library, and taps are placed at most 56 sites (25.76 um) apart in every row.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VPWR
     - supply
     - power, n-well tie
   * - VGND
     - supply
     - ground, substrate tie

Width: (filled in from the layout)

Cells not built yet
-------------------

The rules below bind the design of the cells that are still to be drawn.

inlat__pgen_1
~~~~~~~~~~~~~

The pulse generator gives one pulse on WP and WPB after each falling CLK edge while EN is high, and none while EN is low.
EN settles while CLK is high.
An EN edge while CLK is low, including a clock stopped low, must give no pulse.
The delay chain is therefore driven by CLK alone, and EN only gates its output after the falling edge.
The bench of the cell includes a case with EN rising in the low phase of CLK, with a limit of 0 pulses.

inlat__dfxtp_1 and inlat__dfxtp_2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flops are TSPC positive-edge D flip-flops in drives 1 and 2.
Their internal nodes are dynamic, so each CLK phase must last at most 20 ns, which is a 25 MHz minimum clock at 50% duty.
The WE and address flops of the macro carry clocked keepers on their first- and second-stage nodes, so that a clock stopped in either phase never changes a captured WE or address.
The clock-stop bench of the macro changes WE and A during the stop and runs with a write pending.
