.. ----------------------------------------------------------------------------
.. characterisation.rst    how the Liberty figures are measured
.. ----------------------------------------------------------------------------

================
Characterisation
================

1. Circuit and models
=====================

Each cell is simulated on the netlist that ``signoff extract`` writes to build/extracted, with
the wiring capacitance that Magic extracts. The decks load the corner sections of the kit's
ngspice model libraries and its compiled OSDI models as signoff's own re-simulation does, and use
its transient options ``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``. The corners are
those of the locked limits file.

2. Tables
=========

Delay, slew and internal energy tables are 5 by 5, indexed by input slew and output load. The
table below gives the indices of a drive-1 cell, in adroit/characterise/grid.py. A cell of drive N
takes N times the loads.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - input slew, 20% to 80%
     - 0.02, 0.06, 0.15, 0.5 and 1.5 ns
   * - output load
     - 1, 4, 12, 40 and 150 fF

The last slew is each input's ``max_transition`` and the last load each output's
``max_capacitance``. The datasheets and the Verilog delays read the tables at 0.06 ns and 12 fF,
near a fanout of four.

3. Measurements
===============

An input is driven by a straight ramp whose 20% to 80% time is the table's slew. The table below
defines each figure.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - delay
     - From the input's 50% point to the output's first 50% point after the ramp starts. Where
       several side states let an input move an output, the slowest state is written.
   * - slew
     - Between the 20% and 80% points of that output edge, in the same side state.
   * - internal energy
     - Energy from VDD over the edge's energy window, less the standing current, and less the
       load's CV\ :sup:`2` on a rising output. It is written as ``rise_power`` and
       ``fall_power``.
   * - pin capacitance
     - Charge given by the input's source over the edge, less its standing gate current, divided
       by VDD, at the first table point.
   * - leakage
     - Power from every source at the DC operating point of each input state.

Input edges couple charge into VDD through the gate overlap and the wiring, so ``fall_power``
of an inverting cell is negative at light loads and ``rise_power`` is raised by the same amount.
Their sum per cycle is what a power tool bills, and it is what signoff's arcs check compares.

Each edge of a combinational arc has two runs of its own, and each starts at the DC operating
point of the state before the edge, as an input at rest for microseconds leaves the cell. The
first run lasts the edge's delay window, three ramps plus 1 ns plus 50 ns per pF of load at drive
1, with steps of at most a 500th of it. It gives the delay, the slew, the pin capacitance and the
energy up to the window's end. The second run carries the same edge to the end of a 10 us energy
window with steps of up to 20 ns and gives the rest of the energy. The standing current is that of
the DC operating point of the state after the edge. The edge itself takes the first run's steps,
because steps as large as the second run's lose a share of a heavy load's charge that outweighs a
small cell's own energy.

The inner nodes of ad_lector_and2_1 have no drive to a rail in a held state and drift for
microseconds after an edge, so its falls are slower and its energy higher than one window after
the previous edge. At each corner the lector_settled bench times its falls and takes its rise plus
fall energy from B from a settled state, against the Liberty, and checks that a 100 us window
changes that energy by under 1%.

The window of a clocked arc of sections 4 to 6 runs from its clock edge to the next edge of its
run or to the run's end, and its standing current is the mean of those at the window's two ends.

An output must settle within 2% of its rail by the end of each edge's delay window, or the run
fails.

4. Latches
==========

