# adroit-clock

adroit is a small standard-cell library for IHP SG13G2 whose registers spend less clock energy
than the kit's own flip-flops. Its cells sit on an 8-track row of 3.36 um, use the kit's 1.2 V
devices sg13_lv_nmos and sg13_lv_pmos, and are drawn in Python with klayout.db.

## 1. Cells

The library holds the cells below. signoff/pending lists every cell of the plan that is not drawn
yet.

| cell             | function                                                   | width (sites) |
|------------------|------------------------------------------------------------|---------------|
| ad_inv_1         | Y = !A                                                     | 3             |
| ad_tap           | ties NWell to VDD and substrate to VSS                     | 2             |
| ad_fill_1        | rails and wells only                                       | 1             |
| ad_dlhq_1        | latch, Q follows D while GATE = 1                          | 12            |
| ad_icg_1         | clock gate, GCLK = CLK & EN, EN latched while CLK = 0      | 15            |
| ad_lector_and2_1 | X = A & B, a NAND stage with leakage-control transistors   | 7             |
| ad_dff_1         | flip-flop, Q takes D as CLK rises                          | 20            |

The row template, with every number and the rule it follows, is in doc/template.rst.

## 2. Requirements

The machine needs the tools below on PATH, and PDK_ROOT naming the folder that holds ihp-sg13g2.

| tool                       | used for                                                  |
|----------------------------|-----------------------------------------------------------|
| python3 3.11 with pip      | the package adroit, which installs klayout and pytest      |
| GNU make                   | the two commands below                                    |
| ngspice 45                 | the characteriser and the tests, with the kit's OSDI models |
| signoff                    | the project's sign-off and its extraction; it runs KLayout, Magic, Netgen and ngspice |
| OpenROAD-flow-scripts      | the routed block, from FLOW_HOME, with openroad, yosys and klayout on PATH |
| OpenSTA (sta)              | tests that the latch's, the clock gate's and the flip-flop's Liberty read without a warning |
| Icarus Verilog (iverilog)  | tests that the clock gate's Verilog model passes no glitch and that the flip-flop's captures only as CLK rises |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/adroit.toml` is signed off. While
signoff/pending holds a row, the run ends in `SIGNOFF OPEN` and the library is not released.

## 3. Use

The two commands below set up the package and run the main job, then the tests with sign-off.

| command      | does                                                                 |
|--------------|----------------------------------------------------------------------|
| `make`       | installs the package, then builds GDS, LEF, extracted netlists, Liberty, Verilog, datasheets and the routed block under build/ |
| `make check` | the above, pytest, `signoff run signoff/adroit.toml`, then prints signoff/pending |

`make` runs the steps below in order. Each prints its wall and CPU time.

| target          | writes                                                                    |
|-----------------|---------------------------------------------------------------------------|
| `make views`    | build/gds/CELL.gds and build/lef/CELL.lef                                 |
| `make extract`  | build/extracted/CELL.spice by `signoff extract`, for the kit cells beside which the datasheets set ours too |
| `make lib`      | build/lib/adroit_CORNER.lib at every corner of the limits file, and build/lib/peers for the kit cells at tt |
| `make verilog`  | build/verilog/CELL.v, with delays from the committed tt Liberty           |
| `make datasheet`| build/doc/datasheet/CELL.md from the committed Liberty                    |
| `make platform` | build/flow, the flow's track, power grid and tap files and the block's netlist, as adroit/flow.py writes them |
| `make block`    | build/block, the inverter chains, latches, clock gate, LECTOR AND and flip-flop placed and routed by OpenROAD-flow-scripts on the platform in flow/platform, and its summary |

`make update` copies the built LEF and Liberty over the committed files and writes the Verilog
models, the datasheets, doc/template.rst, the generated files of flow/ and the icg_glitch, power_up and lector_leakage decks again. signoff's
rebuilt check fails while a committed view differs from the one just built, beyond 1% for a
Liberty figure. The locked limits file is kept as an equal copy of the specification's, which
`signoff run` compares by itself.

`make block` fails if the flow fails or if no Metal1 wire of the block runs on track 1 or 7.
doc/block.rst describes the platform, the design and its results.

The characteriser runs ngspice on the netlists of `signoff extract`, with the kit's models loaded
as signoff loads them, so that signoff's arcs check simulates the very circuit that the tables
describe. One ngspice process runs each cell, corner and arc, and a pool of one worker per core
runs them in folders under build/characterise. `make lib` prints the ngspice processor time of
each cell. doc/characterisation.rst gives the method, with the setup, hold and pulse width
searches of the latch, the clock gate and the flip-flop.

signoff runs each bench of benches/ at every corner on the extracted netlists. The icg_glitch
bench toggles GATE of ad_icg_1 and of the kit's sg13g2_lgcp_1 while CLK is high, and adroit/glitch.py
writes its deck from one GATE schedule, then counts GCLK's faults and the energy per cycle from the
run's waveform.

The power_up bench starts each flip-flop from the four pairs of master and slave levels, set by
.ic on its storage nets, with D at 0 and at 1. adroit/powerup.py writes its deck from a table of
the flip-flops and their storage nets, then counts the starts whose Q does not take D at CLK's
first rising edge and hold it until the next.

The lector_leakage bench holds ad_lector_and2_1 and the kit's sg13g2_and2_1 in each of their four
input states, each copy on its own sources, and solves one operating point. adroit/lector.py writes
its deck and prints each copy's leakage and the ratio of the two cells' mean leakage.

The dff_hold bench has no deck. signoff runs adroit/hold.py at each corner on its own netlist and
models. It searches the hold of ad_dff_1 at each point of the committed Liberty's tables, once with
Q holding the old D at the rise and once with Q changing to it, by the characteriser's own search.
It prints each least hold beside the Liberty's, and counts the points at which a trial with D's
edge at the Liberty's hold loses the old D.

The lector_settled bench has no deck either. signoff runs adroit/settled.py at each corner on its
own netlist and models. Each of its runs starts ad_lector_and2_1 from the operating point of the
state before the edge, as an input at rest for microseconds leaves it. It times the fall of X from
A and from B at two table points, and takes the rise plus fall energy of B at the stated point over
10 us and over 100 us. It prints each figure beside the committed Liberty's.

## 4. Layout

| folder    | holds                                                            |
|-----------|------------------------------------------------------------------|
| adroit/   | tech (rules, layers, template), pcells, cells, lef, views, characterise, liberty, verilog, datasheet, glitch, powerup, lector, bench, hold, settled |
| cells/    | CDL schematics, written apart from the layout                    |
| lef/      | committed LEF abstracts and the site                              |
| lib/      | committed Liberty, one file per corner                            |
| verilog/  | Verilog models with delays from the tt Liberty                    |
| flow/     | the OpenROAD-flow-scripts platform of the library and the design inv_chain |
| benches/  | ngspice benches that signoff runs                                 |
| doc/      | the template, the characterisation method, the datasheets, the routed block, the design review table and the route of each cell |
| signoff/  | the sign-off configuration, the locked limits and the open list  |
| tests/    | pytest, with own inputs in tests/cases                           |
