Benches
=======

The benches are plain ngspice decks in ``benches/``, each with a title line.
``signoff`` runs them on the extracted netlists at the corners of the configuration, supplies the models, ``vdd`` and the cells, and judges the figures that they print against the specification's rows.
Every deck sets ``.option klu``, which cut the core bench's spec check in CI on two cores from 562 s (4d1785f) to 255 s (2e400e6).
The figures of every bench with KLU (``signoff run --only spec`` on the decks of 2e400e6) equal those of the CI run of 4d1785f without it, to the digits that the sign-off prints.

Pulse bench
-----------

``benches/pulse.sp`` holds the word line of one core row.
The extracted pulse generator (inlat__pgen_1) drives eight extracted latch bits through the resistance and capacitance of the row's met1 word wires, and each latch's Q is loaded by an extracted read driver that is switched off.
WP and WPB are probed at the far latch, the eighth.
The write bitline of every bit changes 1 ns after each rising edge of CLK, as the data flop would drive it.
``benches/pulse.tcl`` reads the waveforms that the deck writes and prints the figures.

Word wires
~~~~~~~~~~

The word row (inlat_rf8x8_word, see Word row) places a tap, the pulse generator (20 sites) and eight bits of a latch (7 sites) and a read driver (5 sites), with a tap after the third and after the seventh bit.
WP leaves the pulse generator at its column 16 and WPB at its column 18, and every latch takes them at its columns 1 and 3, so both wires are 2.30 um long from the pulse generator's pin to the first latch's pin.
From the first latch to the eighth they are 39.56 um long, seven bit pitches of 5.52 um and two taps of 0.46 um, an average of 5.65 um a bit.

The row plan takes the word wires at the least met1 width, 0.14 um, on tracks 0.34 um apart, with WP and WPB on adjacent tracks.
The sheet resistance of met1 is 0.125 ohm a square, so a wire has 0.893 ohm/um.
The capacitances are those of a Magic extraction with the kit's rules of five such tracks over li1 (``tests/cases/word_wire.tcl``, checked by ``tests/wire.test``): 0.0978 fF/um to each neighbouring track and 0.0484 fF/um to the li1 below.
The coupling between WP and WPB is kept as a capacitor between the two wires, so that their opposite swings are simulated.
The track on the other side of each wire is taken as quiet and its coupling goes to ground, and so does the li1 coupling.
The two met2 bitlines that cross the word wires in each bit add about 0.035 fF a crossing, 0.07 fF a bit.

.. list-table::
   :header-rows: 1

   * - Section
     - Length (um)
     - Resistance (ohm)
     - To ground (fF)
     - WP to WPB (fF)
   * - pulse generator to the first latch
     - 2.30
     - 2.05
     - 0.34
     - 0.23
   * - each bit
     - 5.65
     - 5.05
     - 0.90
     - 0.55

The ground capacitance of a bit is (0.0978 + 0.0484) fF/um times 5.65 um plus 0.07 fF.
The deck places a bit's capacitance at its latch, one section for each of the eight bits, so the last section stands for the wire over the last bit, and the far latch lies 2.05 + 7 x 5.05 = 37.4 ohm from the pulse generator.

The plan was compared with the extracted word row.
``benches/word_wire.tcl`` reads the netlist that ``signoff run signoff/inlat_rf8x8.toml`` extracts from the row with resistance (``parasitics = "rc"``), takes each net's capacitance less the capacitance that the extracted pulse generator and eight extracted latches hold on it by themselves, and solves the row's resistor network from the pulse generator's drains to the write gate of a latch.
Its tests are in ``tests/word_wire.test``.
The figures below are from the run of ``signoff run signoff/inlat_rf8x8.toml`` at the commit that added this comparison, with the leaf netlists of ``signoff run signoff/inlat_cells.toml`` at the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row plan
     - Extracted WP
     - Extracted WPB
   * - wire capacitance, WP to WPB (fF)
     - 4.63
     - 4.25
     - 4.25
   * - wire capacitance to every other net (fF)
     - 7.54
     - 4.46
     - 5.82
   * - resistance to the first latch's gate (ohm)
     - 2.05
     - 449.6
     - 781.2
   * - resistance to the far latch's gate (ohm)
     - 37.4
     - 484.2
     - 815.8

