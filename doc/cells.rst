Leaf cells
==========

The leaf cells are drawn in the ``inlat7t`` row template, whose site is 0.46 um wide and 2.38 um high, and whose numbers are given in Row template.
VGND and VPWR run on met1 rails along the bottom and top edges, and every signal pin is an li1 square on the pin grid.
Every leaf but the tap also has the body pins of the kit's cells, VPB on its n-well and VNB on its p-well, each labelled on a 0.17 um square at the left end of the top or bottom edge.
The schematic ties the pfet bodies to VPB and the nfet bodies to VNB, and a row ties every VPB to VPWR and every VNB to VGND through its taps.
Without them the extraction of a tapless leaf would give its n-well and the substrate as two ports that the schematic lacks, and netgen would flatten the leaf before matching the row (Macro, Extraction study).
A pin's position is given by its site column (counted from 0 at the left edge) and its track row (1 to 5).
Each cell has an xschem schematic, which is the source of truth, and a Magic script that draws the layout against it.
The devices are nfet_01v8 and pfet_01v8 with L = 0.15 um and W of at least 0.42 um.
The leaves contain no taps, and rely on inlat__tap_1 placed in the same row.

inlat__latch_1
--------------

inlat__latch_1 is the pulsed-latch bit of a word, a static latch written through a transmission gate.
The bit is transparent while WP is 1 and WPB is 0, and Q then follows D.
While WP is 0 and WPB is 1 the bit holds its value statically.
WP and WPB must always be complementary, which the sign-off configuration states as ``legal = "WP ^ WPB"``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Position
   * - D
     - input
     - write bitline
     - column 0, row 1
   * - WP
     - input
     - write pulse, active high
     - column 1, row 2
   * - WPB
     - input
     - complement of WP
     - column 3, row 3
   * - Q
     - output
     - stored data, equal to D while transparent
     - column 2, row 5
   * - VPWR
     - supply
     - power
     - top rail
   * - VGND
     - supply
     - ground
     - bottom rail
   * - VPB
     - body
     - n-well of the pfets, tied to VPWR in a row
     - n-well, top left corner
   * - VNB
     - body
     - p-well of the nfets, tied to VGND in a row
     - p-well, bottom left corner

Q is the storage node itself.
A transmission gate (MN1 on WP, MP1 on WPB) joins it to D, and an inverter (MN4, MP4) makes its complement inverse.
The keeper that holds Q from inverse has a pull-down stack clocked by WPB (MN2, MN3) and a pull-up of two pfets in series, both on inverse (MP2, MP3).
While WPB is low the pull-down is off, so a 1 written then meets no keeper at all.
Writing a 0 meets only the two series pfets, which the transmission gate's nfet overcomes several times over, so the write is ratioed only in that direction and with a wide margin.
The cell contains 8 transistors, all 0.42/0.15 um, and its internal nets are inverse, keep_up and keep_down.

The cell is 7 sites wide, 3.22 um by 2.38 um, and covers 7.66 um2.
Its pfets sit at the top of the p band (y = 1.725 to 2.145 um), so that the gap between the rows holds three li1 lanes on pin rows 2 to 4 (see Row template).
Inside it met1 is used only for the rails, because the word wires of the row pass over it.
The write gate and the hold gate carry different signals in their n and p parts.
WP reaches the write gate's n part through a contact below its p part, and WPB steps in poly from the write gate's p part, under the Q column, to the hold gate's n part.
The hold gate's p part is strapped in poly to the keep gate above the lanes, so inverse needs one contact, which row 2 reaches from the inverter's drains.
Q reaches the inverter's gate along row 4.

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
     - Position
   * - A
     - input
     - data from the latch bit
     - column 3, row 5
   * - SELB
     - input
     - read select, active low
     - column 1, row 4
   * - Z
     - tri-state output
     - read bitline
     - column 4, row 1
   * - VPWR
     - supply
     - power
     - top rail
   * - VGND
     - supply
     - ground
     - bottom rail
   * - VPB
     - body
     - n-well of the pfets, tied to VPWR in a row
     - n-well, top left corner
   * - VNB
     - body
     - p-well of the nfets, tied to VGND in a row
     - p-well, bottom left corner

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

The cell is 5 sites wide, 2.30 um by 2.38 um, and covers 5.47 um2.
It uses the device rows of the latch bit, with its pfets at the top of the p band, and met1 only for the rails.
The two SELB gates are strapped in poly above the row 3 lane, sel reaches the enable gate's n part along row 2, and A rises from its gate contact to row 5.
A 4-site arrangement was worked out on paper and left no room for the SELB and sel gate contacts beside the sel drain column, so no 4-site layout was drawn.

