.. ----------------------------------------------------------------------------
.. design_review.rst    the project's table of design review findings
.. ----------------------------------------------------------------------------

=============
Design review
=============

This is the project's own table of the faults found in the plan before design work began, and of
those that the project's tests found in its own code since. It follows findings R1 to R9 of Design
review of the adroit-clock architecture, the three cases S1 to S3 of a second review of the plan,
the cases C1 to C4 of the characteriser, the cases B1 and B2 of the first routed block, the
cases L1 to L4 of the latch, the cases K1 to K5 of the clock gate and the cases D1 to D5 of the
ungated flip-flop. Each row gives the failing
case, its severity, the fix, and the test or run that covers it, with whether that test or run
exists now.

1. Findings R1 to R9
====================

The table below gives one row per finding of the design review. Severity is the review's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Read as CLK AND X, the internal clock of ad_dfflb_1 leaves the flip-flop transparent while
       CLK is high, so one edge loads the serial input into all eight stages of the serial register.
     - high
     - The gate is CLK_N AND X, so the master opens only while CLK is low and D differs from Q, and
       Q moves only at the rising edge.
     - signoff logic on ad_dfflb_1 at tt and ss, the q_glitch bench, and the 8-bit serial register
       moving one stage per edge
     - not built yet
   * - R2
     - The planned steps need more CPU time than 2 cores give within 60 minutes, and the benches
       had no budget.
     - high
     - The budget is kept in CPU minutes per step, under 100 in all, with 2 by 2 constraint tables
       and one short energy run per cell and activity.
     - CPU and wall time of each step, printed by CI, and the budget table filled from those figures
     - exists for the step-1 steps, extraction, characterisation, with the ngspice processor time of
       each cell, and the block, the rest not built yet
   * - R3
     - The kit's flow platform keeps its own tracks, followpin width and core margin, so no track of
       the row template lies on the router's grid.
     - high
     - The platform's track and power grid files are generated from the row template.
     - tests/test_flow.py, which compares the committed track, power grid and tap files and the
       block's core origin with the template and fails a track one pitch off, and signoff routed on
       inv_chain, whose Metal1 wires use tracks 1 and 7 (doc/block.rst)
     - exists; track 7 was bare from the latches' joining the block until the LECTOR AND joined
       it (L3)
   * - R4
     - A Metal2 power strap on a site edge blocks two Metal2 columns, so an ad_inv_1 placed under it
       loses its only access to A.
     - medium
     - Power straps are on Metal4 and Metal5, and Metal2 is left to pins.
     - the routed check on the first block and on the demonstrator
     - exists for inv_chain, whose every A is reached; the demonstrator not built yet
   * - R5
     - A wide rail leaves a Via1 pin on track 1 short of Metal1 spacing, and an NWell edge above
       mid-height leaves no room for a one-finger PMOS of about 1.3 um.
     - medium
     - The template derives the rail and the NWell and pSD edge from the kit's rule values, giving a
       0.27 um rail, a 0.9 um NMOS band and a 1.30 um PMOS band (Row template).
     - tests/test_template.py, which recomputes every clearance from the kit's rule values with a
       case just past each limit, and signoff drc and abutment on ad_inv_1, ad_tap and ad_fill_1
     - exists
   * - R6
     - The setup search on ad_icg_1 passes a point where the latch is metastable and GCLK carries a
       runt, which signoff's re-simulation then fails.
     - medium
     - Every constraint search also requires that an output which must not move stays within half
       swing.
     - a unit test of the pass criterion on a recorded runt waveform in tests/cases, and signoff arcs
       on ad_icg_1
     - exists, in tests/test_constraints.py with the runt of tests/cases/constraint_runt_40pct.txt,
       in tests/test_clock_gate.py with the GCLK runts of tests/cases/icg_setup_runt_50p5pct.txt
       and tests/cases/icg_high_peak_89p5pct.txt, and in signoff arcs, whose setup and hold items
       of ad_icg_1 pass at tt and ss
   * - R7
     - A flip-flop that powers up with Q unlike the pattern's first D adds one capture to the energy
       window, and the logic check tries only one power-up state.
     - medium
     - Two idle cycles come before the energy window, and a power-up bench starts each flip-flop
       from every pair of master and slave states.
     - the power-up bench on ad_dff_1, ad_dfflb_1 and ad_dffag_1, with tests/test_power_up.py
     - exists for ad_dff_1, whose extracted layout passes at tt and ss. The idle cycles of the
       energy bench, ad_dfflb_1 and ad_dffag_1 are not built yet
   * - R8
     - A data-driven gate built from muxes, LECTOR ANDs and inverters is far larger than the
       self-gated flop's XOR, which tilts the crossover towards the self-gated flop.
     - medium
     - ad_xor2_1 and ad_or2_1 are drawn as cells, and the data-driven group is extracted like the
       flip-flops.
     - the crossover study, which lists each group's cells
     - not built yet
   * - R9
     - A second simulation of the energy at 10 MHz runs close to signoff's 30-minute bench limit.
     - medium
     - Leakage comes from a DC run per state, and the conversion to a lower clock rate is checked
       once at 25 MHz.
     - a test that the converted figure is within 5% of that simulation
     - not built yet