The plan's capacitances are larger than the extracted ones, so the bench keeps them.
The extracted resistances are larger, because they hold the li1 of the pulse generator's drains and the contacts and poly inside each latch, which the cells' own extraction (capacitance only) leaves out.
The bench therefore takes the extracted figures, with the resistance to the first latch as the lead (449.6 ohm for WP, 781.2 ohm for WPB) and one seventh of the rest as each bit's section (4.95 ohm for both).
In the bench the lead carries the current of all eight latches, where in the extracted row each latch's own contact and poly carry only that latch's current, so the bench puts more resistance in the word line's path than the row has. The extracted row itself was not simulated with the bench.
The met1 per bit, 4.95 ohm extracted against 5.05 ohm planned, agrees with the sheet-resistance calculation within 2%.
The stand-in cells of the bench's tests have no contacts or poly of their own, so those tests set the resistances back to the plan's met1.

Stimulus
~~~~~~~~

CLK has a 10 ns period and 60 ps edges.
The first run, 73 ns long, gives three falling edges with EN high, three with EN low, and a pulse on EN that rises 2 ns after a falling edge and falls 1 ns later.
The second run starts with CLK high, lets it fall and stay low for 1 us while EN rises and falls three times, and restarts it.
Two cycles later EN rises 50 ps after a falling edge, inside the write pulse, and falls in the next high phase.
The deck writes the segments of each run to ``pulse_search.txt`` with the waveforms, so the figures need no time that the deck does not state.

A pulse is an interval in which WP at the far latch is above half VDD and WPB below it, with each crossing found by linear interpolation between the simulated points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``count_enabled``
     - The pulses that start from each falling edge with EN high to the next falling edge (the first edge also owns those before it), for the edge whose count is furthest from 1
   * - ``margin_ratio``
     - The narrowest such pulse over the latch bit's least write pulse, or 0 if there is no pulse or a latch is not written by the widest pulse tried
   * - ``end_ns``
     - The latest end of a pulse after its own falling edge, 0 if there is no pulse
   * - ``count_disabled``
     - The pulses while EN is low and CLK toggles
   * - ``disabled_peak_pct``
     - The largest excursion of WP above 0 or of WPB below VDD in that time, in % of VDD
   * - ``count_low_phase``
     - The pulses from the EN pulse inside a low phase and from the 1 us stop with its restart
   * - ``count_hold_window``
     - The pulses from the EN rise 50 ps after a falling edge, a stretch row

Each figure is printed even when no pulse comes, so a broken cell fails a row and never voids the run.
A missing or garbled file, or an unparsed line, makes ``benches/pulse.tcl`` exit with an error and print no figure.

Least write pulse
~~~~~~~~~~~~~~~~~

Two more latches, each loaded by a read driver, are driven by ideal WP and WPB sources with 20 ps ramps.
One stores 0 and is written with 1, the other stores 1 and is written with 0.
A 1 ns pulse first writes the known value, D changes 1 ns before the trial pulse, and Q is read 4.4 ns after the trial pulse starts.
The trial pulse's width is taken at half VDD.
The widest pulse, 2 ns, is tried first, then 14 bisection steps over 0 to 2 ns find each least pulse to 0.12 ps.
The word line stands still while the latches are searched.
The least write pulse is the larger of the two.

Tests
~~~~~

``tests/pulse.test`` runs the deck and ``benches/pulse.tcl`` on stand-in cells made of ideal elements (``tests/cases/pulse_*.sp``), whose figures follow from their construction and are written in each case file.
The stand-in pulse generator makes WP from linear ramps of CLK, a copy of CLK delayed by an ideal line, and EN, so every half-VDD crossing is known to the picosecond.
The stand-in latch integrates a write window that follows WP and WPB, so its least write pulses for 1 and 0 are set by two constants.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - pulse_single
     - a 300 ps pulse on each enabled falling edge is measured within 2 ps, and every count and time as reasoned
   * - pulse_none
     - no pulse gives counts, width, margin and end of 0
   * - pulse_double, pulse_count_112, pulse_count_012
     - two pulses after every edge, after the last edge only, and counts of 0, 1 and 2 (a tie, where 2 is printed)
   * - pulse_rising
     - pulses after the rising edges are counted against the falling edge before them and end 5.3 ns after it
   * - pulse_enable
     - a generator that also fires on EN rises while CLK is low gives four pulses in the low-phase segments
   * - pulse_widening, pulse_narrowing
     - widths of 250, 300 and 350 ps in both orders give the narrowest width and the latest end
   * - pulse_glitch_wp, pulse_glitch_wpb
     - excursions of 9% and 11% of VDD on WP and WPB, in both orders, give a peak of 11%
   * - pulse_peak_49, pulse_peak_51
     - a pulse peaking 1% under half VDD is not counted, one 1% over is, with its width from the ramps
   * - pulse_short
     - a pulse 1 ps under the least write pulse gives a margin under 1 (300/301)
   * - pulse_slow_one, pulse_slow_zero
     - least write pulses of 200 and 250 ps in both orders give the larger, a margin of 1.2
   * - pulse_no_search, pulse_garbled
     - a missing search file and a garbled number make the measurement exit with an error and print no figure

