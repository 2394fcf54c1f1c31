Benches
=======

The benches are plain ngspice decks in ``benches/``, each with a title line.
``signoff`` runs them on the extracted netlists at the corners of the configuration, supplies the models, ``vdd`` and the cells, and judges the figures that they print against the specification's rows.

Pulse bench
-----------

``benches/pulse.sp`` holds the word line of one core row.
The extracted pulse generator (inlat__pgen_1) drives eight extracted latch bits through the resistance and capacitance of the row's met1 word wires, and each latch's Q is loaded by an extracted read driver that is switched off.
WP and WPB are probed at the far latch, the eighth.
The write bitline of every bit changes 1 ns after each rising edge of CLK, as the data flop would drive it.
``benches/pulse.tcl`` reads the waveforms that the deck writes and prints the figures.

Word wires
~~~~~~~~~~

The row plan places a tap, the pulse generator (20 sites) and eight bits of a latch (9 sites) and a read driver (5 sites), with a tap after the second and after the sixth bit, so that no more than 56 sites lie between taps.
WP leaves the pulse generator at its column 16, and every latch takes it at its column 4.
The wire is 3.68 um long from the pulse generator's pin to the first latch's pin and 46.0 um from the first latch to the eighth, which is seven bit pitches of 6.44 um and two taps of 0.46 um, an average of 6.57 um a bit.

The word wires are taken at the least met1 width, 0.14 um, on tracks 0.34 um apart, with WP and WPB on adjacent tracks.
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
     - 3.68
     - 3.29
     - 0.54
     - 0.36
   * - each bit
     - 6.57
     - 5.87
     - 1.03
     - 0.64

The ground capacitance of a bit is (0.0978 + 0.0484) fF/um times 6.57 um plus 0.07 fF.
The deck places a bit's capacitance at its latch, one section for each of the eight bits, so the last section stands for the wire over the last bit.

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
