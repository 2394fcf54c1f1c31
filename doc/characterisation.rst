Characterisation
================

The Liberty libraries of the cells are written by the project's own characteriser from ngspice runs on the netlists that ``signoff extract signoff/inlat_cells.toml`` writes to ``build/extracted``.
There is one library per corner of the sign-off limits, each with its header, units, operating conditions and thresholds.

.. list-table::
   :header-rows: 1

   * - Library
     - Process
     - VDD (V)
     - Temperature (C)
   * - lib/inlat__tt_025C_1v80.lib
     - tt
     - 1.80
     - 25
   * - lib/inlat__ss_100C_1v60.lib
     - ss, passives high
     - 1.60
     - 100
   * - lib/inlat__ff_n40C_1v95.lib
     - ff, passives low
     - 1.95
     - -40

The device models are the sections of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` for the corner's process, with the passive corner swapped in as the sign-off does.
Delays are measured from 50% of the input to 50% of the output, and slews between 20% and 80% of VDD with a derate of 1.
Every input edge is a straight ramp from rail to rail, so an edge of slew s lasts s / 0.6.
Times are in ns, capacitances in pF, energies in pJ and leakage in nW.

Method
------

``mk/characterise.tcl`` reads a short description of each cell, ``cells/NAME/NAME.cell``, which gives its pins and function, its arcs with the levels of the other inputs, the complement pin of a pair, the quiet levels under which each input can toggle with no output change, and the leakage states with the input sequence that reaches each.
It writes one ngspice deck for each arc and corner, which sweeps the whole table in one run, so that the models load once.
The decks run one thread each in their own folders under ``build/characterise``, in a pool of as many workers as the machine has cores, and their measure lines are parsed by ``inlat::characterise::parse``, which fails on a missing, empty, garbled or non-numeric measure.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Entry
     - How it is measured
   * - Delay and slew tables
     - 8 input slews (0.01 to 1.2 ns) by 8 loads (0.5 to 80 fF, to 35 fF for inlat__pgen_1, whose ff pulse is too short for WPB to reach 20% of VDD into 80 fF), one transient per point
   * - Setup and hold
     - the least data offset that works, on the grid of 1,025 offsets across -0.5 to 1.0 ns (1.46 ps apart), at 5 clock slews by 5 data slews (0.02 to 0.6 ns), into 1 fF; the cell works when its output reaches the new value no more than 10% later than its nominal delay (from the clock edge, or for a latch's setup from the data edge), and when an output that must stand moves less than 35% of the swing; the search is described below
   * - Minimum pulse width
     - the least width of a high and of a low clock pulse that still stores, on the grid of 1,025 widths across 2 ns above the clock ramp, the larger over a stored 0 and 1, at 5 clock slews
   * - Three-state enable
     - the output is held at the other rail by a pull of 1 S until the enable's edge begins, as the sign-off starts it
   * - Three-state disable
     - the delay from SELB to the middle of the cell's inner enable node sel, the same figure for both levels of Z; its slews are those of the enable arc (not simulated by the sign-off)
   * - Pin capacitance
     - the charge that the input's source gives over its second rise and fall with the other inputs at their quiet levels, over the swing; a three-state output's capacitance with its driver off
   * - Internal energy
     - the charge from VPWR over the edge times VDD, less the leakage over that window, and less C V squared of the load on an output rise
   * - Leakage
     - at the DC operating point in each listed state, with a gmin of 1e-15 S; for a latch or flop the state is first reached in a transient, the operating point starts from every node's level at its end, and a point whose stored output is more than 10% of VDD off the state's level fails the run; a state that the operating point cannot hold is held in a quiet transient instead (see below)

A constraint search first tries the window's upper end, which must work and gives the nominal delay; a point where it fails is reported as unreached and fails the run.
The first point of a table is then found by bisection over the whole window, ten trials.
Every later point starts from a guess from the points found before it (the plane through its three neighbours before it, else a line through the two before it in its row or column).
It tries the guess and the grid offset two steps below it, doubles this bracket away from a side that misses until the point lies inside, and bisects the bracket.
The lower end of the window is taken to fail untried, as bisection takes it, so both searches find the same offset wherever the trial passes or fails once along the grid.
On the six cells at three corners the searches take 6,730 transients, where bisection of every point takes 11,220, and the characterisation takes 217 s on six workers at 2e400e6 against 346 s for bisection.

The trials do not always pass or fail once along the grid.
Near the limit the output is still crossing mid-rail at the check time, and the integration moves that crossing by a few picoseconds between neighbouring offsets, so pass and fail alternate over a band.
At 49 of the 1,020 table points of the three libraries, the bracketed search of 2e400e6 settles more than 1 ps and 1% away from the bisection of 5e3a131, by 2.9 to 23.4 ps.
A probe of every grid offset between the two results, run once on 2e400e6 and not part of ``make``, found pass and fail alternating at each of the 49 points, over bands of 2.9 to 23.4 ps, the widest at the hold of inlat__latch_1 with D rising at ff (clock slew 0.3 ns, data slew 0.6 ns).
Both results lie in the band, so a constraint is known to its band and not to the grid step, and the band stands on the pending list.
Every other figure of the libraries is unchanged.

 so that the charge and leakage that pass through the bodies count in VPWR's energy and leakage.
Rebuilt with the body pins at 4427508, the three libraries hold every figure of those committed at 5e3a131, when the schematics tied the bodies to VPWR and VGND, to the last digit.
Transients run with the integration and tolerances of the sign-off's own decks (gear, trtol 0.15, reltol 0.001) and a largest step of 10 ps; with ngspice's default trapezoidal steps the fastest output edges came out 2 to 3 ps slow.
No run draws a random number.
ngspice 45 now and then stops a transient with "timestep too small" where a PWL corner lies on a sum of its largest steps, so a run that stops short is repeated with 7 ps and then 3 ps steps.

Cells
-----

Every cell but inlat__tap_1 has the pg_pin groups of the kit's cells: VPWR and VGND as primary power and ground, with VPB and VNB as their bias pins, and VPB and VNB of type nwell and pwell on the device layer.
The header gives all four a voltage_map.

inlat__latch_1 is a latch on the pair WP and WPB, with ``WP&!WPB`` as enable, and WPB moves with WP in every run.
Its D to Q arc is taken with the latch open, its WP to Q arc as the latch opens, and its setup and hold against the falling edge of WP.
The capacitance of D is taken with the latch closed (its quiet level, WP low), and an open latch also loads D with its storage node Q, which the library does not give.
STA is therefore optimistic for a driver that switches D while the latch is open, which the macro never does, because its bitlines change only while their latches are closed.
inlat__rdrv_1 has Z as a three-state output of ``!A`` that is off while SELB is high, with its enable and disable arcs.
The flops have setup, hold and minimum pulse width on CLK.
inlat__pgen_1 has pins, area, capacitances and its CLK to WP and WPB arcs after the falling edge of CLK, cell_rise and cell_fall of a pin being the two edges of its pulse, while its bench stands in for the logic and arc checks.
inlat__tap_1 has its area only.

Verilog
-------

``mk/verilog.tcl`` writes ``verilog/NAME.v`` from the functional model ``cells/NAME/NAME.v`` and the typical library, with a specify block whose delays, setup, hold and width checks each name the Liberty entry they come from: delays at the third slew and load (0.04 ns, 2.5 fF), constraints at the second slews (0.05 ns).
As in the kit's models, the body ports VPB and VNB are ports only under ``USE_POWER_PINS``, while VPWR and VGND are always ports.
A negative setup or hold is written as 0, because the standard allows a negative limit only in ``$setuphold`` and ``$recrem``, and its comment keeps the Liberty value.
inlat__pgen_1 sets WP at the falling CLK edge and clears it after the pulse width, and its CLK to WP and WPB paths delay each edge as the library gives them.
``tests/verilog.test`` holds every figure of the specify blocks to the Liberty entry that its comment names.

Results
-------

``signoff run signoff/inlat_cells.toml --only lock,rebuilt,liberty,logic,arcs`` on the libraries committed in 82427cb passes liberty (95 of 95 items), logic (26 of 26) and arcs (211 of 211 items: delays, slews, setup, hold and pulse widths, pin capacitances, leakage states and energies, at tt, ss and ff).

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - Wall time
   * - ``tclsh mk/characterise.tcl build/lib`` on the six cells, 72 ngspice runs, at 4ad00d5
     - 8
     - 432 s (43 min of processor time)
   * - the same in ``.ci/run`` under ``taskset -c 0,1`` on a clean clone of d31ef46
     - 2
     - 1183 s (the whole CI run: 1873 s)
   * - the same, with the bracketed searches, under ``taskset -c 2-7`` at 2e400e6 (6,730 transients in the searches)
     - 6
     - 217 s (18.5 min of processor time)
   * - the same with bisection of every point, at 4d1785f (11,220 transients)
     - 6
     - 346 s (29.5 min of processor time)

Second simulations
------------------

The sign-off simulates most entries of the libraries again, and states three kinds that it does not: the disable arc of inlat__rdrv_1, the CLK to WP and WPB arcs of inlat__pgen_1, whose bench stands in for them, and the leakage of the flops in the states that its DC operating point loses.
``tclsh mk/second_simulation.tcl`` (or ``make second``) compares each kind at one point with an ngspice deck of its own on the netlist of ``signoff extract``, at tt_025C_1v80 and ss_100C_1v60, and one energy entry of inlat__latch_1 with a calculation from the capacitances of its extracted netlist.
The decks load the kit's combined model library for the corner's process and share no code with the characteriser's decks.
``tests/second_disable.test``, ``tests/second_pulse.test``, ``tests/second_leakage.test`` and ``tests/second_energy.test`` run the same comparisons in ``make test``.
Each fails when a figure is outside its tolerance and is not listed in ``signoff/pending`` as ``plan:miss:NAME``, and when a listed figure passes.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Point
     - Tolerance
   * - Three-state disable of inlat__rdrv_1
     - slew 0.08 ns, load 5 fF
     - a factor of 1.6 either way
   * - CLK to WP and WPB of inlat__pgen_1
     - slew 0.08 ns, load 8 fF on both outputs
     - 5% or 2 ps
   * - Leakage of inlat__dfxtp_1
     - six states
     - a factor of 1.5 either way
   * - Internal energy of inlat__latch_1
     - D to Q, slew 0.04 ns, load 0.5 fF
     - a factor of 1.5 either way

The figures below are from ``tclsh mk/second_simulation.tcl`` on the libraries committed in 82427cb.

Three-state disable
~~~~~~~~~~~~~~~~~~~

The library takes the disable delay from the middle of SELB's edge to the middle of the inner node sel, whose fall turns off the nfet that enables the pull-down.
It gives this one figure as cell_rise (Z from 0 to Z) and as cell_fall (Z from 1 to Z).
The second simulation measures Z itself.
Each level of Z is held by a source 10% of VDD off the rail that the driver pulls it to, so the source pulls toward the other rail.
The delay runs from the middle of SELB's edge until the current through the source has fallen to 10% of its held value.
A held Z does not move, so neither the load nor the cell's own capacitance on Z takes a share of the current, and the source's current is the driver's own.
With a resistive pull instead, Z moves once the driver weakens, and the current that charges the cell's own capacitance on Z keeps the pin current above 10% for as long as the pull takes to move Z.

.. list-table::
   :header-rows: 1

   * - Corner
     - Z
     - Library (ps)
     - Current through Z (ps)
     - Library over second
   * - tt_025C_1v80
     - 0 to Z (cell_rise)
     - 35.3
     - 52.3
     - 0.68
   * - tt_025C_1v80
     - 1 to Z (cell_fall)
     - 35.3
     - 27.6
     - 1.28
   * - ss_100C_1v60
     - 0 to Z (cell_rise)
     - 54.8
     - 79.5
     - 0.69
   * - ss_100C_1v60
     - 1 to Z (cell_fall)
     - 54.8
     - 41.7
     - 1.31

The two definitions differ by less than a factor of 2 at both corners, so the library keeps its own.
The pull-up lets go before sel's middle, because SELB itself turns off the pfet that enables it.
The pull-down lets go 17 ps (tt) to 25 ps (ss) after sel's middle, because the current of its enabling nfet runs down while sel falls through the threshold.
Note that the library therefore gives the 0 to Z delay about a third short at this point.

Pulse generator arcs
~~~~~~~~~~~~~~~~~~~~

The second deck holds CLK high for 2 ns with EN high, lets CLK fall once with a slew of 0.08 ns and loads WP and WPB with 8 fF each.
Each figure is measured on its named edge: the start of the pulse is the rise of WP and the fall of WPB after the falling CLK edge, and its end is the fall of WP and the rise of WPB.
The deck also requires a whole pulse, with each output resting at its rail before the edge and reaching within 10% of VDD of the other rail.

.. list-table::
   :header-rows: 1

   * - Pin
     - Entry
     - Edge
     - tt library (ps)
     - tt second (ps)
     - ss library (ps)
     - ss second (ps)
   * - WP
     - cell_rise
     - start
     - 262.9
     - 263.2
     - 407.4
     - 407.6
   * - WP
     - rise_transition
     - start
     - 78.6
     - 78.6
     - 112.5
     - 112.5
   * - WP
     - cell_fall
     - end
     - 1032.8
     - 1033.1
     - 1622.7
     - 1623.1
   * - WP
     - fall_transition
     - end
     - 64.1
     - 64.1
     - 99.2
     - 99.1
   * - WPB
     - cell_fall
     - start
     - 319.9
     - 320.1
     - 504.0
     - 504.1
   * - WPB
     - fall_transition
     - start
     - 42.2
     - 42.2
     - 65.7
     - 65.5
   * - WPB
     - cell_rise
     - end
     - 1093.0
     - 1093.4
     - 1710.0
     - 1710.3
   * - WPB
     - rise_transition
     - end
     - 51.0
     - 51.1
     - 70.6
     - 70.5

Every figure agrees within 0.3%.

Leakage of the flops
~~~~~~~~~~~~~~~~~~~~

Every state of inlat__dfxtp_1 and inlat__dfxtp_2 leaves a node floating: third, the node of Q's stage, while CLK is low, and first (after a captured 0) or second (after a captured 1) while CLK is high.
The leakage of such a state is the mean power from VPWR while the cell stays in it with quiet inputs, and the library takes it in one of two ways.

* While CLK is low, the operating point cannot hold a stored 1, because third rises when nothing drives it. The two states !CLK&!D&Q and !CLK&D&Q are held in a transient for the longest low phase of the specification, 20 ns, and their figure is the mean over its last 10 ns. This mean includes the current of nodes that the last edges left partly charged, which is why !CLK&!D&Q, reached by a fall of D in the low phase, draws 2.2 nW at tt against 0.03 nW for !CLK&D&Q.
* The other states are taken at the operating point with a gmin of 1e-15 S, which keeps each floating node at the rail that it floats to. This is the settled leakage of a stop that is long enough for the node to get there.

The characteriser formerly took every state at the operating point with ngspice's default gmin of 1e-12 S, whose current drew floating nodes toward mid-rail.
The libraries of c39f9be so gave 242 to 1539 nW for the states with CLK high at tt, and 11.3 uW for every state with CLK low at ff.

The second simulation reaches each state on a sequence of its own.
D starts at the level to capture, CLK rises at 1 ns and, for a low phase, falls at 3 ns, and D moves to the state's level 0.5 ns after the last clock edge.
The mean is taken over the last 10 ns of a 20 ns low phase, or over the last 100 ns of a 300 ns high stop, with a gmin of 1e-15 S, and Q must still hold its level at the end.
It covers every state but !CLK&!D&!Q and !CLK&D&!Q, in which third floats toward the level that the operating point also gives it.

.. list-table::
   :header-rows: 1

   * - State
     - tt library (nW)
     - tt transient (nW)
     - ss library (nW)
     - ss transient (nW)
   * - !CLK&!D&Q
     - 2.205
     - 1.970
     - 2.647
     - 2.377
   * - !CLK&D&Q
     - 0.0279
     - 0.0278
     - 0.243
     - 0.247
   * - CLK&!D&!Q
     - 0.0686
     - 0.354
     - 0.591
     - 1.658
   * - CLK&D&!Q
     - 0.0695
     - 0.297
     - 0.596
     - 1.074
   * - CLK&!D&Q
     - 0.0459
     - 0.170
     - 0.401
     - 1.102
   * - CLK&D&Q
     - 0.0280
     - 0.105
     - 0.266
     - 0.661

The two states with CLK low agree within 12%.
The four with CLK high do not.
The capturing edge leaves the floating node 0.05 to 0.1 V below VPWR (first at 1.706 V and 1.750 V, second at 1.727 V and 1.753 V at tt at the end of the stop), where the pfet of the stage that it drives still conducts, and the node stays there far beyond 300 ns.
The mean over the stop is therefore 3.7 to 5.2 times the settled figure at tt and 2.5 to 2.8 times at ss.
These four stand on the pending list as ``plan:miss:leakage_CLK_*``.
The library keeps the settled figure, because the sign-off compares the leakage of a state with its own operating point wherever that holds the state.
A sign-off run of the arcs on a library that gave the stop's mean for CLK&D&Q at ss (0.616 nW) failed it against the operating point's 0.27 nW.

Energy worked out from the extracted capacitances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One internal energy point of the typical library is compared with a calculation from the capacitances of the extracted netlist of inlat__latch_1.
The point is the D to Q arc with the latch open (WP high, WPB low), at an input slew of 0.04 ns and the lightest load of 0.5 fF, at tt_025C_1v80.
Over a full cycle of D, up and back down, Q follows D through the pass gate X4 and X7, and the inverter X5 and X6 drives the node inverse the other way.
The energy of one edge alone is not a good figure for a calculation, because the load on Q is charged from D's source and not from VPWR, so the rise_power and fall_power entries of the point are summed over the cycle.

.. list-table::
   :header-rows: 1

   * - Entry of inlat__latch_1, pin Q, related D
     - Energy (pJ)
   * - rise_power, index_1 0.04 ns, index_2 0.0005 pF
     - -0.0018921
   * - fall_power, same point
     - 0.0154096
   * - Sum over the cycle
     - 0.0135175

Switched nodes
^^^^^^^^^^^^^^

The nodes that move over the cycle were read from a transient of the extracted cell at this point, a copy of the characteriser's deck that was run while the calculation was set up and is not kept in the repository.
Their capacitances are the sums of the extracted wiring capacitors on the node, the gate capacitances of the devices (the whole gate area to the body and the overlaps to drain and source) and the junctions of the drains and sources on the node.

.. list-table::
   :header-rows: 1
   :widths: 14 30 22 8 8 9 9

   * - Node
     - Driven by
     - Swing over the cycle
     - Wiring (fF)
     - Gate (fF)
     - Junction (fF)
     - Total (fF)
   * - D
     - D's source
     - 0 to 1.8 V and back
     - 0.271
     - 0.125
     - 0.524
     - 0.920
   * - Q
     - D's source through X4 and X7, and VPWR through X3 and X1
     - 0 to 1.8 V and back
     - 0.804
     - 1.538
     - 0.843
     - 3.186
   * - inverse
     - VPWR through X5, VGND through X6
     - 1.8 V to 0 and back
     - 0.778
     - 1.972
     - 0.524
     - 3.274
   * - keep_up
     - VPWR through X3
     - stays within 0.4 V of VPWR
     - 0.019
     - 0.044
     - 0.278
     - 0.341
   * - keep_down
     - VGND through X0
     - 0 to -0.23 V and back
     - 0.017
     - 0.206
     - 0.300
     - 0.523

WP and WPB are held, so their capacitances take no charge.
A capacitor between VPWR and D or Q gives back on the rise of that node the charge that it takes on the fall, so it draws nothing over the cycle.
The energy from VPWR is therefore the charge of inverse.
A capacitor from inverse to a steady node costs C VDD squared over the cycle whichever rail it goes to, because one to VGND is charged through X5 as inverse rises, and one to VPWR is charged from VPWR directly as inverse falls.
A capacitor from inverse to Q counts twice, because Q falls while inverse rises.
keep_up and keep_down are taken as steady.

.. list-table::
   :header-rows: 1
   :widths: 12 22 30 16 8 12

   * - Inverse to
     - Wiring (fF)
     - Gate (fF)
     - Junction (fF)
     - Across (VDD)
     - Effective (fF)
   * - VGND
     - 0.2577 (Cw24, Cw25)
     - 0.6273 (X0 gate 0.5245, X0 drain overlap 0.1029)
     - 0.2677 (X6 drain)
     - 1
     - 1.1527
   * - VPWR
     - 0.2131 (Cw32, Cw33)
     - 1.0506 (X1 and X3 gates 0.5143 each, X3 drain overlap 0.0220)
     - 0.2561 (X5 drain)
     - 1
     - 1.5199
   * - WPB
     - 0.0910 (Cw37)
     - 0
     - 0
     - 1
     - 0.0910
   * - keep_down
     - 0
     - 0.1029 (X0 source overlap)
     - 0
     - 1
     - 0.1029
   * - keep_up
     - 0
     - 0.0441 (X1 drain and X3 source overlaps)
     - 0
     - 1
     - 0.0441
   * - Q
     - 0.2162 (Cw13)
     - 0.1470 (X1 source, X5 and X6 drain overlaps)
     - 0
     - 2
     - 0.7264
   * - Total
     -
     -
     -
     -
     - 3.6370

The effective capacitance of 3.6370 fF times (1.8 V) squared gives 0.011784 pJ from VPWR over the cycle.
The characteriser takes C VDD squared of the load off every output rise, which here is 0.0005 pF times (1.8 V) squared, or 0.001620 pJ.
The calculated figure on the library's terms is therefore 0.011784 - 0.001620 = 0.010164 pJ.
The library's 0.013518 pJ is 1.330 times this, within the tolerance of a factor of 1.5 either way.

Model parameters
^^^^^^^^^^^^^^^^

The parameters are those of the SkyWater sky130 model library in the kit (``sky130.lib.spice`` under ``$PDK_ROOT/sky130A/libs.tech/combined``), section ``tt``, whose continuous device models give the subcircuits sky130_fd_pr__nfet_01v8 ("Nmos Model", cards nshort_model) and sky130_fd_pr__pfet_01v8 ("Pmos Model", cards pshort_model).
Every device of the cell is 0.42 um wide and 0.15 um long, which selects bin 48 of each (L 0.15 to 0.18 um, W 0.42 to 0.55 um).
The tt parameter set of the same section gives the oxide and junction scale factors (sw_tox_lv_corner 4.148 nm, sw_nsd_pw_cj 1.35e-3 F/m2, sw_psd_nw_cj 7.408e-4 F/m2), so the pfet sidewall values are those of the card times 1.0038.
Both cards have permod 1, so the isolation sidewall is PS - W and the gate edge is W, and neither gives drain junction values of its own, so the drain takes the source's.

.. list-table::
   :header-rows: 1

   * - Parameter
     - nfet_01v8
     - pfet_01v8
   * - toxe (nm), epsrox
     - 4.148, 3.9
     - 4.23, 3.9
   * - Cox = epsrox e0 / toxe (fF/um2)
     - 8.325
     - 8.163
   * - cgso = cgdo (F/m)
     - 2.449e-10
     - 5.249e-11
   * - cjs (F/m2), mjs, pbs (V)
     - 1.35e-3, 0.44, 0.729
     - 7.408e-4, 0.346, 0.659
   * - cjsws (F/m), mjsws, pbsws (V)
     - 3.674e-11, 0.0009, 0.2
     - 9.926e-11, 0.298, 0.742
   * - cjswgs (F/m), mjswgs, pbswgs (V)
     - 2.382e-10, 0.8, 0.956
     - 2.401e-10, 0.927, 1.434
   * - Averaged over 0 to 1.8 V (area, sidewall, gate edge)
     - 0.728, 0.999, 0.626
     - 0.764, 0.807, 0.667

A junction is taken at its charge over a reverse bias from 0 to VDD, divided by VDD, which is C0 pb / ((1 - m) VDD) ((1 + VDD / pb)^(1 - m) - 1) for a zero-bias capacitance C0.
The drain of X6 (AD 0.1638 um2, PD 1.62 um) so comes to 0.161 + 0.044 + 0.063 = 0.268 fF, and the drain of X5 to 0.093 + 0.096 + 0.067 = 0.256 fF.
With the zero-bias values instead, the two drains add 0.183 fF and the ratio becomes 1.26.

Left out
^^^^^^^^

The calculation counts capacitance only, so the following are left out.

* The keeper's current. X3 and X1 turn on as inverse falls and charge Q from VPWR at the end of its rise, and they stay on until inverse rises again, so they fight the pass gate at the start of Q's fall. In that transient, X3 carries over a third of the charge drawn from VPWR over the cycle, and this is the main reason that the library is higher than the calculation.
* The short-circuit current of X5 and X6 while inverse switches.
* The bias dependence of the gate capacitance. The whole gate area is taken at Cox W L to the body, with drawn W and L, and the fringing and bias-dependent overlap terms of the cards (cf, cgsl, cgdl) are not counted.
* The bias dependence of the junctions beyond the average over the swing, and their temperature dependence (the cards are centred on 30 C and the corner is at 25 C, under 1% on cj).
* The small swings of keep_up and keep_down.

The figures come from ``inlat::second::energy::compare``, which ``mk/second_simulation.tcl`` runs at tt_025C_1v80 and which writes the breakdown to ``build/second/energy/tt_025C_1v80/energy.txt``.
``tests/second_energy.test`` checks the comparison as the row energy_hand_check_tt_025C_1v80.

Beside the kit
--------------

``tclsh mk/characterise.tcl build/kit_lib --kit sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1`` measures the kit's flop and latch with the same decks on their ``signoff extract`` netlists, from the descriptions in ``benches/kit``, at tt, with the characteriser of 4ad00d5.
``tclsh mk/datasheet.tcl`` takes the figures below from the two typical libraries: clock to Q (for the latches, the enable to Q delay as the latch opens) at an input slew of 0.08 ns into 5 fF, and the larger setup at slews of 0.12 ns on both pins.

.. list-table::
   :header-rows: 1

   * - Cell
     - Clock to Q rise (ps)
     - Clock to Q fall (ps)
     - Setup (ps)
     - Area (um2)
   * - inlat__dfxtp_1
     - 153
     - 194
     - 341
     - 15.33
   * - sky130_fd_sc_hd__dfxtp_1
     - 334
     - 335
     - 127
     - 20.02
   * - inlat__latch_1
     - 95
     - 75
     - 152
     - 7.66
   * - sky130_fd_sc_hd__dlxtp_1
     - 344
     - 307
     - 196
     - 15.01

inlat__dfxtp_1 is 1.7 to 2.2 times as fast from clock to Q as sky130_fd_sc_hd__dfxtp_1 and 23% smaller, but its setup time is worse, 2.7 times the kit's, because D must pass two dynamic stages before the edge.
inlat__latch_1 is 3.6 to 4.1 times as fast from WP to Q as sky130_fd_sc_hd__dlxtp_1, with half its area and a shorter setup.
Note that the kit cells are 2.72 um high against 2.38 um, and that the figures of the kit cells here are ngspice runs on their extracted layout, not the kit's own Liberty.

Spacing of the index points
---------------------------

``tclsh mk/characterise.tcl build/lib_midpoints --midpoints CELL ...`` measures every table again at the geometric means of neighbouring index points, and ``tclsh mk/interpolation.tcl LIBRARY MIDPOINT_LIBRARY`` compares each with the bilinear value of the library there, against 5% or 2 ps.
Its own cases are in ``tests/interpolation.test``.
It is a study run by hand, not part of ``make test``, because it doubles the characterisation time.

On the midpoint run of the libraries committed in 4ad00d5, every delay and slew table (36 at each corner) holds between its points at tt and ss, and all but three at ff, which are 1 to 2 ps over (the latch's D to Q cell_rise, the read driver's A to Z cell_fall and the flop's CLK to Q cell_rise, at the lightest loads).
The constraint and pulse-width tables do not: 11, 9 and 10 of the 16 at tt, ss and ff are over, by up to 43 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay and slew tables over
     - Constraint and width tables over
   * - tt_025C_1v80
     - 0 of 36
     - 11 of 16
   * - ss_100C_1v60
     - 0 of 36
     - 9 of 16
   * - ff_n40C_1v95
     - 3 of 36
     - 10 of 16

Not done yet
------------

No max_capacitance or max_transition is written.
The constraint and pulse-width tables, and a few delay tables at one corner each, do not yet hold 5% or 2 ps between their points.
A setup or hold is known only to the band over which its trials pass and fail in turn, up to 23.4 ps wide, and no better conditioned check is written.
The leakage of the flops with CLK high is the settled figure, and the mean over a 300 ns high stop is 2.5 to 5.2 times it.
Each stands on the pending list.