The least write pulses come out one bisection step (0.12 ps) above the stand-in's constant, because the search reports the upper end of its last interval.

Retention bench
---------------

``benches/retention.sp`` holds the two TSPC flops, inlat__dfxtp_1 and inlat__dfxtp_2, fed by the same CLK and D.
The Q of inlat__dfxtp_1 is loaded by 5 fF.
The Q of inlat__dfxtp_2 drives the data write bitline of one bit column, which is its met2 wire and the D inputs of eight latch bits.
The latches are held opaque with WP at VGND and WPB at VPWR, and each latch's Q is left on its own node.
The bench runs at 125 C at every corner, where the dynamic nodes leak fastest.
``benches/retention.tcl`` reads the waveforms that the deck writes and prints the figures.

The three dynamic nodes of each flop are probed by their schematic names.

.. list-table::
   :header-rows: 1

   * - Node
     - While CLK is low
     - While CLK is high
   * - first
     - complement of D
     - held
   * - second
     - precharged to VDD
     - captured D, floating when it is 1
   * - third
     - held
     - complement of the captured D, driven

Q is the complement of third.

Bitline wire
~~~~~~~~~~~~

The write bitline runs in met2 across nine rows of 2.38 um, 21.42 um in all, and the deck places it as one capacitance of 4.22 fF on the Q of inlat__dfxtp_2.
Its resistance, about 19 ohm at 0.893 ohm/um, is left out.
The capacitance is that of a Magic extraction with the kit's rules (``tests/cases/bitline_wire.tcl``, checked by ``tests/retention.test``).
It draws five met2 tracks of the least width, 0.14 um, at the 0.46 um track pitch, over a met1 rail (0.48 um wide) at every row edge and li1 between the rails, and takes the middle track.
The tracks beside the bitline are taken as quiet, so their coupling goes to ground.
The bitline covers half of the rail at each of its ends.

.. list-table::
   :header-rows: 1

   * - Coupled to
     - Capacitance (fF)
   * - each neighbouring track, 0.0806 fF/um
     - 1.727
   * - eight whole met1 rails at 0.0499 fF and two half rails at 0.0283 fF
     - 0.455
   * - seven li1 strips at 0.0311 fF and the two end strips at 0.0309 fF
     - 0.279
   * - substrate
     - 0.033

The total is 2 x 1.727 + 0.455 + 0.279 + 0.033 = 4.222 fF.
The word wires that cross the bitline are left out.
They run on met1, and the D bitline crosses WP, WPB and SELB in each word row, which adds about 0.035 fF a crossing, 0.84 fF for the 24 crossings of eight rows, or 20% of the wire.
The load sits on the drive-2 flop's Q, after its output inverter, away from the three dynamic nodes that the bench measures.

Stimulus
~~~~~~~~

CLK runs with 5 ns phases and 50 ps ramps, and its first rising edge is at 2 ns.
D switches 100 ps after each rising edge of CLK (between 50% points), away from the value just captured, so a D edge inside the hold time would show as a wrong capture in ``q_errors``.
Every capture differs from the value held before it.
A stop of 24 ns is 20% beyond the 20 ns phase limit.

.. list-table::
   :header-rows: 1

   * - Stop
     - CLK
     - Captured
     - D during the stop
     - Captured after it
   * - 1
     - high for 24 ns
     - 0
     - rises
     - 1
   * - 2
     - high for 24 ns
     - 1
     - falls
     - 0
   * - 3
     - high for 5 ns, then low for 24 ns
     - 0
     - rises in the high phase
     - 1
   * - 4
     - high for 5 ns, then low for 24 ns
     - 1
     - falls in the high phase
     - 0
   * - 5
     - high for 1 us
     - 0
     - rises, falls at 500 ns and rises at 750 ns
     - 1, then 0
   * - 6
     - high for 1 us
     - 1
     - falls, rises at 500 ns and falls at 750 ns
     - 0, then 1

