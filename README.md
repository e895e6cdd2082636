# Ceral

Ceral is a library of Magic Tcl layout generators for SKY130 (sky130A), and a fully differential 10-bit charge-redistribution capacitance-to-digital converter (CDC) core built from them. The converter compares a floating sensor capacitor Cx against two split binary arrays of cap_mim_m3_1 units, X and Y, with a dynamic latch comparator between their top plates. Linearity and dynamic range come from the arrays, so the unit capacitor and its common-centroid array are the first cells of the library.

Every cell is drawn by a Tcl procedure with Magic's paint, box, label and port commands, and its SPICE subcircuit is written from the same parameters by a separate code path. No kit cell is read or copied, and the kit's device generators are not called. Every cell is then judged by `signoff` after extraction at the tt, ss and ff corners.

## Cells

| cell | generator | script | contents |
|---|---|---|---|
| ceral_mim_unit | `ceral::mim_unit` | `layout/mim_unit.tcl` | one 10.4 um square cap_mim_m3_1, the converter's unit |
| ceral_cap_array5 | `ceral::cap_array` | `layout/cap_array5.tcl` | groups of 1, 1, 2, 4, 8 and 16 units, common-centroid, inside a ring of dummy units |

### Ports

| cell | port | layer | description |
|---|---|---|---|
| ceral_mim_unit | top | met4 | top plate (capm) |
| ceral_mim_unit | bot | met3 | bottom plate |
| ceral_cap_array5 | top | met4 | common top plate of every active unit |
| ceral_cap_array5 | bot0 to bot5 | met3 | bottom plate of each group, in the order of the group list |
| ceral_cap_array5 | vss | met4 | both plates of every dummy unit |

### The array

The active units sit on a grid whose sites pair up by point reflection through the array centre. A group of two or more units takes whole pairs, so its centroid is the centre. An odd group of three or more takes the centre site, which only an odd by odd grid has. Single units share the innermost pairs, as the two least significant units of a binary array do. Pairs are dealt out by largest deficit, so each group spans every distance from the centre.

The top plates are strapped in met4 along each column, over the units only, and join a met4 bus between the last active row and the north ring. Each unit's bottom plate reaches its group's met2 wire through a met3 tab into the channel east of its column. The wires run south through the channel to one met3 bus per group below the ring. Bottom-plate wiring is never under the top-plate straps, because that coupling would add to a group's weight. The channel is widened by one wire pitch for each group present in the column, and keeps the capm.11 spacing to the next column.

The generator stops with a message beginning `ceral:` and writes no file when a side is under the capm minimum of 1.0 um or off the 0.005 um grid, a group has fewer than one unit or a count is not a whole number, the ring width is not a whole number of at least 1, the column count does not divide the total, or the groups cannot be placed common-centroid.

## Setting up

You need Magic 8.3, Netgen, KLayout, xschem 3.4, ngspice 45, `tclsh`, Python 3 with numpy, scipy, pytest and klayout, the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff`. Every package that the requirements name is served on this machine, so none is replaced.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

The two commands are:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/`, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | builds the layouts and runs the project's tests (`python3 -m pytest -v tests`) |

`.ci/run` installs the Python packages, checks that the tools are on the path, creates `$HOME/.xschem`, and then runs `make test` and `make`.

## Sign-off

| configuration | design | contents |
|---|---|---|
| `signoff/primitives.toml` | primitives of release 0.1 | the two drawn cells, the seven cells still to draw, the array and unit benches, the characterisation benches, four faults |
| `signoff/cdc.toml` | converter core of release 0.2 | comparator, converter array, `cdc_core` and its benches and faults, and the release 0.3 views of the core |
| `signoff/vbuf.toml` | VCM buffer of release 0.3 | the two-stage Miller op-amp and its two benches |

The corners and the specification rows are the locked files `signoff/*.limits.toml`, which you must never edit. Every cell, bench and fault of releases 0.1 to 0.3 is declared in its configuration with the path where it will live, so each missing file fails its check and holds one row of `signoff/pending` with its reason.

### The array bench

`benches/array_weights.sp` holds the top plate at VCM (`vdd/2`) by a source, steps each group's bottom plate by 1 V in turn, and takes the charge into the top plate as the group's weight. It prints `unit_ff`, the mean unit weight (the summed weights over 32), and `weight_error_units`, the largest deviation of a group from its binary fraction of the summed weights.

`benches/mim_unit.sp` measures the unit cell the same way and prints `cap_ff`.

### Results

Figures from `signoff run signoff/primitives.toml` and `signoff sim signoff/primitives.toml unit`, on the extracted netlists.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| array.weight_error_units | 0.00203 | 0.00180 | 0.00231 | at most 0.02 |
| array.unit_ff (fF) | 232.7 | 263.0 | 204.9 | none |
| unit.cap_ff (fF) | 232.1 | 262.2 | 204.1 | none, stretch row |
| ceral_cap_array5.area_um2 | 10489 | | | none |
| ceral_mim_unit.area_um2 | 125.19 | | | none |

The extracted unit is about 10 fF above the kit's formula C = ca (w + dw) (l + dw) at every corner (222.6, 252.7 and 194.6 fF), because Magic adds the met3-to-met4 overlap under the capm. The offset is the same for every unit, so it leaves the ratios unchanged.

### Corner crossings

The array bench was run once outside CI at the four crossings that the specified ranges allow, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. The array is passive and its model has no temperature or supply term, so only the C corner moves the figures.

| crossing | process | vdd | temperature | R and C | weight_error_units | unit_ff (fF) |
|---|---|---|---|---|---|---|
| slow and hot | ss | 1.62 V | 85 C | high | 0.00180 | 263.0 |
| fast, hot, low supply | ff | 1.62 V | 85 C | low | 0.00231 | 204.9 |
| slow with low R and C | ss | 1.62 V | -40 C | low | 0.00231 | 204.9 |
| fast with high R and C | ff | 1.98 V | 85 C | high | 0.00180 | 263.0 |

### Faults

| fault | planted by | caught by |
|---|---|---|
| a MiM-to-MiM spacing cut | `tests/faults/mim_spacing_cut.patch` cuts the array's row gap to 0.6 um | drc (capm.2a), see below |

While the drc check also fails on cells not drawn yet, `signoff` does not count this fault as caught, because it names the faulted items CELL/RULE where the clean run has CELL. The row stays open in `signoff/pending` with a reason that starts with `tool:`. The test `tests/test_faults.py` stands in. It applies the patch to a copy and finds capm shapes closer than 0.84 um in the rebuilt array, and none in the clean one.

## Tests

`make test` runs these, and each reports what it runs.

| file | what it covers |
|---|---|
| `tests/test_generators.py` | every illegal parameter set is refused and writes nothing, the common-centroid placement, the netlist's device count |
| `tests/test_array_weights.py` | the bench on planted cases in `tests/cases/` (one group 3 percent heavy, first and last, just past and just inside the limit, two heavy groups in both orders, missing and garbled netlists), and the unit weight against the kit's formula at tt, ss and ff |
| `tests/test_faults.py` | the patches say that they are deliberate test bugs, and the spacing cut breaks the capm spacing |

## Repository

| path | contents |
|---|---|
| `layout/` | `ceral.tcl` (the generators) and one script per signed-off cell |
| `benches/` | ngspice decks |
| `signoff/` | one configuration per design, the locked limits, `pending` |
| `doc/` | `design_review.rst` |
| `tests/` | the tests, `cases/` (inputs the project writes), `faults/` (patches) |

Built files go to `build/`. GDS, waveforms and extraction output are never committed.