2. Cases S1 to S3 of the second review
======================================

The second review read the plan and the specification and simulated nothing. All three of its
cases hold for the plan as written. None of the parts they concern is built yet, so the rule of
each case goes into the description of that part's row on the pending list. The table below gives
the cases in the form of section 1, with the pending row under Status.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 16 12

   * - No.
     - Failing case
     - Severity
     - Rule
     - Covered by
     - Status
   * - S1
     - The planned q_glitch bench uses only D pulses narrower than the XOR and AND delay, which end before
       the master opens and so cannot show the master handing a stale value to the slave while
       CLK is low.
     - high, as Q then moves during the low phase and no run at the rising edge sees it
     - The D pulse width is swept from below to well above the XOR and AND delay, in both
       polarities, at the fastest and slowest D slews. The locked limits file bounds the bench's
       excursions and the number of pulses it applies, in spec rows q_steady_between_edges and
       q_glitch_pulses.
     - the q_glitch bench on ad_dfflb_1
     - not built yet, row library:bench:q_glitch
   * - S2
     - Liberty gives no minimum clock pulse width, so timing analysis passes a CLK low pulse too
       short for the master of ad_dfflb_1 to open and write, and Q misses the new D. The other
       sequential cells have the same gap on their clock or GATE pin.
     - high, as static timing then passes a clock that loses data
     - Minimum high and low widths are characterised for every sequential cell at each corner, with
       D changed in the opposite phase, and written to Liberty as min_pulse_width.
     - signoff arcs, which simulates each pulse width in Liberty at one grid point and 30% short
       of it
     - exists for ad_dlhq_1, whose GATE high width signoff arcs judges at tt and ss, and for
       ad_icg_1, whose CLK low width it judges at tt and ss. signoff does not simulate the CLK high
       width of ad_icg_1, which by the cell's function stores nothing, so
       tests/test_clock_gate_pulse_sweep.py compares it at tt with a 5 ps sweep in a deck of its
       own. Exists for ad_dff_1, whose CLK high and low widths signoff arcs judges at tt and ss.
       ad_dfflb_1 and ad_dffag_1 not built yet, row library:characterise:min_pulse_width
   * - S3
     - Liberty gives ad_dfflb_1 one CLK power from a single side state, although an edge with D
       unlike Q also switches the internal clock and the master, so a power tool bills idle and
       active cycles alike.
     - medium, as function and timing stay right and only the user's power estimate is wrong
     - CLK internal power carries ``when`` conditions on D and Q, and D internal power conditions on
       CLK and Q. Liberty power is compared with the energy bench at 0%, 10% and 100% activity.
     - a project test of that comparison
     - not built yet, row library:characterise:dfflb_power_states

3. Findings while building the characteriser
============================================

