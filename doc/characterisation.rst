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
     - Energy from VDD over the edge's window, less the standing current of the states before and
       after, and less the load's CV\ :sup:`2` on a rising output. It is written as
       ``rise_power`` and ``fall_power``.
   * - pin capacitance
     - Charge given by the input's source over the edge, less its standing gate current, divided
       by VDD, at the first table point.
   * - leakage
     - Power from every source at the DC operating point of each input state.

Input edges couple charge into VDD through the gate overlap and the wiring, so ``fall_power``
of an inverting cell is negative at light loads and ``rise_power`` is raised by the same amount.
Their sum per cycle is what a power tool bills, and it is what signoff's arcs check compares.

An output must settle within 2% of its rail by the end of each edge's window, or the run fails.

4. Runs
=======

One ngspice process, on one thread, runs each cell, corner and arc, and sweeps the grid and the
side states inside one run. Leakage is one more process per cell and corner. A pool of one worker
per core runs the processes, each in its own folder under build/characterise, which is emptied
before the run. An ngspice error, a missing or unreadable waveform, or an edge that does not
cross a threshold stops the characterisation with the cell, arc and grid point named.