The two edges after each long stop are 10 ns apart, and the run ends 3 ns after the last edge, at 2161 ns.
The deck writes the supply and its counts of stops and long stops to ``retention_run.txt`` beside the waveforms, and the measurement refuses a run in which it finds other counts.

Every ramp end and 50% point of CLK and D is a corner of its source, so ngspice steps through each 50 ps ramp in 13 ps or less and places a point on each crossing.
The step limit is otherwise 200 ps.

Figures
~~~~~~~

The CLK crossings are found at half VDD by linear interpolation between the simulated points.
A phase longer than 15 ns is a stop, and one longer than 500 ns a long stop.
The captured value V of a stop is D at the rising crossing of its capturing edge, which for a low stop is the rising edge before it.

In each of stops 1 to 4 every node is compared with the level that the captured value gives it.
first is transparent while CLK is low and is not measured in a low stop.

.. list-table::
   :header-rows: 1

   * - Node
     - Level in a high stop
     - Level in a low stop
   * - first
     - complement of V
     - not measured
   * - second
     - V
     - high
   * - third
     - complement of V
     - complement of V

A node's window starts 1 ns after the edge that begins the stopped phase and ends at the CLK crossing that ends it.
The window does not start at the edge or at the D switch, because the stage that the edge drives is still settling there.
second is precharged only from the falling edge on, and third of inlat__dfxtp_2 takes about 200 ps to fall at ss, so either would read as droop.
A step that the edge or the D switch leaves on a floating node remains and is measured.
A node whose level is high has an excursion of VDD less its least value in the window, and one whose level is low has its greatest value.
A node that stays beyond its level, as CLK can lift a precharged node above VDD, counts as 0.

Q is checked against half VDD in two ways.
During a stop, from 1 ns after the capturing edge to the end of the window, Q must stay on the side of the captured value.
After an edge, Q 2 ns later must be on the side of D at that edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``droop_pct``
     - The largest excursion of any node in stops 1 to 4, in % of VDD
   * - ``droop_first_pct``, ``droop_second_pct``, ``droop_third_pct``
     - The largest excursion of that node in stops 1 to 4, in % of VDD
   * - ``q_errors``
     - The wrong Q values of stops 1 to 4, checked during each stop and after the rising edge that ends it (0 to 8)
   * - ``high_stop_errors``
     - The wrong Q values of stops 5 and 6, checked during each stop and after each of the two edges that follow it (0 to 6)

Every figure is printed once for each drive, first for inlat__dfxtp_1 and then for inlat__dfxtp_2, and sign-off judges both values.
The figures are printed even when a flop never captures, so a broken cell fails a row and never voids the run.
A missing or garbled file, an unparsed line, or counts of stops other than the deck's make ``benches/retention.tcl`` exit with an error and print no figure.
A probed node that does not exist makes ngspice report an error and write no waveforms, so it fails the same way.

Tests
~~~~~

``tests/retention.test`` runs the deck and ``benches/retention.tcl`` on stand-in cells made of ideal elements (``tests/cases/retention_*.sp``), whose figures follow from their construction and are written in each case file.
Every node of the stand-in flop is 10 fF, charged with a 1 ps time constant while its clock phase is open and floating while it is shut.
A case adds resistors that let one node leak to VGND or VPWR, so it moves by a known exponential during a stop.
The stand-in latch only loads the bitline.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - retention_ideal
     - nodes that never move give droops under 0.1% and no error
   * - retention_first_down, retention_first_up
     - first leaking from VDD in stop 1 (drive 1) or from 0 in stop 2 (drive 2) in 240 ns gives 9.52%, within 1% of VDD, on its own drive only
   * - retention_flip
     - third leaking up in stop 4 (drive 1), and second leaking down in stop 2 and the long stop 6 (drive 2), in 10 ns, give one error in each of those stops
   * - retention_stuck
     - a flop with every node and Q at VGND gives droops of 100%, 4 errors in stops 1 to 4 and 3 in the long stops
   * - retention_stops_12, retention_stops_21
     - first moving 9.36% in one of stops 1 and 2 and 3.12% in the other, in both orders, gives 9.36%
   * - retention_nodes_13, retention_nodes_31
     - first and third moving 9.52% and 4.88%, in both orders, give a droop of 9.52%
   * - retention_limit
     - first moving 20.43% in stop 1 is printed above 20
   * - retention_no_third
     - a drive-1 flop without a net named third makes ngspice report an error, and the measurement prints no figure

The same test refuses a run folder without either file, with a garbled number, with a line that lacks a column and with a NaN.
It also repeats the extraction of the bitline wire and checks that the deck's capacitance is within 0.02 fF of it.