The project's own tests of the characteriser found the faults below in its first version. Each
was fixed in the same issue, and the test that found it now passes. The table gives them in the
form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - The function reader bound ``&`` tighter than ``^``, so ``A&B^C`` read as ``(A&B)^C``,
       where Liberty reads ``A&(B^C)``.
     - medium, as a cell function written without brackets would get wrong arcs and a wrong
       Verilog model
     - ``^`` binds tighter than ``&``, as in Liberty.
     - tests/test_logic.py, test_xor_binds_tighter_than_and
     - exists
   * - C2
     - A waveform or printed value of ``nan`` or ``inf`` from ngspice was read as a number.
     - medium, as a broken run could give a figure
     - Readers refuse every value that is not a finite number.
     - tests/test_spice.py, the nan cases of read_waveforms and read_printed
     - exists
   * - C3
     - The settling test passed an output sample that was not a number, and so did the leakage
       sign test.
     - medium, as an unsettled edge could be measured
     - Measurements refuse waveforms with values that are not finite, and comparisons are
       written so that a value that is not a number fails them.
     - tests/test_measure.py, test_settled_fails_on_a_value_that_is_not_a_number
     - exists
   * - C4
     - A Liberty table with a word that is no number stopped the Verilog and datasheet writers
       with a traceback instead of an error naming the file.
     - low, as the run failed all the same
     - The table reader reports the table and the file.
     - tests/test_liberty.py, test_table_value_not_a_number_fails
     - exists

4. Findings while routing the first block
=========================================

The first block, inv_chain, met the two cases below. The table gives them in the form of
section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - OpenROAD's resizer stops with RSZ-0022 or RSZ-0110 in a library with no buffer, so the flow
       ends at floorplan, placement or clock tree synthesis and no block is routed.
     - high, as no block could be routed before ad_buf_2
     - The platform leaves out the steps that buffer or tie, and flow/platform/unbuffered.tcl
       replaces repair_design and clock_tree_synthesis by stand-ins. The repair stand-in refuses
       a slew or capacitance violation, and the clock tree stand-in a clock with a source pin.
       The steps return with ad_buf_2, ad_tiehi and ad_tielo.
     - tests/test_unbuffered.py, which runs the stand-ins on a clean net, an overloaded net, a
       virtual clock and a real clock
     - exists
   * - B2
     - Every Metal1 track inside ad_inv_1 is covered by its pins or rail straps, so the router puts
       a Metal1 wire on track 1 or 7 only in a gap of fillers. In trial runs placed more densely,
       chains of ad_inv_1 routed with track 7 bare, and the routed check then says nothing of
       R3's followpin clearance there.
     - medium, as R3 would pass unseen
     - The chain is placed evenly over a core that it fills to 62.8%. ``make block`` fails if
       track 1 or 7 carries no Metal1 wire. The block has 4 wires on track 1 and 1 on track 7.
     - adroit/block.py in ``make block``, with tests/test_block.py
     - exists; track 7 was bare from the latches' joining the block until the LECTOR AND joined
       it (L3)

5. Findings while building the latch
====================================

