.. ----------------------------------------------------------------------------
.. block.rst    the first routed block, inv_chain
.. ----------------------------------------------------------------------------

=========
inv_chain
=========

inv_chain is the first block placed and routed on adroit_site. It holds every row cell of the
library, and shows that the site, rows, taps, tracks and power grid of the row
template serve OpenROAD-flow-scripts before any flip-flop is drawn. ``make block`` runs it into
build/block, and signoff's routed check judges its 6_final.odb and 6_final.gds.

1. Platform
===========

flow/platform is an OpenROAD-flow-scripts platform that lies outside $FLOW_HOME. It takes the
kit's technology LEF, its KLayout technology and layer map, and the RC values of the kit's flow
platform. Every geometric setting is the library's own. The table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Setting
     - Value
     - Source
   * - site
     - adroit_site, 0.48 by 3.36 um
     - lef/adroit_site.lef
   * - cells
     - lef/*.lef, lib/adroit_tt_1p20V_25C.lib, build/gds/*.gds
     - the library's views
   * - tracks, all of Metal1 to Metal5
     - x at 0.24 + 0.48 n, y at 0.42 k
     - make_tracks.tcl
   * - followpins
     - Metal1, 0.27 um wide
     - pdn.tcl
   * - straps
     - Metal4 and Metal5, 1.2 um wide at a pitch of 20.16 um, centred on a track. No ring.
     - pdn.tcl
   * - taps
     - ad_tap, ``tapcell -distance 18.24``
     - tapcell.tcl
   * - filler
     - ad_fill_1
     - config.mk
   * - routing layers
     - Metal1 to Metal5
     - config.mk

adroit/flow.py writes make_tracks.tcl, pdn.tcl and tapcell.tcl from adroit/tech/template.py.
tapcell staggers the taps of alternate rows, so its distance is half the spacing of taps along
one row. A diffusion point at the start of a row is then about that distance from the tie of the
neighbouring row that shares its well, and at most half a row high away from it. The distance is
LU.a and LU.b of 20 um, less half a row, rounded down to whole sites.

The library has no buffer and no tie cell yet. OpenROAD's resizer stops without a buffer, so the
platform leaves out timing-driven placement, port buffering, tie insertion, repair after global
routing and repair after the clock tree. flow/platform/unbuffered.tcl replaces
``repair_design`` and ``clock_tree_synthesis`` by stand-ins that pass only a block needing
neither. The repair stand-in refuses any slew or capacitance violation after placement, and the
clock tree stand-in refuses any clock with a source pin.
These steps return with ad_buf_2, ad_tiehi and ad_tielo, whose rows are on the pending list.
The flow's antenna check runs. The library has no antenna diode, so a violation could not be
repaired.

2. Design
=========

The design is three chains of 100 ad_inv_1, each ending in an ad_dlhq_1, written by
adroit/flow.py to flow/designs/inv_chain/inv_chain.v and given to the flow as its synthesised
netlist. Chain n runs from input an through its latch to output yn, and the input gate drives the
GATE of all three latches. One ad_icg_1 takes y0 on its GATE and gate on its CLK, and drives the
output gclk. One ad_lector_and2_1 takes y0 and y2 and drives the output x0. One ad_dff_1 on gclk
takes y2 and drives the output q0. signoff's routed check needs every row cell placed in the block, so each new cell
joins it. A virtual clock of 10 ns and a path delay of 10 ns from each input to
its latch's D time the chains at tt.

The core starts at (4.80, 6.72) um, a whole number of sites and rows from the die's origin, so
that every track of every row lies on the router's grid. It is 106 sites wide and 14 rows high.
The cells fill 68.1% of it and the placer spreads them at a density of 0.70. The gaps of
ad_fill_1 between them are where the router runs a Metal1 wire along a row, because the pins and
rail straps of ad_inv_1 cover every Metal1 track inside that cell.

3. Results
==========

The figures below come from ``make block`` in a run of .ci/run on a fresh clone of 2725863, with
the LECTOR AND in the block, on 8 cores, with adroit/block.py reading its 6_final.def. In trial runs before the latches joined, the flow wrote the same DEF with 1, 2 and 8
threads.

The table below gives the instances.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Master
     - Instances
     - Area (um2)
   * - ad_inv_1
     - 300
     - 1451.52
   * - ad_dlhq_1
     - 3
     - 58.06
   * - ad_icg_1
     - 1
     - 24.19
   * - ad_lector_and2_1
     - 1
     - 11.29
   * - ad_dff_1
     - 1
     - 32.26
   * - ad_tap
     - 16
     - 51.61
   * - ad_fill_1
     - 474
     - 764.47

The table below gives the areas. The utilisation counts every instance but the fillers.
OpenROAD's ``report_design_area`` in the same run gave 1629 um2 and 68%.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - die
     - 60.48 by 60.48 um, 3657.83 um2
   * - core
     - 50.88 by 47.04 um, 2393.40 um2
   * - cells but fillers
     - 1628.93 um2
   * - utilisation
     - 68.1%

The table below counts the Metal1 wires along a row by the cell's own track number, so that
track 1 is beside VSS and track 7 beside VDD in rows of either orientation. ``make block`` fails
if track 1 or track 7 carries no wire, unless a row of signoff/pending names that track.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Metal1 track
     - Wires
   * - 1
     - 1
   * - 2 to 6
     - 0
   * - 7
     - 1

The detailed router ended with no violation, and the flow's antenna check found none. The worst
slack of the chains, each from its input to its latch's D under a path delay of 10 ns, is
7.58 ns. The block step took 83.1 s of wall time, 130.9 s of user time and 12.6 s of system time.

4. Sign-off
===========

signoff's routed check reads the block's database and GDS. In ``signoff run
signoff/adroit.toml`` it passed all nine of its items. The GDS holds ad_inv_1, ad_dlhq_1,
ad_icg_1, ad_lector_and2_1, ad_dff_1, ad_tap and ad_fill_1 as now drawn, the kit's KLayout deck with its latch-up
rules found no violation, and the 704 transistors of the extracted layout match the netlist. The check does not judge the
block's timing, antennas or density.

5. Limits
=========

The block routes only a few Metal1 wires. One lies on track 1 and one on track 7, so the block
shows that a wire on either rail track keeps its spacing to a 0.27 um followpin. Whether a wire
lands there depends on the placement. With the latch as now drawn, trial runs at densities from
0.58 to 0.80, and with three global routing layer settings that discourage Metal3 and Metal5,
never put wires on both tracks. With the clock gate added, runs at 0.60 to 0.80 put wires on
track 1 only at 0.76 and 0.80, and on track 7 at none (case K3 of doc/design_review.rst). With
the flip-flop added, trial runs at 0.70, 0.76 and 0.80 put a wire on track 1 only at 0.76. With
the LECTOR AND added, trial runs at 0.60 to 0.80 put wires on both tracks only at 0.70. The
router reaches pins through Metal2 and Metal3 and uses Metal1 only for a few short runs in the
gaps of ad_fill_1. The demonstrator, with its wider cells, is the fuller test.

The SDC declares no clock on gate, since the flow builds no clock tree before ad_buf_2. The
latches' setup and hold, the clock gate's and the flip-flop's setup and hold, and the paths from
their outputs, are not timed.