A latch is described by its enable, data and output pins and by its storage net, whose level is
a function of the output. The table below gives the figures. In adroit/characterise, clocking.py
measures the enable to output arc, constraints.py the setup, hold and pulse width with their pass
rule, power.py the pin energy and leakage.py the leakage. Each run starts with the enable high, so
the DC operating point holds the first data value.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Run
   * - data to output
     - The arc of section 3 with the enable held high, as a ``combinational`` and
       ``positive_unate`` arc.
   * - enable to output
     - The enable falls, the data takes the other value, and the enable rises at the table's slew.
       The output's delay, slew and energy are measured from that rise, once for each data value.
       The arc is ``rising_edge`` and ``non_unate``.
   * - setup and hold
     - The data moves before (setup) or after (hold) the enable falls. Tables are 2 by 2, with
       the data slew as ``index_1`` and the enable slew as ``index_2``, both 0.06 and 1.5 ns.
       ``rise_constraint`` is for rising data and ``fall_constraint`` for falling data.
   * - minimum pulse width
     - The data changes while the enable is low, then the enable rises and falls after a given
       width between its 50% points. Below a whole edge the pulse is a clipped triangle whose peak
       stays above half swing. It is written as a ``min_pulse_width`` timing group of the enable
       with a ``rise_constraint`` by enable slew.
   * - pin energy
     - Each input moves and returns while the output holds, in each state that allows it. The
       enable moves with the data equal to the stored value, and the data moves with the enable
       low. Each is written as ``internal_power`` with its ``when`` condition, by input slew.
   * - pin capacitance
     - The greatest charge over VDD of those runs and of the data to output arc.
   * - leakage
     - One copy of the cell for each of the six states of data, enable and stored value, with
       ``.nodeset`` on the storage net and the output, solved in one DC operating point. A state
       whose output or storage net does not settle within 10% of its level fails.

Setup, hold and pulse width come from a bisection of 12 steps between a value that must fail and
one that must pass. The bracket is 2.5 ns wide plus the two edges, so the last step is under
1.5 ps and the written value is the passing end. Every search has 1 fF, the first table load, on
the output. A point passes when all three of these hold.

- The output ends within 10% of the rail it is due at.
- A due change of the output comes no more than 10% later than its settled delay, taken at the
  passing end of the bracket. For setup the delay runs from the data edge, since the output
  follows the data while the latch is open. For a pulse it runs from the enable's rise.
- An output that must hold never moves half its swing from its level, and an output that changed
  never turns back past half swing.

A bracket whose failing end passes, or whose passing end fails, stops the characterisation. A
single setup or hold figure, in the datasheet or the Verilog ``$setuphold``, is the worse of the
rising and falling data. The Verilog ``$width`` gives each pulse width at the first enable slew.

The datasheet's energy per enable cycle is the enable's ``rise_power`` plus ``fall_power`` with
the data held, plus its ``rise_capacitance`` times VDD\ :sup:`2`, which is what the enable's driver
takes from its own supply to charge the pin.

5. Clock gates
==============

A clock gate is described by its enable, clock and gated clock pins and by its storage nets, whose
levels are functions of the latched enable ``IQ``. The latch is open while the clock is low, and
the gated clock is the clock AND ``IQ``. Liberty marks the cell ``clock_gating_integrated_cell :
"latch_posedge"``, gives the latch as a statetable on ``IQ`` and the gated clock as its
``state_function``, and flags the three pins with ``clock_gate_enable_pin``,
``clock_gate_clock_pin`` and ``clock_gate_out_pin``. adroit/characterise/clockgate.py measures the
figures in the table below with the runs and the pass rule of section 4.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Run
   * - clock to gated clock
     - The clock rises and falls with the enable at 1 on each point of the grid of section 2. The
       arc is ``combinational`` and ``positive_unate``. A falling clock is also run after the
       enable fell while the clock was high, when the opening latch takes the new enable too, and
       the delay and slew of the slower fall are written. The fall energy is the one with the enable
       at 1, since the other also carries the latch taking the enable.
   * - setup and hold
     - The enable moves before (``setup_rising``) or after (``hold_rising``) the clock rises. Tables
       are 2 by 2, with the enable slew as ``index_1`` and the clock slew as ``index_2``, both 0.06
       and 1.5 ns. ``rise_constraint`` is for a rising enable and ``fall_constraint`` for a falling
       one. The edge must pass the new enable in setup and the old one in hold. An edge that
       passes a 1 must raise the gated clock with its settled delay from the clock, and an edge
       that passes a 0 must leave it within half swing of 0.
   * - minimum high pulse
     - The enable changes while the clock is low, then the clock rises and falls after a given
       width. After a rising enable the gated clock must rise with its settled delay, come within
       10% of VDD at its peak and fall no more than 10% later than its settled delay. After a
       falling enable the gated clock stays low at any width, so that case is run once at the width
       found and must hold within half swing there. It is written as ``rise_constraint`` of a
       ``min_pulse_width`` group of the clock.
   * - minimum low pulse
     - The enable changes while the clock is high, then the clock falls and rises after a given
       width. The rise must pass the new enable, by the rule of setup and hold. Both enable edges
       are searched at each clock slew, and the greater width is written as ``fall_constraint``.
   * - pin energy
     - The enable is latched at 0, so the gated clock holds low. The clock moves and returns with
       the enable at 0, and the enable moves and returns with the clock low and with it high. Each
       is written as ``internal_power`` with its ``when`` condition, by input slew.
   * - pin capacitance
     - The greatest charge over VDD of the runs that move the pin.
   * - leakage
     - One copy of the cell for each of its six states, with ``.nodeset`` on the storage nets and
       the gated clock. While the clock is low the open latch holds the enable's level, and while
       it is high each enable level is run with each stored level. A state whose gated clock or
       storage net does not settle within 10% of its level fails.