inlat__pgen_1
-------------

inlat__pgen_1 is the pulse generator of a word row.
After each falling edge of CLK with EN high it gives one write pulse on WP, and its complement on WPB, to the eight latch bits of the row.
With EN low it gives none, whatever CLK does.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Position
   * - CLK
     - input
     - clock
     - column 3, row 2
   * - EN
     - input
     - word enable, settled while CLK is high
     - column 14, row 5
   * - WP
     - output
     - write pulse, active high
     - column 16, row 2
   * - WPB
     - output
     - complement of WP
     - column 18, row 3
   * - VPWR
     - supply
     - power
     - top rail
   * - VGND
     - supply
     - ground
     - bottom rail
   * - VPB
     - body
     - n-well of the pfets, tied to VPWR in a row
     - n-well, top left corner
   * - VNB
     - body
     - p-well of the nfets, tied to VGND in a row
     - p-well, bottom left corner

CLK drives an inverter (ckb) and a delay chain of two stacked inverters, four devices in series in the first stage and five in the second, whose output dly follows CLK late.
A three-input NAND of ckb, dly and EN is low from the falling edge of CLK until dly falls, and drives WP through an inverter of two 0.865/0.45 um fingers.
WPB is driven from WP by a second inverter of the same size, so WPB falls one inverter delay after WP rises and rises one inverter delay after WP falls.
The rising edge of CLK gives no pulse, because ckb falls before dly rises.
The delay chain is driven by CLK alone and EN only gates the NAND, so an EN edge while CLK is low, or stopped low, gives no pulse once dly has fallen.
EN must therefore hold from its setup before the falling edge until the pulse has ended.
An EN rise inside the pulse still gives a shortened pulse, which the bench records as a stretch row and the pending list as a known weakness.
The decoded enable of the macro changes only in the high phase, so it meets this hold time.

The cell contains 34 transistors.
The delay chain and the NAND use 0.42/0.15 um devices, and the two output inverters 0.865 um pfets and 0.45 um nfets.

The cell is 20 sites wide, 9.20 um by 2.38 um, and covers 21.9 um2.
Inside it met1 is used only for the rails, because the word wires of the row pass over it.
Three diffusion groups hold the clock inverter with the first stage, the second stage with the NAND, and the output inverters.
CLK joins its five gates with one poly bridge between the rows.
ckb rises from the inverter's drain to a poly lane above the p row (y = 2.04 to 2.19 um), which passes over every gate in between and joins the NAND's middle gate.
c1 reaches the second stage through a poly contact beside the first stage's drain and poly under the dly strap, and dly runs in li1 between the rows to the NAND's first gate.
The EN pin is a contact above the NAND's last gate.

.. list-table:: Pulse bench, from ``signoff run signoff/inlat_cells.toml`` at the commit that tiled the word row
   :header-rows: 1

   * - Corner
     - Pulse at the far latch (ps)
     - Least write pulse, 1 and 0, with ideal complementary WP and WPB of 20 ps ramps and an ideal D (ps)
     - Margin, the pulse over that least write pulse
     - End after falling CLK (ns)
   * - tt_025C_1v80
     - 575.7
     - 65.9 and 52.9
     - 8.73
     - 1.01
   * - ss_100C_1v60
     - 897.7
     - 108.3 and 88.8
     - 8.29
     - 1.58
   * - ff_n40C_1v95
     - 396.1
     - 43.8 and 36.9
     - 9.04
     - 0.71

The latch bit of the transmission-gate design writes in less than half the time of the first C2MOS bit (245 ps at ss), so the margin is much larger than the 1.3 that the row asks for.
In a word row WPB lags WP by an inverter delay, so the latch there needs a longer pulse than the table's and the margin is smaller.

The two Verilog models give pulses of different widths after each falling edge of CLK with EN high.
The functional model ``cells/inlat__pgen_1/inlat__pgen_1.v`` holds WP high for its parameter PULSE_NS, 0.56 ns, the typical width of the pulse bench as committed in 4b39ae5.
The model with delays, ``verilog/inlat__pgen_1.v``, holds WP high for FALL_NS less RISE_NS, with or without its specify block, which moves both edges by RISE_NS (case verilog-pulse of ``tests/verilog.test``): the typical library's CLK to WP cell_fall less its cell_rise at the middle of the table, 1.000 less 0.222 ns as committed.
The cell's Liberty entry gives its pins, area, capacitances and the CLK to WP and WPB arcs, the two edges of each pulse after the falling edge of CLK. Its output is a pulse with no static function, so its bench stands in for the logic and arc checks of the sign-off.

