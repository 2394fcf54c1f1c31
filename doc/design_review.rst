Design review
=============

Before any design work the plan was reviewed by reviewers who had no part in it, and every finding R1 to R10 and M1 to M5 was fixed in the plan.
The cases C1 to C4 come from a second reading of the plan, the finding D1 from drawing the first leaves, and A1 from a review of the changed plan.
The two minor points on tap distance and latch timing and the findings S1 to S4 come from the review of the core, read-back and routed-block plan, and L1 from the second simulations of the library.
E1 comes from the extraction study of the core, and B1 to B4 from the review of the body pins, top level and CI budget.
T1 comes from drawing the second group of cells.
Their rules are written into the cell descriptions, and each stays on the pending list until the part that it concerns exists.
The table keeps each failing case with its severity, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 18

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1, TSPC retention at 125 C
     - At ff and 125 C a floating node reaches 20% of VDD in 47 ns (second stage, CLK stopped high) or 105 ns (third stage, CLK stopped low), and Q flips by 500 ns, so the planned 1 MHz minimum clock fails.
     - serious
     - Each low phase of CLK lasts at most 20 ns (25 MHz minimum at 50% duty), and keepers hold the flops through a high phase of any length. The retention bench stops CLK for 24 ns in either phase at 125 C at tt, ss and ff.
     - Rows retention_droop and retention_errors of the retention bench, which runs both flops at tt, ss and ff at 125 C (figures in Leaf cells, inlat__dfxtp_1 and inlat__dfxtp_2).
   * - R2, stopped clock writes a word
     - CLK held high past the retention time lets the captured WE or address drift, and the first falling edge after the restart fires a pulse generator that overwrites a word.
     - serious
     - Stored words must survive a clock stopped for any time in either phase. The macro bench stops CLK for 1 us in each phase at 125 C with WE low.
     - Not built yet (macro clock-stop bench, row clock_stop_writes)
   * - R3, leaf label fault cannot fail
     - ``flatten -dotoplabels`` keeps only the top cell's labels, so a stray label in a leaf never reaches the flat netlist and the planned fault is never caught.
     - serious
     - The fault plants a port label on an inner net, which the leaf's LVS and the hierarchical against schematic comparison catch. A label audit checks that every label in a leaf is a port of its xschem symbol.
     - Fault leaf_label (a port label on the inner net inverse of inlat__latch_1) fails all three of its checks: the leaf's lvs in ``signoff run signoff/inlat_cells.toml --only faults``, and ``make label-audit`` and ``make hier-schematic`` in ``signoff run signoff/inlat_rf8x8.toml`` (entries leaf_label_audit and leaf_label_hier), all three at 4427508, which added the body pins of E1. The audit's cases are in ``tests/readback.test``.
   * - R4, capacitance nets cannot be paired
     - After ``flatten -dotoplabels`` only the 23 macro pins keep their names, so pairing by name gives hundreds of misses or compares only 23 nets.
     - serious
     - A second flat view is extracted with plain ``flatten``, the hierarchical netlist is flattened in Tcl with ports merged into parent nets, nets are paired by instance path, and an unpaired net fails.
     - Fixed as B1 found: nets are paired through devices, not by instance path. ``make capacitance`` pairs all 783 nets of the read-back core through its 1,368 devices at 85e1f06, and fails on an unpaired net or a net paired twice (cases capacitance-one-side and capacitance-twice in ``tests/capacitance.test``).
   * - R5, capacitance tolerance too loose
     - Leaf nets hold 0.012 to 2.95 fF, so a 0.2 fF floor passes a Q net that halves and passes the loss of all coupling across cell edges.
     - serious
     - Net totals must agree within 1% or 0.02 fF, and coupling pairs over 0.1 fF within 5%, compared apart from ground.
     - ``inlat/capacitance.py`` compares ground capacitance within 1% or 0.02 fF and coupling pairs over 0.1 fF within 5%, apart from each other. The case capacitance-coupling-removed removes one coupling capacitor and misses, and the cases of the ground tolerance and the 0.1 fF pairs lie just inside and just past each limit (Macro, Capacitance study).
   * - R6, duplicate GDS name never seen
     - Magic holds one cell per name and writes contacts inline, so a GDS that it writes never shows two contents under one name, and ``gds noduplicates`` does nothing in a fresh session.
     - serious
     - GDS is written with ``gds contacts yes`` and a separate leaf library. Every structure of every input file is digested before the read, and two contents under one name or a duplicate message from Magic fails.
     - Fault duplicate_gds_name writes a copy of inlat__rdrv_1 under the name inlat__latch_1 ahead of the true latch in the leaf library GDS. Its entry duplicate_gds_name fails ``make digest-audit`` with "inlat__latch_1 has two contents". The entries duplicate_gds_name_lvs and duplicate_gds_name_scan rerun the read-back, which keeps the foreign cell, and fail the core's lvs (624 nfets in the layout against 688) and ``make read-scan`` (Magic's "Ignoring duplicate definition"), all three in ``signoff run signoff/inlat_rf8x8.toml --only faults`` at 90bfdcd. The audits' own cases are in ``tests/readback.test`` (Macro, Read-back).
   * - R7, macro supplies off the block grid
     - The stock sky130hd power grid connects a macro only on met4 and met5, so met3 supply stripes float, and a macro 21 to 24 um tall can sit between met5 straps on a 27.2 um pitch.
     - serious
     - The macro supplies are met4 stripes across its full height. The block has its own power-grid file that connects them and puts at least two met5 straps across the macro.
     - Not built yet (block beside sky130_fd_sc_hd cells, with its grid and LVS checks)
   * - R8, swapped pulse generator voids its bench
     - With EN and CLK swapped no pulse comes, the width measurement fails, and the voided run counts as no catch.
     - serious
     - The bench always prints the pulse counts per falling edge with EN high and with EN low, and the rows require exactly 1 and 0.
     - Rows pulse_count_enabled and pulse_count_disabled of the pulse bench, met at tt, ss and ff. Fault pgen_enable_clock_swap prints a count of 0 and fails pulse_count_enabled. The bench's no-pulse stand-in case in tests/pulse.test prints counts of 0.
   * - R9, pulse bound at the wrong corner
     - The delay chain is 2.13 times slower at ss than at ff, so a 3.9 ns pulse that meets a bound at ff lasts about 8.3 ns at ss and overlaps the next rising edge.
     - serious
     - The end of the write pulse at the far latch, measured from the falling CLK edge, is bounded at 4.0 ns for a 10 ns period at every corner.
     - Row pulse_end of the pulse bench, 1.01 ns at tt, 1.58 ns at ss and 0.71 ns at ff, and row pulse_margin, 8.73, 8.29 and 9.04, in ``signoff run signoff/inlat_cells.toml`` at the commit that tiled the word row. Fault short_delay_chain (three and two devices in series) leaves a 96.5 ps pulse at ss against the latch's least write pulse of 108.3 ps and fails pulse_margin.
   * - R10, CI time
     - A 1,504-transistor proxy takes 7.3 s per 10 ns cycle, so a 288-cycle pattern bench runs about 35 min per corner, past the 30 min bench limit.
     - serious
     - One short deck per pattern at tt and ss, a short race bench at every corner, faults caught by cell benches, one ngspice run per arc and corner, and a CI budget of 60 min on 2 cores.
     - Not built yet for the macro benches. ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 1873 s at d31ef46, 1226 s at 6d9bc31 with the routed block, 1960 s at c3e035c with the second simulations, the core and its bench, 2203 s at 4d1785f with the body pins, and 1253 s at 2e400e6 with KLU, the bracketed constraint searches and the tests in parallel (CI time on two cores, below).
   * - M1, feedback survives ``load``
     - A feedback file saved after loading a second cell repeats the first cell's entries, so an explained warning can reappear under a cell that has no entry for it.
     - minor
     - ``feedback clear`` is run before each cell.
     - ``mk/extraction.tcl`` runs ``feedback clear`` before it extracts each cell and saves each cell's feedback to a file of its own; ``make feedback-report`` reads the nine files (no entry at 2dad885), with its cases in ``tests/extraction.test``.
   * - M2, pin rows 0 and 6 touch the li1 rails
     - A pin at y = 0.17 um or 2.21 um shorts to a supply rail.
     - minor
     - Pins are placed on rows 1 to 5 only.
     - ``inlat::template::pin_point``, which refuses rows outside 1 to 5 when a cell is drawn (case in tests/template.test), and rule pin.row of the template deck, which ``make test`` runs on the GDS of all six leaves (cases on rows 0, 1, 5 and 6 in tests/deck.test)
   * - M3, poly contact gap understated
     - Magic's rules need 0.235 um from a poly contact to p-diffusion, so a cell drawn with a 0.55 um gap fails DRC.
     - minor
     - The gap is 0.595 um, and an nfet beside a poly contact is at most 0.45 um wide.
     - The template numbers of the Tcl package (a gap of 0.595 um and nfets of at most 0.45 um beside a poly contact), and Magic's full rules, which hold the 0.235 um space from a poly contact to p diffusion, in the drc and abutment checks of ``signoff run`` on all six leaves. The template deck does not check this space, because it is a rule of the kit and not of the template.
   * - M4, met1 pads on adjacent tracks
     - Two 0.23 um pads one track (0.34 um) apart leave 0.11 um, under the 0.14 um minimum spacing.
     - minor
     - The tiler staggers such pads by at least 0.43 um.
     - ``inlat::tiler::finish`` refuses pads on adjacent tracks whose edges are less than 0.14 um apart (cases in tests/tiler.test, both orders), and the word row inlat_rf8x8_word passes drc in ``signoff run signoff/inlat_rf8x8.toml``.
   * - M5, no duty-cycle margin
     - A 45/55 clock at the minimum frequency has a phase longer than the one tested.
     - minor
     - The limit is stated per phase (20 ns) and tested 20% beyond it (24 ns).
     - The retention bench stops CLK for 24 ns in the high and in the low phase after a captured 0 and a captured 1 (rows retention_droop and retention_errors).
   * - C1, WE or address drifts with CLK stopped high
     - With CLK stopped high at ff and 125 C, a captured WE of 0 drifts to 1 as a second-stage node floats up, a word's EN rises, and the next falling CLK edge writes a word that was never written. A drifting address bit redirects a pending write in the same way.
     - serious
     - Both flop drives hold their first- and second-stage nodes while CLK is high: a clocked keeper holds the first-stage node low, and an nfet gated by the second-stage node stops D from discharging the first stage, so the second stage stays driven low. The clock-stop bench also changes WE and A during the stop and runs with a write pending.
     - Flop part: row high_stop_errors of the retention bench, a 1 us stop with CLK high at 125 C with D switched both ways, at tt, ss and ff. Macro part: not built yet (macro clock-stop bench, rows clock_stop_writes and clock_stop_pending_errors).
   * - C2, EN edge with CLK stopped low fires a pulse
     - With CLK stopped low, a floating third-stage node of an address flop drifts and raises EN of another word, and a pulse generator that gates CLK with EN ahead of its delay chain fires on that edge and overwrites the word.
     - serious
     - The delay chain is driven by CLK alone and EN only gates the pulse NAND, so an EN edge after the pulse has ended gives no pulse. An EN rise inside the pulse still shortens or starts one, so EN must hold until the pulse ends, which the macro's decode meets.
     - Row pulse_count_low_phase (EN pulse in a low phase, and EN toggling while CLK is stopped low for 1 us), met at tt, ss and ff. The EN rise inside the pulse is the stretch row pulse_hold_window and the pending row plan:miss:pgen_en_hold_window.
   * - C3, retention rows pass without the worst node floating
     - With D held through the stop, a captured 0 keeps the second stage driven and a captured 1 keeps the first stage low, so a leaky flop passes. In use D changes just after the edge and the worst node floats.
     - serious
     - The retention bench switches D both ways just after the hold time and reports the largest excursion, up or down, of all three dynamic nodes.
     - Rows retention_droop and retention_errors: the retention bench switches D 100 ps after each capturing edge, away from the captured value, and measures first, second and third against their levels.
   * - C4, write-through to Q unbounded and macro timing views unchecked
     - At ss with a 10 ns period the pulse may end 4.0 ns after the falling edge and the latch and read path take 2.7 ns, so Q changes as the next register samples it. A Liberty with only the rising arc still passes STA.
     - serious
     - A falling-CLK-to-Q arc in the macro's Liberty and Verilog, bounded at 4.0 ns, and the macro's timing views compared with a second simulation of the extracted macro.
     - Not built yet (row write_through_time, pending row plan:macro:timing_check)
   * - D1, leaf met1 across the word-wire tracks
     - The latch bit carries D, Q and its storage node xb over the clocked gate columns in met1, at four heights along most of its 4.14 um width, so a met1 word wire on any of the five tracks between the rails would short to it above every bit.
     - serious
     - The latch is redrawn as a transmission-gate latch with a clocked keeper in 7 sites, and the read driver in 5, with met1 only on their rails and their crossings in li1 and poly. The word wires stay on met1, on the tracks that Row template, Word-row tracks, gives.
     - The word row inlat_rf8x8_word, tiled with WP, WPB and SELB on met1 over eight bits, passes drc, lvs and pex in ``signoff run signoff/inlat_rf8x8.toml``, and the redrawn leaves pass every drawn check of ``signoff run signoff/inlat_cells.toml``.
   * - A1, first routed block cannot be built from the central cells
     - The flow's stock stages call tie mapping, buffering, clock-tree synthesis and hold repair, which the central cells cannot serve, and gaps of one to three sites leave the n-wells closer than 1.27 um.
     - serious
     - The first block is a structural netlist placed and routed by the project's own OpenROAD script with an ideal clock and the tap as filler.
     - inlat_cells_block (Routed block), 44 cells of every row cell at 50.3% utilisation with 332 filler taps, 0 detailed-route violations, passes the check routed (LVS of 456 devices, Magic's full rules and the kit's KLayout deck) in ``signoff run signoff/inlat_cells.toml`` at commit 6d9bc31, and routes clean up to 75% in the utilisation runs that Routed block, Utilisation, gives (outside ``make test``).
   * - Minor, tap distance
     - ``tapcell -distance 25.76`` staggers its taps, so a row holds one every 112 sites, and only the filler taps would bring it back to the template's 56 sites between taps and 28 at a row end.
     - minor
     - The distance is 28 sites (12.88 um), so every row holds a tap every 56 sites, and the row-end taps hold the 28 sites at each end. In inlat_cells_block no row has more than 55 sites between two taps before the filler taps are placed. The template deck's row rules run on the block.
     - ``make deck`` on build/block/inlat_cells_block.gds, 12 rows clean, with tap.spacing and tap.end
   * - Minor, latch timing
     - WP of the pulse generator is a launched signal, so OpenSTA times no latch unless WP and WPB are declared generated clocks.
     - minor
     - WP and WPB of each word are generated clocks of CLK with both edges on its falling edge and are propagated, so the pulse generator's arcs give the pulse. The path from the enable flops to EN stays untimed, because the library gives EN no check, and Routed block, Timing, says so.
     - ``block/timing.tcl`` in ``make block``, setup slack 5.11 ns and hold slack 4.12 ns at the latches at tt
   * - L1, leakage of floating nodes
     - The characteriser took every leakage state at ngspice's default gmin of 1e-12 S, which draws a floating node toward mid-rail, so the libraries of c39f9be gave inlat__dfxtp_1 242 to 1539 nW with CLK high at tt, where quiet transients give 0.11 to 0.35 nW, and 11.3 uW with CLK low at ff.
     - serious
     - Leakage is taken at a gmin of 1e-15 S, a state whose stored output is lost fails the run, and the two low-phase states with a stored 1 are held for 20 ns in a transient. The four high-phase states keep the settled figure, which is 2.5 to 5.2 times under the mean over a 300 ns stop, and stand on the pending list.
     - ``tests/second_leakage.test`` and the leakage cases of ``tests/characterise.test`` in ``make test``; figures in Characterisation, Second simulations
   * - S1, audits stop the flow before the faulted checks
     - If the digest audit stopped ``make``, the duplicate-name fault would leave no new read-back, so lvs would judge the old clean layout or the build would fail, which counts as no catch. A label audit in the build would stop the label fault in the same way, before the hierarchical comparison runs.
     - serious
     - The read-back always finishes and saves, because Magic keeps the first definition of a name. The digest audit, the label audit and the scan of the read are separate targets, and each fault has one entry for each check that it must fail.
     - Duplicate-name part: the entries duplicate_gds_name (``make digest-audit``), duplicate_gds_name_lvs (the core's lvs on the read-back) and duplicate_gds_name_scan (``make read-scan``), all caught in ``signoff run signoff/inlat_rf8x8.toml --only faults`` at 90bfdcd, and the case readback-read-duplicate in ``tests/readback.test``, in which a library with two leaves of one name is read to the end and fails the scan. Label part: the label audit and the extraction are separate targets, so the leaf_label fault reaches both; its entries leaf_label_audit and leaf_label_hier each run their own target, and both are caught (R3, E1).
   * - S2, parasitic netlists fail netgen on every clean build
     - The core's hierarchical netlist holds about 6,000 plain capacitors and the xschem netlist none, and the kit's netgen setup ignores no capacitor, so the two can never match.
     - serious
     - netgen compares the parasitic netlists with a setup that sources the kit's file and ignores plain capacitors, so nothing is stripped by hand. Capacitance values belong to the capacitance study.
     - ``make hier-flat-c`` and ``make hier-schematic-c`` with ``mk/netgen_parasitic.tcl`` match at 2dad885 (6,113 capacitors in the hierarchical netlist, 8,359 in the flat one), and the cases extraction-netgen-parasitic and extraction-netgen-parasitic-kit in ``tests/extraction.test`` show that the kit's setup alone fails where the parasitic setup matches. Magic ends the flat netlist's substrate capacitors with ``**FLOATING``, which netgen reads as a model, so the setup ignores that class too.
   * - S3, via cells in the GDS that the deck and the block read
     - With ``gds contacts yes`` every leaf holds arrays of via cells, so the template deck would check each via cell as a leaf and each leaf as a row, and the routed block's stream takes the same files.
     - serious
     - ``build/gds`` stays without via cells. The read-back pair is written apart under ``build/readback``.
     - ``make deck`` on ``build/gds``, clean at 90bfdcd, and the routed check of ``signoff run signoff/inlat_cells.toml`` in ``make test``, whose stream reads the same ``build/gds``.
   * - S4, core and pattern benches against the CI limit
     - CI already took 1873 s on 2 cores, and a 1,368-transistor core at about 7 s per 10 ns cycle and a minute of loading would run about 420 s per corner for 48 cycles, before the macro's pattern, race and clock-stop benches.
     - serious
     - The core bench writes and reads all 48 cycles in one transient per corner, so the models load once, and gives way to the macro's pattern benches when they land. Every landing gives its CI time on 2 cores, and a time past 45 minutes is a listed miss.
     - The core bench's deck ran 7 min 13 s at tt and 5 min 21 s at ss on the core of 40d57bf (Macro, Sign-off of the core), and its spec check 470 s in CI. With ``.option klu`` its spec check took 255 s for both corners at 2e400e6, and ``.ci/run`` on a clean clone of 2e400e6 under ``taskset -c 0,1`` took 1253 s, under the 45 minutes (CI time on two cores, below). The budget of the parts still to come is below.
   * - E1, leaves flattened in the hierarchical comparison
     - The tapless leaves tied their bodies to VPWR and VGND in the schematic, so each leaf with devices extracted with its n-well and the substrate as two ports more than its schematic. netgen flattened every such leaf before matching the word row and the core, and the port label of the leaf_label fault vanished in the flattening, so the fault passed ``make hier-schematic``.
     - serious
     - Every leaf but the tap has the body pins VPB (n-well) and VNB (p-well) of the kit's cells in its schematic, symbol, layout, LEF, Liberty and Verilog, and the rows tie them to VPWR and VGND. ``make hier-schematic`` runs netgen with ``-noflatten`` naming every leaf that holds devices, and its judge fails on a cell that does not match or that netgen flattened, the empty tap excepted.
     - The fault leaf_label's three entries, caught at 4427508 (R3). The judge's ten cases in ``tests/extraction.test``: a clean row, a leaf with one extra port with and without ``-noflatten``, a flattened leaf under a matching top, a flattened tap not named empty, a tap named empty that holds a device or has no netlist, and an output cut short or missing.
   * - B1, capacitance nets unpaired
     - After a plain ``flatten`` only 131 of 783 nets have names, and mapping names by instance position pairs none of the 344 nodes in the four flipped word rows, so "an unpaired net fails" fails every clean build.
     - serious
     - Nets are paired through devices: each device's gate is moved from the hierarchical ``.ext`` files into the core's coordinates with flips and matched to the flat device at the same place, with the labels as a cross-check.
     - ``make capacitance`` at 85e1f06 pairs all 1,368 devices and 783 nets of the read-back core, the flipped word rows included, and the case capacitance-flipped pairs an upside-down read driver.
   * - B2, hierarchical parasitic netlist loses the substrate capacitance
     - ``ext2spice hierarchy on`` gives RBL0 5.88 against 6.89 fF in all, all eight RBL 14 to 16% low and RBL0 to VGND 0.13 against 1.12 fF, while the same ``.ext`` files written with ``hierarchy off`` come within 1% on every pin but SELB1 to SELB6 and VGND.
     - serious
     - The study takes the hierarchical figures from ``ext2spice hierarchy off``, compares ground capacitance apart from coupling and lists the misses. The hierarchy-on netlist is compared as a report only and is never simulated.
     - ``make capacitance`` at 85e1f06: with hierarchy off, 253 of 782 nets miss on ground capacitance (worst +116.4%, a node of the pulse generator), VGND's total +7.2% and SELB1 to SELB6 +19.3%, all standing as plan:miss:capacitance, and all 835 coupling pairs over 0.1 fF agree. With hierarchy on, RBL0 to VGND is 0.134 against 1.121 fF and VGND's total -37% (Macro, Capacitance study).
   * - B3, CI past 60 minutes on two cores
     - CI took about 51 to 62 minutes on two cores (characterisation 22.7 to 25 min, tests 6 min on one core, cells sign-off 6 to 16 min, core bench 15 min), and the macro benches as planned add about 140 processor-minutes.
     - serious
     - ``.option klu`` in every bench deck, constraint searches that start from the neighbouring points' guess, the tests run file by file in parallel, eight cycles a pattern, one race deck and one clock-stop deck a corner, and the budget kept in processor-minutes from measured costs.
     - ``.ci/run`` on a clean clone of 2e400e6 under ``taskset -c 0,1``: 1253 s, against 2203 s at 4d1785f on the same machine (CI time on two cores, below). The budget of the parts still to come fits 60 minutes with the clock-stop deck's quiet stops at a largest step of about 1 ns.
   * - B4, ``-noflatten`` only where netgen can keep the leaves
     - netgen can keep a leaf unflattened only where both netlists hold it as a subcircuit with the same ports: the tap holds no device and has no subcircuit in the extraction, the parasitic netlists give every leaf its inner nodes as ports, and the hierarchical netlist against the flat one has no leaf on the flat side.
     - minor
     - ``-noflatten`` is given to the hierarchical against schematic comparison alone, with every leaf but the tap. The tap's empty subcircuit may be flattened, and the judge checks that it holds no device. The hierarchical against flat comparison and the two parasitic ones keep their final result as the judge.
     - ``make hier-schematic`` (judged with ``--cells --empty inlat__tap_1``), ``make hier-flat``, ``make hier-flat-c`` and ``make hier-schematic-c`` in ``make study``, and the case extraction-cells-tap-device in ``tests/extraction.test``.
   * - T1, taps meeting diagonally
     - With inlat__inv_1, inlat__inv_4 and inlat__buf_2 added to the six central cells, the sign-off's abutment check pads its rows with taps, two of which meet diagonally across a shared rail. inlat__tap_1 takes psdm down to the VGND edge and nsdm up to the VPWR edge over its whole width, so the implants of the two taps meet corner to corner and fail the 0.38 um width and space rules of nsdm and psdm. Filler taps in a routed block can meet the same way.
     - serious
     - Not fixed yet. A tap that survives it needs the template changed: implants 0.19 um past both rails in every cell, bands of each rail's own implant in the tap with its substrate tie raised to y = 0.315 to 0.735 um, and no pfet below y = 1.365 um within 0.485 um of a cell's side edge, because Magic bridges psdm across gaps under 0.38 um. inlat__pgen_1 and inlat__dfxtp_1 break the last rule, so the change reaches two central cells and wants its own review.
     - plan:miss:tap_diagonal. In a copy of the project, the changed tap and implants passed drc and abutment on the six central cells and the three new ones, and the template deck then found the bridged psdm beside inlat__pgen_1 and inlat__dfxtp_1. The five new cells stand on the pending list, drawn but not signed off.
   * - F1, sf high stop
     - At sf and 125 C off nfets leak more, and a flop loses a captured 0 when CLK stays high far beyond 1 us.
     - serious
     - Not fixed; R1 and C1 hold at tt, ss and ff.
     - plan:miss:flop_high_stop

CI time on two cores
--------------------

``.ci/run`` stamps every line of ``make test`` with the seconds since its start.
The table is read from the run of 2e400e6 on a clean clone under ``taskset -c 0,1`` with an empty HOME, which took 1253 s in all.
Inside a sign-off run the checks overlap, so the slowest checks are given with their own times and do not add up to the configuration's.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall time (s)
     - Slowest parts
   * - build (schematics, layouts, GDS, read-back, ``signoff extract``, routed block)
     - 19
     - the routed block, 7 s
   * - characterisation
     - 556
     - 72 ngspice runs on 2 workers, 6,730 transients in the constraint searches
   * - tests (``tclsh tests/all.tcl``, 406 cases)
     - 102
     - ``core.test`` and ``pulse.test``, about 70 s each alone, which run their benches on stand-ins, so the two cores are busy for most of the part
   * - template deck, audits and extraction study
     - 7
     -
   * - ``signoff run signoff/inlat_cells.toml``
     - 294
     - faults 149 s, arcs 144 s, logic 132 s, spec 132 s
   * - ``signoff run signoff/inlat_rf8x8.toml``
     - 275
     - spec 255 s (the core bench at tt and ss), faults 20 s

The run of 4d1785f on the same machine, before KLU, the bracketed searches and the parallel tests, took 2203 s, with 1061 s of characterisation and 562 s for the core bench's spec check.

Budget of the parts still to come
---------------------------------

The costs are measured on this machine and given in processor-seconds, one ngspice thread each, with the wall time on two cores where the work can be shared.
The core's deck with KLU, cut to 8 and 16 cycles, took 92.9 s and 124.3 s at tt and 93.3 s and 121.4 s at ss, so it costs 62 s to load and set up and 3.9 s a 10 ns cycle at tt (65 s and 3.5 s at ss).
The same deck with every source held for 1 us took 246 s at its largest step of 100 ps and 85 s at 1 ns, so a quiet microsecond costs about 184 s and 23 s.
A combinational deck of the characteriser costs 4.1 s and a static deck 1.2 s, the means of this commit's decks.
The macro is taken as 1.2 times the core in every cost of a deck.

.. list-table::
   :header-rows: 1

   * - Part still to come
     - Work
     - Processor time (s)
     - Wall time on two cores (s)
   * - characterisation of the ten cells
     - eight combinational arcs and seven static decks at three corners
     - 123
     - 62
   * - sign-off of the ten cells
     - more items in logic, arcs, drc, lvs and lef, and more pairs in abutment
     -
     - 150
   * - routed block on the platform made from sky130hd
     - the flow's stages in place of the project's own script
     -
     - 120
   * - macro build and drawn checks
     - tiling, read-back, extraction, drc, lvs and pex of a macro 1.2 times the core
     -
     - 21
   * - pattern bench
     - one deck at tt and one at ss, ten patterns of eight cycles and two more
     - 884
     -
   * - race bench
     - one deck of eight cycles at tt, ss and ff
     - 340
     -
   * - clock-stop bench
     - one deck at each corner at 125 C, three stops of 1 us and twelve cycles, stops at a largest step of 1 ns
     - 640
     -
   * - macro benches together
     - eight decks, the longest 460 s, shared between two cores
     - 1864
     - 963
   * - core bench, retired when the pattern bench lands
     - two decks of 48 cycles
     - -500
     - -255

With these, CI would take about 1253 + 62 + 150 + 120 + 21 + 963 - 255 = 2314 s, 39 minutes, on two cores.
With the clock-stop deck's quiet stops at the 100 ps step of the core bench, its three decks would cost 2380 processor-seconds, and CI about 3070 s, 51 minutes, past the 45 minutes of S4.
The macro benches together must therefore stay under about 2,700 processor-seconds (1,350 s of wall time on two cores) to keep CI within 45 minutes, and under about 4,500 (2,250 s) to keep it within the specification's 60.
The rows of the sign-off, the routed block and the macro build are estimates scaled from today's checks, not measurements.