Pulse widths below a whole edge use the clipped triangle of section 4, turned over for a low pulse.
A clock gate's energy per clock cycle has two figures in the datasheet, each the clock's internal
energy of a rise and a fall at the stated point plus the clock's ``rise_capacitance`` times
VDD\ :sup:`2`. Gated off, the energy is the clock pin's own with the enable at 0. Gated on, it is
that of the clock to gated clock arc, which leaves out the load's CV\ :sup:`2`.

6. Flip-flops
=============

A flip-flop is described by its clock, data and output pins and by its storage nets, whose levels
are functions of the stored value ``IQ`` and of the master's level ``IQM``. The master holds D
while the clock is low and ``IQ`` while it is high. Liberty gives the cell an ``ff (IQ, IQN)``
group with ``clocked_on`` and ``next_state`` at the end of the cell, and the output the function
``IQ``. The slave's closed loop has no defined DC operating point, so each deck of the clock to
output arc and of the searches holds an ``.ic`` line that sets every storage net to its level
with one D level in both master and slave. The transients run without ``uic``, so the operating
point holds those nets at their levels and frees them when the run starts. The searches that
start from one level share a deck, since the line applies to every run of a deck. The modules
named in section 4 measure the figures in the table below with its pass rule.

A search run starts with the clock in the other phase from the one before its constrained edge.
The clock's first edge, 0.2 ns into the run with a slew of 0.06 ns, brings it into that phase. It
falls before setup, hold and a high pulse, and rises before a low pulse. D and the clock move
next 0.5 ns after that edge ends, and every later phase of a search run lasts at least as long,
about twice the least clock pulse found at ss. The edge charges the inner nodes of the clocked
stacks, such as A3 between the slave's input devices and B2 between the master's feedback
devices, as a real edge does. The ``.ic`` line sets only the storage nets, and from the ``.ic``
line alone those inner nodes sat at their leakage levels and setup read 4 to 9 ps short. A sweep
of setup in 5 ps steps on a deck that stores D with a clock rise found the difference. The clock
to output runs start from the ``.ic`` line alone, and their first clock edge is the one measured,
since their settled delays agree with those after a storing rise within 0.02 ps.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Run
   * - clock to output
     - From 0 stored with the clock low, D rises and then the clock rises at the table's slew.
       The clock then falls, D falls and the clock rises again. The output's delay, slew and
       energy are measured from those two rises on the grid of section 2. The arc is
       ``rising_edge`` and ``non_unate``.
   * - setup and hold
     - From the old D stored with the clock high, the clock falls, and D moves before
       (``setup_rising``) or after (``hold_rising``) its next rise. Tables are 2 by 2, with the data
       slew as ``index_1`` and the clock slew as ``index_2``, both 0.06 and 1.5 ns.
       ``rise_constraint`` is for rising data and ``fall_constraint`` for falling data. The rise must
       pass the new D with the output's settled delay from the clock in setup, and must leave the
       old D within half swing in hold.
   * - hold with the output changing
     - From the new D stored with the clock high, the clock falls, D turns to the old D 0.5 ns
       after that edge ends, and D returns to the new D after the next rise. The rise must change
       the output to the old D with its settled delay from the clock. The written hold is the
       greater of this hold and the one above, so that it holds from either stored value.
   * - minimum high pulse
     - From the stored state the clock falls and D changes while it is low, then the clock rises
       and falls after a given width. The output must take the new D with its settled delay from
       the clock's rise and keep it after the fall. It is written as ``rise_constraint`` of the
       clock's ``min_pulse_width`` group.
   * - minimum low pulse
     - From the stored state the clock rises and D changes while it is high, then the clock falls
       and rises after a given width. The rise that ends the pulse must pass the new D by the rule
       of setup. It is written as ``fall_constraint``.
   * - pin energy
     - The clock moves and returns with D held at 0 and at 1, the output equal to D (``when``
       ``!D&!Q`` and ``D&Q``). D moves and returns with the clock low and with it high, the output
       held (``!CLK`` and ``CLK``). These runs have no ``.ic`` line. Each starts with a clock
       rise that stores D, and the pin first moves 1 ns after the last edge of that set-up. Each
       is written as ``internal_power`` by input slew.
   * - pin capacitance
     - The greatest charge over VDD of the runs that move the pin, with the clock's rises of the
       clock to output arc.
   * - leakage
     - One copy of the cell for each of the eight states of D, the clock and the stored value,
       with ``.nodeset`` on the storage nets and the output. The master's nets take D's level while
       the clock is low and the stored value while it is high. A state whose output or storage net
       does not settle within 10% of its level fails.