inlat__dfxtp_1 and inlat__dfxtp_2
---------------------------------

inlat__dfxtp_1 and inlat__dfxtp_2 are true single-phase clock (TSPC) D flip-flops in drives 1 and 2.
Q takes the value of D at each rising edge of CLK.
They capture the address, data and write enable of the register file, and drive 2 drives a write bitline of eight latch bits.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Position
   * - D
     - input
     - data
     - column 2, row 2
   * - CLK
     - input
     - clock, rising edge active
     - column 7, row 1
   * - Q
     - output
     - captured data
     - column 13, row 1
   * - VPWR
     - supply
     - power
     - top rail
   * - VGND
     - supply
     - ground
     - bottom rail
   * - VPB
     - body
     - n-well of the pfets, tied to VPWR in a row
     - n-well, top left corner
   * - VNB
     - body
     - p-well of the nfets, tied to VGND in a row
     - p-well, bottom left corner

Each flop has three dynamic stages and an output inverter.
While CLK is low the first stage is transparent and its node first is the complement of D, the second-stage node second is precharged high, and the third-stage node third holds the complement of Q.
At the rising edge the second stage evaluates, so second falls when first is high and stays high when first is low, and the third stage drives third to the complement of second.
The internal nets keep their schematic names in the extracted netlist, so benches probe them as ``x1.first``, ``x1.second`` and ``x1.third``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pull-up
     - Pull-down
   * - first
     - D and CLK in series
     - second and D in series
   * - keeper of first
     - none
     - CLK and first_bar in series
   * - second
     - CLK
     - CLK and first in series, first at VGND
   * - third
     - second
     - CLK and second in series, second at VGND
   * - Q
     - third
     - third

An inverter makes first_bar from first.
The nfet of the second stage that first drives lies at VGND, below the clocked nfet.
Its channel therefore stays near VGND when second falls at a capturing edge, and does not draw first down with it while first floats.

At tt, ss and ff both held nodes keep their value while CLK is high, whatever D does.
After a captured 1, first is low and is held there by the keeper, because first_bar is high and CLK is high, and second floats high.
After a captured 0, second is low and is driven low through the second stage, because first stays high.
The pull-down of the first stage passes through an nfet gated by second, so once second has fallen D can no longer discharge first, and first floats high.
At those corners a node that floats high can only rise, because the off pfets above it leak more than the off nfets below it, and the 1 us high stop of the retention bench holds the extracted flops to this at 125 C.
At the sf corner (slow pfets, fast nfets) at 125 C the off nfets leak more, and a flop that captured 0 loses it when CLK stays high much longer than the retention bench's 1 us.
first then drifts down until first_bar turns its keeper on, which discharges first, second floats and is leaked up, and the third stage flips Q.
This case is failing (plan:miss:flop_high_stop).
The third stage is driven while CLK is high and dynamic while CLK is low.

The keepers cannot fight a normal capture.
The keeper of first is off while CLK is low, so it never opposes D while the first stage is transparent.
Its gate first_bar is a static inverse of first, settled from D before the edge, so at the rising edge the keeper turns on only for a first that is already low.
The nfet gated by second only ever removes a discharge path of first, and it is on through the whole low phase and at the edge, because second is precharged high then.

The longest low phase of CLK is 20 ns, which is a 25 MHz minimum clock at 50% duty.
A high phase is limited as well, and a clock must not be stopped high for long.
The retention bench stops CLK for 24 ns in each phase, 20% beyond the limit, and for 1 us high, at 125 C.
Its largest excursions come from the capturing edge, through the couplings of the floating nodes, rather than from leakage during the stop.