Clock-to-Q bench
----------------

``benches/flop.sp`` loads the Q of each flop with 5 fF and drives CLK and D with 50 ps ramps, as the datasheet of sky130_fd_sc_hd__dfxtp_1 is measured.
CLK rises at 2, 6 and 10 ns, and D rises at 3 ns and falls at 7 ns, so the second edge captures a 1 and the third a 0 after a known 1 and 0.
Delays run from the 50% point of CLK to the 50% point of Q.
It prints ``clock_q_rise_ps`` and ``clock_q_fall_ps`` of inlat__dfxtp_1, the slower of the two as ``clock_q_ps``, and ``clock_q2_rise_ps`` and ``clock_q2_fall_ps`` of inlat__dfxtp_2.
The stretch row flop_clock_q holds ``clock_q_ps`` against 315 ps at tt.

``tests/flop.test`` runs the deck on stand-in flops whose Q is a source that crosses half VDD a set time after the CLK edges.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - flop_rise_200_fall_300, flop_rise_300_fall_200
     - a 200 ps and a 300 ps delay in both orders are printed within 2 ps, and the slower is taken each time
   * - flop_stuck
     - a Q that never moves fails the run and prints no delay
   * - flop_missing
     - a deck without the netlist of inlat__dfxtp_2 fails the run

Core bench
----------

``benches/core.sp`` writes whole words into the register-file core (inlat_rf8x8_core) and reads them back on its read bitlines.
The deck drives D, A, WE, EN and SELB directly, as the decoders will, in one transient of 48 cycles at a 10 ns period, so that the models load once.
It writes the walking one (word k holds 1 in bit k only), the checkerboard (0x55 in the even words, 0xaa in the odd ones) and its inverse.
Each pattern takes 16 cycles, and word k is written in cycle k and read in cycle k + 8.

.. list-table::
   :header-rows: 1

   * - Cycle
     - D0 to D7, A0 to A2, WE
     - EN
     - SELB
     - Pull on RBL
   * - write of word k
     - change 1 ns after the rising edge to the next cycle's word, index and write enable
     - ENk high from 1 ns to 8 ns after the rising edge, well past the write pulse
     - all high
     - lets go at 0.5 ns and holds again at 8.5 ns
   * - read of word k
     - as above
     - all low
     - SELBk falls at 0.5 ns and rises at 8 ns
     - lets go in the picosecond before SELBk starts to fall and holds again at 8.5 ns

A floating bitline keeps its last level, so between reads each bitline is pulled through 1 S to the level of its D, which in a read cycle carries the word being read.
Every read must therefore drive every bitline from the wrong rail.
Each bitline is loaded by 5 fF, the output load of the block's timing.
The transient takes steps of at most 100 ps, which on the schematic placed the slowest read within 2 ps of a run with 20 ps steps.

``benches/core.tcl`` reads SELB and RBL from ``core_wave.txt`` and the reads from ``core_reads.txt``.
A bit is right when its bitline lies within 10% of VDD of the complement of the bit where SELB starts to rise.
Its read time runs from the 50% point of SELB's fall to the last time the bitline enters that band.
``errors`` counts the wrong bits of every read, and ``read_ns`` is the longest read time.
A bitline that never settles, or settles at the wrong level, is a wrong bit whose read time is the whole window (7.47 ns).
A read whose SELB does not fall exactly once in its window makes the script exit with an error and print no figure.
So do a bitline already in its band when the pull lets go, waves that end before the last read, a missing or garbled file and an unparsed line.
The rows core_pattern_errors (at most 0) and core_read_ns (at most 2.0 ns, half of the macro's 4.0 ns access budget) hold the two figures at tt and ss.
This bench gives way to the macro's pattern benches when they land.

``tests/core.test`` runs the measurement on decks of ideal sources whose bitlines follow set patterns.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - core_ideal
     - every bit right, 0 errors, and a read of 1.000 ns
   * - core_stuck
     - one bit wrong in the first word and one in the last, 2 errors
   * - core_weak
     - a bitline that never settles, 3 errors and a read of 7.470 ns
   * - core_silent
     - a word that never drives, 24 errors
   * - core_slow
     - one bit 0.5 ns slower, a read of 1.500 ns within 1 ps
   * - spoiled copies of a good run folder
     - a missing waveform or read file, a garbled number, a short line, a NaN, a SELB that never falls, no pull and waves that end early each fail the run