Both pulse widths are searched for each D edge at each clock slew, and the greater width is
written. A flip-flop's searches bisect a bracket half as wide as a latch's, 1.25 ns plus the
edges, in 11 steps. The last step at 0.06 ns edges stays under 1.2 ps, and ad_dff_1 keeps within
its budget of processor time. The datasheet's energy per clock cycle with D held is the clock's
``rise_power`` plus ``fall_power`` in that state plus its ``rise_capacitance`` times
VDD\ :sup:`2`, as for a latch.

A kit cell set beside ours may have pins that ours lacks, such as the active-low reset RESET_B of
sg13g2_dfrbpq_1. Such a pin is tied at its level in the cell's module and is no pin of the
characterised view. Every deck holds it with a DC source at that level, and the energy and leakage
count the power of that source as they count VDD's.

ad_dff_1 is characterised on its extracted netlist at tt and ss, and sg13g2_dfrbpq_1 at the stated
point at tt on its own, with RESET_B held high. In the run of .ci/run on a fresh clone of 33a06c4,
on 2 cores, ad_dff_1 took 583.8 s of ngspice processor time at both corners together and
sg13g2_dfrbpq_1 took 102.8 s. In the run on a fresh clone of 1c1e994 on 8 cores, ad_dff_1 took
542.9 s. Both are over the 8 minutes that the budget gives a flip-flop, and signoff/pending lists
the miss. Its searches run 32 points of 13 trials each, eight of them changing holds, set by
the tables and the bisection.

7. Runs
=======

One ngspice process, on one thread, runs each cell, corner and arc, and sweeps the grid and the
side states inside one run. Leakage is one more process per cell and corner. A latch's setup,
hold and pulse width searches each take one process per bisection step, which runs every table
entry and data edge of that step. A clock gate's four searches share one process per step, since
each start loads the kit's models, and one more judges the high pulse's falling enable. A
flip-flop's searches share one process per step for each stored level, whose deck holds that
level. They are the four searches of the D edge whose old D it is and the changing holds of the
other edge, and one more process runs their bracket ends. A pool of one worker
per core runs the processes, each in its own folder under build/characterise, which is emptied
before the run. An ngspice error, a missing or unreadable waveform, or an edge that does not
cross a threshold stops the characterisation with the cell, arc and grid point named.
``make lib`` prints the ngspice processor time that each cell took over all corners. In the run of
.ci/run on a fresh clone of 33a06c4, on 2 cores, the combinational cells ad_inv_1 and
ad_lector_and2_1 took 11.3 s and 67.5 s.
