# adroit-clock

adroit is a small standard-cell library for IHP SG13G2 whose registers spend less clock energy
than the kit's own flip-flops. Its cells sit on an 8-track row of 3.36 um, use the kit's 1.2 V
devices sg13_lv_nmos and sg13_lv_pmos, and are drawn in Python with klayout.db.

## 1. Cells

The library holds the cells below. signoff/pending lists every cell of the plan that is not drawn
yet.

| cell      | function                               | width (sites) |
|-----------|----------------------------------------|---------------|
| ad_inv_1  | Y = !A                                 | 3             |
| ad_tap    | ties NWell to VDD and substrate to VSS | 2             |
| ad_fill_1 | rails and wells only                   | 1             |

The row template, with every number and the rule it follows, is in doc/template.rst.

## 2. Requirements

The machine needs the tools below on PATH, and PDK_ROOT naming the folder that holds ihp-sg13g2.

| tool                       | used for                                                  |
|----------------------------|-----------------------------------------------------------|
| python3 3.11 with pip      | the package adroit, which installs klayout and pytest      |
| GNU make                   | the two commands below                                    |
| signoff                    | the project's sign-off; it runs KLayout, Magic, Netgen and ngspice |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/adroit.toml` is signed off. While
signoff/pending holds a row, the run ends in `SIGNOFF OPEN` and the library is not released.

## 3. Use

The two commands below set up the package and run the main job, then the tests with sign-off.

| command      | does                                                                 |
|--------------|----------------------------------------------------------------------|
| `make`       | installs the package, writes build/gds/CELL.gds and build/lef/CELL.lef |
| `make check` | the above, pytest, `signoff run signoff/adroit.toml`, then prints signoff/pending |

`make update` copies the built LEF files over the committed ones in lef/ and writes
doc/template.rst again. signoff's rebuilt check fails while they differ. The locked limits file is
kept as an equal copy of the specification's, which `signoff run` compares by itself.

## 4. Layout

| folder    | holds                                                            |
|-----------|------------------------------------------------------------------|
| adroit/   | tech (rules, layers, template), pcells, cells, lef, views        |
| cells/    | CDL schematics, written apart from the layout                    |
| lef/      | committed LEF abstracts and the site                              |
| verilog/  | Verilog models                                                   |
| doc/      | the template, the design review table and the route of each cell |
| signoff/  | the sign-off configuration, the locked limits and the open list  |
| tests/    | pytest, with own inputs in tests/cases                           |