.. list-table:: Retention bench at 125 C, largest excursion of each node in % of VDD, from ``signoff run signoff/inlat_cells.toml`` in CI
   :header-rows: 1

   * - Corner
     - Drive
     - first
     - second
     - third
     - Q errors, 24 ns stops
     - Q errors, 1 us stops
   * - tt_025C_1v80
     - 1
     - 7.03
     - 12.29
     - 2.52
     - 0
     - 0
   * - tt_025C_1v80
     - 2
     - 7.02
     - 12.11
     - 2.04
     - 0
     - 0
   * - ss_100C_1v60
     - 1
     - 7.42
     - 12.78
     - 2.97
     - 0
     - 0
   * - ss_100C_1v60
     - 2
     - 7.41
     - 12.47
     - 2.33
     - 0
     - 0
   * - ff_n40C_1v95
     - 1
     - 6.66
     - 10.97
     - 6.00
     - 0
     - 0
   * - ff_n40C_1v95
     - 2
     - 6.67
     - 10.90
     - 3.22
     - 0
     - 0

The clock-to-Q bench gives, at tt_025C_1v80 into 5 fF with 50 ps ramps, 135.5 ps rising and 178.6 ps falling for inlat__dfxtp_1, and 115.6 ps and 183.8 ps for inlat__dfxtp_2, in the same run.
The stretch row flop_clock_q compares the slower of the two for drive 1 with about 315 ps for sky130_fd_sc_hd__dfxtp_1, a figure that is not measured here yet; the measurement on the kit's extracted netlist comes with the characteriser.
Setup, hold and minimum pulse widths are in the libraries of Characterisation.

Every device is 0.42/0.15 um.
inlat__dfxtp_1 holds 16 transistors, and inlat__dfxtp_2 has a second nfet and pfet in its output inverter.

inlat__dfxtp_1 is 14 sites wide, 6.44 um by 2.38 um, and covers 15.33 um2.
inlat__dfxtp_2 is 15 sites wide, 6.90 um by 2.38 um, and covers 16.42 um2.
sky130_fd_sc_hd__dfxtp_1 covers 20.02 um2, and the specification's aim of 12 um2 for drive 1 (stretch row flop_area) is not met.
The devices lie in two diffusion islands, the first stage, its keeper and the second stage in the first, and the third stage and output inverter in the second.
No gate column is split between an nfet and a pfet of different signals.
The n row of drive 1 has ten gate columns, and a column whose nfet has no pfet partner ends at its pad between the rows.
The p row breaks once in the first island, between the first stage and the second-stage pull-up.
CLK joins three columns in a poly lane above the p row (y = 2.04 to 2.19 um), which passes over the first-stage keeper and the first node's column.
Inside the flop, met1 carries first_bar along y = 0.50 um, first along y = 0.945 um and second along y = 1.68 um, each over part of the cell, and takes the VPWR contact of the first column up to the rail.
These are the only met1 shapes besides the rails, and the flop row's tracks must leave them clear.

inlat__tap_1
------------

inlat__tap_1 is one site wide and ties the n-well to VPWR and the substrate to VGND.
It is the tap cell of the library, and taps are placed at most 56 sites (25.76 um) apart in every row, with at most 28 sites between a row's end and its nearest tap.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Position
   * - VPWR
     - supply
     - power, n-well tie
     - top rail
   * - VGND
     - supply
     - ground, substrate tie
     - bottom rail

The cell is 0.46 um by 2.38 um and covers 1.09 um2.
The substrate tap spans y = 0.135 to 0.555 um and the well tap 1.825 to 2.245 um, each 0.17 um wide and joined to its rail in li1.
The substrate tap is kept low so that the psdm that Magic grows around it stays more than 0.38 um from that of a neighbour's pfet, which Magic would otherwise bridge over the neighbour's nsdm (Row template, Template deck).
It exchanges the implants over its whole width, psdm from y = 0 to 1.48 um and nsdm above.

Area
----

A bit of the register file is one latch and one read driver, 12 sites or 13.1 um2 in the word row (7 and 5 sites), against the aim of 11 sites (12.0 um2).
The specification's stretch row bit_area, at most 6.6 um2 for the latch, is not met either.
A run of ``signoff run signoff/inlat_cells.toml`` on the present cells prints 10.30 um2 for that row.
The figure is the latch's bounding box (3.60 um by 2.86 um), which takes in the n-well's reach past the side edges and the met1 rails past the top and bottom edges.
For comparison, sky130_fd_sc_hd__dlxtp_1 covers 15.01 um2.

inlat__dfxtp_1 covers 15.33 um2 in the row, against the specification's stretch aim of 12 um2 (row flop_area) and 20.02 um2 for sky130_fd_sc_hd__dfxtp_1.
The same run prints 19.51 um2 for that row, the flop's bounding box of 6.82 um by 2.86 um, measured the same way as the latch's.