signoff's arcs check, the first routed block with latches and the datasheet's aims found the
cases below in the first version of the latch, its characterisation and its block. Each was fixed
in the same issue but L3, which was closed when the LECTOR AND joined the block. The table gives them in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The minimum GATE pulse was searched with rising data only. signoff arcs stored falling data
       and found the latch still failing 5% above the written width, at tt and at ss.
     - high, as timing analysis would pass a pulse that loses a falling D
     - Both data edges are searched at each enable slew, and the greater width is written.
     - signoff arcs, pulse items of ad_dlhq_1 at tt and ss
     - exists
   * - L2
     - At ss the D pin's energy window opened 0.3 ns after the enable fell, while the latch's inner
       clock inverters still drew about 4 uA. The standing current taken at the window's start was
       wrong, and D's rise plus fall energy came out at -2.06 fJ where signoff measured 0.03 fJ.
     - medium, as only the power figures were wrong
     - Set-up edges are given 1 ns before a measured edge, and an energy window whose start or end
       still carries over 0.1 uA from VDD fails the run.
     - signoff arcs, energy items of ad_dlhq_1 at tt and ss, and tests/test_constraints.py on the
       limit of 0.1 uA
     - exists
   * - L3
     - With the three latches added to inv_chain, the router ran no Metal1 wire on track 7 at the
       density of 0.62, and ``make block`` failed its own check of case B2. With the latch as now
       drawn, trial runs at densities from 0.58 to 0.80, and with three global routing layer
       settings, never put wires on both tracks 1 and 7.
     - medium, as R3's clearance beside VDD goes unseen in a routed block
     - ``make block`` passes a bare rail track only while a row of signoff/pending names it, and
       fails on a listed track that carries wires. With ad_lector_and2_1 added to the block, trial
       runs at densities from 0.60 to 0.80 put a wire on track 7 only at 0.70, which also puts
       one on track 1. The block is placed at 0.70, and the row is gone.
     - adroit/block.py in ``make block``, with tests/test_block.py
     - exists
   * - L4
     - The first layout of ad_dlhq_1 ran G and GN side by side across the cell, with 5.1 fF of
       wiring on the two nets and 1.1 fF between them. Its energy per GATE cycle was 74% of
       sg13g2_dlhq_1's and its GATE capacitance 1.66 fF, both past the aims of 60% and 1.4 fF.
     - medium, as the cell worked but missed the purpose of the library
     - The clock inverters sit beside the split gates, G and GN reach them from opposite sides,
       and the GATE pin lands on its poly contact. The cell stays 12 sites wide.
     - the aims table of doc/datasheet/ad_dlhq_1.md, and tests/test_latch_energy.py, which compares
       that energy with a hand calculation of the switched capacitance of the extracted netlist
     - exists

6. Findings while building the clock gate
=========================================

The clock gate's tests, its datasheet's aims and the routed block found the cases K1 to K4, and a
run of the high pulse search's trial with 12 fF on GCLK found K5. All but K4 are fixed, and K4
stays open. The table gives them in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless it is given one, so comparisons
       of energies, capacitances and charges in joules, farads and coulombs passed whatever the
       figure. A clock gate test passed a fall energy three times too high, and the hand energy
       tests of the inverter and the latch held only through their factor-of-2 checks.
     - medium, as a wrong energy or capacitance could pass its test
     - Comparisons of such figures give ``abs=0``.
     - tests/test_clock_gate.py, tests/test_clock_gate_energy.py, tests/test_hand_energy.py,
       tests/test_latch_energy.py and tests/test_measure.py
     - exists
   * - K2
     - A first layout of ad_icg_1 ended its CLK pin 30 nm short of the Metal1 landing on its
       track crossing. DRC and LVS pass such a pin, and the router would have found no legal
       Via1 on it.
     - medium, as a block could not reach CLK on that track
     - The pin covers its whole landing. Every cell's width, and every signal pin's cover of a
       landing, is now tested.
     - tests/test_lef.py, which checks every cell of the library
     - exists
   * - K3
     - With ad_icg_1 added to inv_chain, the router ran no Metal1 wire on track 1 at the density
       of 0.70, and ``make block`` failed its own check of case B2.
     - medium, as R3's clearance beside VSS would go unseen in a routed block
     - Trial runs at densities of 0.60 to 0.80 gave a wire on track 1 at 0.76 and 0.80 only. The
       block is placed at 0.76, with two wires on track 1. Track 7 stays bare, under L3.
     - adroit/block.py in ``make block``, with tests/test_block.py
     - exists
   * - K4
     - The energy per CLK cycle of ad_icg_1 with GATE at 0 is 48% of sg13g2_lgcp_1's at tt, against
       an aim under 40%. By a count of the switched capacitance of the extracted netlist, the
       schematic's gates and junctions come to about 34% of the kit cell's, and the wiring of CLKN
       and CLKP, about 2.6 fF, to most of the rest.
     - low, as the cell works and spends half the kit cell's energy, and only the aim is missed
     - None yet. The wiring of the latch's split gates and of the clock routes into them must
       about halve, which this floor plan does not allow.
     - the aims table of doc/datasheet/ad_icg_1.md, the stretch rows of the icg_glitch bench, and
       tests/test_clock_gate_energy.py, which compares the energy with a hand count of the
       switched capacitance; row library:aim:ad_icg_1:gated_off_energy
     - open
   * - K5
     - The datasheets gave setup, hold and pulse widths as read at 12 fF, but every search has
       1 fF. A CLK high pulse of ad_icg_1's listed width with 12 fF on GCLK leaves GCLK under half
       swing.
     - low, as the figures hold at their own load
     - The datasheets and the characterisation name the searches' load.
     - tests/test_views_from_liberty.py
     - exists

7. Findings while building the ungated flip-flop
===============================================

The flip-flop's characterisation budget, its setup sweep, its kit neighbour and its datasheet's
aims found the cases D1 to D4, and the dff_hold bench found D5. D2 to D5 are fixed, and D1 stays
open. The table gives them in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The delay from CLK to Q of ad_dff_1 at 60 ps and 12 fF is 1.74 times sg13g2_dfrbpq_1's
       rising and 1.41 times falling at tt, against an aim of at most 1.25. In a scratch run of the
       extracted netlist with every wiring capacitor removed, the same devices gave 200 ps rising
       and 187 ps falling, which meets the aim. Removing only the wiring of CLKN and CLKP gave
       226 ps both ways, and removing only that of S gave 277 ps and 208 ps.
     - low, as the cell works at both corners and the aim bounds only speed
     - None yet. The clocks cross the whole latch pair in Metal1, and S is ad_dlhq_1's latch node
       with its split gates. Wider slave devices would cut the delay but cost clock energy, and the
       shared sizes keep the energy comparison with ad_dfflb_1 fair.
     - the aims table of doc/datasheet/ad_dff_1.md; row library:aim:ad_dff_1:clk_to_q_delay
     - open
   * - D2
     - The first characterisation of ad_dff_1 took 680 s to 713 s of ngspice processor time at tt
       and ss together, against a budget of 480 s. Every search trial and CLK to Q run began with a
       CLK rise that stored the old D, and the runs at heavy loads spent most of their time in
       settling windows at a largest step of 10 ps.
     - medium, as CI on two cores would lose its margin as the flip-flops join
     - The trials and the CLK to Q runs start from the stored state that a ``.ic`` line sets on the
       storage nets, with CLK making one edge before a trial (case D4). A flip-flop search bisects a
       bracket half as wide as the latch's in 11 steps, and the sequential runs take a largest step
       of 20 ps, which moved the Liberty of the latch and the clock gate by under 2%. In the run of
       .ci/run on a fresh clone of 3c88bb0, ad_dff_1 took 413.3 s.
     - the processor time that ``make lib`` prints for each cell, and tests/test_flip_flop.py for
       the stored state, the bracket and the step count
     - exists
   * - D3
     - sg13g2_dfrbpq_1 has a fourth pin, RESET_B, which the characteriser could not drive, so the
       datasheet had no kit flip-flop to set beside ad_dff_1.
     - low, as only the comparison was missing
     - A cell module names the kit cell's tied pins in PEER_TIES. Each is held by a DC source in
       every deck and billed in the leakage power, and it is no pin of the characterised view.
     - tests/test_flip_flop.py
     - exists
   * - D4
     - With the trials started from ``.ic`` alone, the setup of ad_dff_1 read 4 ps to 9 ps short, on
       the unsafe side. The inner nodes of the clocked stacks, such as A3 of the slave and B2 of the
       master, sat at their leakage levels instead of the charge that a real CLK edge leaves, and
       the slave pulled S down faster.
     - high, as timing analysis would pass a D that the cell misses
     - Each trial starts with CLK in the other phase under the ``.ic`` line and makes one CLK edge
       into the phase before the constrained edge. The setup found at tt then lies within one
       bisection step below the first passing point of a 5 ps sweep whose deck stores D with a
       whole CLK rise.
     - tests/test_flip_flop_sweep.py, on the schematic at tt for setup and the low pulse
     - exists
   * - D5
     - Hold trials of ad_dff_1 started from Q at the old D. With Q changing, rising D needed up to
       90 ps more at tt.
     - high
     - Each hold is the worse of Q holding and changing.
     - row dff_hold_either_state
     - exists

8. Findings while building the LECTOR AND
========================================

The sizing runs, the leakage bench and the characterisation of ad_lector_and2_1 found the cases
A1 to A5, and the lector_settled bench found A6. A2, A3, A5 and A6 are fixed. A1 stays open, and A4
waits for ad_dfflb_1. The table gives them in the form of section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - A1
     - The delay of ad_lector_and2_1 at 60 ps and 12 fF is 2.72 to 3.25 times sg13g2_and2_1's at
       tt, against an aim of at most 1.3. In a transition each leakage-control transistor's gate
       follows its drain through the other transistor, which is fully on, so the pair acts as a
       diode. In a scratch run of a trial sizing with minimum devices at tt, the NAND stage output
       fell to 0.51 V within 0.4 ns of the input edge and was still at 0.32 V after 2 ns, and on
       the way up it stalled near 0.69 V. In a scratch sweep of 216 sizings of the schematic at tt,
       no sizing had its worst delay under 2.5 times the kit cell's.
     - low for the cell, whose leakage is its purpose, and carried to ad_dfflb_1 by A4
     - None within this topology. A lower threshold or a body bias on the leakage-control
       transistors would move the stall, and the kit's 1.2 V devices offer neither in a row cell.
     - the aims table of doc/datasheet/ad_lector_and2_1.md; row
       library:aim:ad_lector_and2_1:delay
     - open
   * - A2
     - With the first pull-up of 0.84 um, the bench on the schematics gave ad_lector_and2_1 1.15
       times the leakage of sg13g2_and2_1 at ss with A and B at 1. In that state the NAND stage
       output is low, both leakage-control transistors conduct, and the pull-up leaks with the
       whole supply across it, as the kit cell's does.
     - medium, as the leakage in every state is what the cell is for
     - The pull-up devices are 0.5 um. The bench on the extracted cells now gives 0.86 times the
       kit cell's in that state at ss and 0.63 times at tt. On the schematic at tt, the worst delay
       grew from 2.72 to 2.96 times the kit cell's.
     - the stretch row lector_and_leakage_a1_b1 of the lector_leakage bench
     - exists
   * - A3
     - The inputs held at VDD carry gate current, about 12 pA for each input of sg13g2_and2_1 at
       tt. A bench that counted VDD alone would give the kit cell 123 pW with A and B at 1, where
       the characteriser, which bills every source, gives 163.8 pW.
     - low, as the ratio of the means moves by under 1%
     - The bench bills each input source at VDD as the characteriser does, so the two agree state
       by state.
     - tests/test_lector_leakage_liberty.py, within 0.1% in each state of both cells
     - exists
   * - A4
     - ad_dfflb_1 takes the inverse of its internal clock from the LECTOR AND's own NAND stage.
       By A1 that node rests for hundreds of picoseconds about a threshold from a rail, so the
       clocked inverters it drives would be half on in that time.
     - high for ad_dfflb_1, as the master and slave could both conduct
     - To be decided with ad_dfflb_1, for example by taking the inverse from the AND's output
       through an inverter.
     - the logic check, the q_glitch bench and the power_up bench on ad_dfflb_1
     - not built yet
   * - A5
     - The first build of the fault lector_node_open ran ``signoff extract`` after the views, as
       the clock gate's faults do. Extraction matches the layout with its schematic, so it refused
       the patched layout, and the faults check took the failed build for no catch.
     - medium, as the one fault aimed at the AND's layout could not be judged
     - The fault's build writes the views alone, and signoff's lvs check extracts the patched
       layout itself and fails on ad_lector_and2_1.
     - signoff faults, item lector_node_open
     - exists
   * - A6
     - ad_lector_and2_1's Liberty timed each fall one window after a rise. Settled falls were up to
       11.3% slower and B's energy 19.5% higher, at ss.
     - high, as timing was optimistic
     - Each edge starts settled, with energy over 10 us.
     - lector_settled bench
     - exists

9. Status words
===============

The Status columns use the words below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Word
     - Meaning
   * - exists
     - The test or run is in the repository and runs on the parts built so far.
   * - not built yet
     - The test or run, or the part it covers, is not in the repository yet. It arrives with the
       issue that builds that part.
   * - open
     - The case still fails, and a row of signoff/pending names it.
