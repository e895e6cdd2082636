# Ceral

Ceral is a library of Magic Tcl layout generators for SKY130 (sky130A), and a fully differential 10-bit charge-redistribution capacitance-to-digital converter (CDC) core built from them. The converter compares a floating sensor capacitor Cx against two split binary arrays of cap_mim_m3_1 units, X and Y, with a dynamic latch comparator between their top plates. Linearity and dynamic range come from the arrays, so the unit capacitor and its common-centroid array are the first cells of the library.

Every cell is drawn by a Tcl procedure with Magic's paint, box, label and port commands. The primitives' SPICE subcircuits are written from the same parameters by a separate code path, and the comparator's reference is an xschem schematic drawn apart from its generator. No kit cell is read or copied, and the kit's device generators are not called. Every cell is then judged by `signoff` after extraction at the tt, ss and ff corners.

## Cells

| cell | generator | script | contents |
|---|---|---|---|
| ceral_mim_unit | `ceral::mim_unit` | `layout/mim_unit.tcl` | one 10.8 um square cap_mim_m3_1, the converter's unit |
| ceral_cap_array5 | `ceral::cap_array` | `layout/cap_array5.tcl` | groups of 1, 1, 2, 4, 8 and 16 units, common-centroid, inside a ring of dummy units |
| ceral_pair_n | `ceral::diff_pair` | `layout/pair_n.tcl` | nfet_01v8 pair, W = 2 um, L = 0.5 um, 4 fingers a side, ABBA, 2 dummies at each end, in a p-tap ring |
| ceral_mirror_n | `ceral::mirror` | `layout/mirror_n.tcl` | nfet_01v8 mirror 1:4, W = 2 um, L = 1 um per finger, 2 dummies at each end, in a p-tap ring |
| ceral_mirror_p | `ceral::mirror` | `layout/mirror_p.tcl` | the same in pfet_01v8, in an n-well ring |
| ceral_tgate | `ceral::tgate` | `layout/tgate.tcl` | nfet_01v8 and pfet_01v8 transmission gate, 4 fingers of 1/0.5 um each |
| ceral_tgate_lvt | `ceral::tgate` | `layout/tgate_lvt.tcl` | the same in the lvt devices, for the s2 switches |
| ceral_ptap_ring | `ceral::ptap_ring` | `layout/ptap_ring.tcl` | p-tap ring, 5 by 5 um inside, 0.5 um wide |
| ceral_nwell_ring | `ceral::nwell_ring` | `layout/nwell_ring.tcl` | n-tap ring in n-well, 5 by 5 um inside, 0.5 um wide |
| comparator | `ceral::comparator` | `layout/comparator.tcl` | the converter's StrongARM comparator with its SR latch |
| comparator_stage | `ceral::comparator_stage` | `layout/comparator_stage.tcl` | the comparator's tail and input pair alone, for the noise bench |
| ceral_inverter | `ceral::inverter` | `layout/inverter.tcl` | nfet_01v8 of 1/0.15 um and two pfet_01v8 fingers of 1/0.25 um, each row in its own ring, the lower bit drivers, the Y inverters of `b` and the switch controls |
| ceral_driver2, 4, 8, 16 | `ceral::inverter` | `layout/inverter.tcl` | the drivers of the upper groups of 2, 4, 8 and 16 units, two nfet_01v8 and four pfet_01v8 fingers of g/2 um (L 0.15 and 0.25 um) |
| cdc_core | `ceral::cdc_core` | `layout/cdc_core.tcl` | the converter core laid out whole from the cells above and `xschem/cdc_core.sch` |
| cdac | `ceral::split_array` | `layout/cdac.tcl` | the converter's split array, upper and lower halves of 16, 8, 4, 2 and 1 units and Cs of one unit, common-centroid, inside a ring of dummy units |
| vbuf | `ceral::vbuf` | `layout/vbuf.tcl` | the VCM buffer, a two-stage Miller op-amp with an NMOS pair, a PMOS load mirror and second stage, an NMOS bias mirror from `ibias`, a 1.17 pF Miller capacitor and a p+ poly nulling resistor of about 500 kOhm, from `xschem/vbuf.sch` |
| vbuf_fc | `ceral::vbuf_fc` | `layout/vbuf_fc.tcl` | the folded-cascode VCM buffer, an NMOS pair folded into PMOS cascodes with an NMOS low-voltage cascode mirror, the output stage and compensation of `vbuf`, from `xschem/vbuf_fc.sch` |
| ceral_logic_inverter, ceral_nand2, ceral_nor2 | `ceral::logic_cell` | `layout/logic.tcl` | the logic gates of the SAR logic, nfet_01v8 of 0.6/0.15 um and pfet_01v8 of 0.6/0.25 um, the nfets in a p-tap ring and the pfets in an n-well ring above, on one row height, from their xschem schematics |
| ceral_clock_gate | `ceral::logic_cell` | `layout/logic.tcl` | a latch-based clock gate of the same devices, whose output follows `clk` while `en` was high at its rising edge |
| ceral_flop, ceral_flop_reset | `ceral::logic_cell` | `layout/logic.tcl` | static master-slave D flip-flops on the rising edge, of clocked inverters, the second with an asynchronous reset active low |

The ports of each cell are in `doc/primitives.md`, `doc/core.md`, `doc/vbuf.md`, `doc/vbuf_fc.md` and `doc/logic.md`.

## Setting up

You need Magic 8.3, Netgen, KLayout, xschem 3.4, ngspice 45, `tclsh`, Python 3 with pip, the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff`. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

The rest is installed by `make setup`, which both commands run first. It installs the Python packages of `requirements.txt` (numpy, scipy, pytest, pytest-xdist and klayout) with pip, and gnuplot-nox, Icarus Verilog and Verilator with apt-get where `gnuplot`, `iverilog` or `verilator` is not on the path. It stops with a message that names what it could not install, and runs again only when `requirements.txt` changes.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/` (the schematics are netlisted by xschem in batch), runs `signoff run` on `signoff/primitives.toml`, `signoff/cdc.toml`, `signoff/vbuf.toml`, `signoff/vbuf_fc.toml`, `signoff/sar_logic.toml` and `signoff/primitives_sg13g2.toml`, writes the datasheet and the Verilog model's parameters, runs `signoff run` on `signoff/views.toml` and `signoff/converter.toml`, and prints `signoff/pending` |
| `make test` | builds the layouts and runs the project's tests in parallel, each test file on one worker and one worker a core (`python3 -m pytest -v -n N --dist loadfile tests`, N from `nproc` or `TEST_WORKERS`) |

These serve single steps.

| command | what it does |
|---|---|
| `make datasheet` | writes `build/doc/datasheet.md` and its plots from the tables of the last sign-off runs (`doc/datasheet.tcl`, `doc/layout_picture.py`) |
| `make verilog-params` | writes the Verilog model's parameters of tt, ss and ff from the cdc run's sar records into `build/verilog/` |
| `make vcm-load` | measures the load on `vcm` of the extracted core at tt, ss and ff with a variant of the power bench, and its conductance at rest with `benches/vcm_conductance.sp`, outside CI (`doc/vbuf.md`, `doc/vbuf_fc.md`) |
| `make vbuf-fc-headroom` | prints each device's V_DS and saturation voltage of `vbuf_fc`'s schematic at ss and ff, outside CI (`doc/vbuf_fc.md`) |
| `make carry-residue` | bisects each major carry of the extracted core at tt, ss and ff with a variant of the carry bench, outside CI (`doc/core.md`) |
| `make check-rings` | builds the layouts and runs the ring check on each of them, and on `ceral_logic_row`, the logic cells abutted in one row |

`.ci/run` runs `make setup`, checks that the tools are on the path, creates `$HOME/.xschem`, and then runs `make test`, `make check-rings` and `make`.

## Results

The datasheet `doc/datasheet.md` holds every row with its limit and its figure at tt, ss and ff, the energy per conversion, the two VCM buffers side by side, the crossings and the open items, and `signoff/views.toml` holds it equal to the one that `make` writes. It names its run by the configurations and the version of `signoff`. These are the binding rows' worst figures from that datasheet.

| row | limit | worst figure | corner |
|---|---|---|---|
| enob | at least 8.8 bit | 9.259 bit | ss |
| dnl | at most 0.8 LSB | 0.3786 LSB | ff |
| inl | at most 1 LSB | 0.3536 LSB | tt |
| offset, 3 sigma of 40 samples | -25 to 25 mV | -2.317 to 2.756 mV | tt |
| supply_current | at most 3 uA | 0.9792 uA | ff |
| area | at most 80000 um2 | 73426 um2 | |
| carry | at most 0 decisions | 0 | every corner |
| settling | at most 0.5 LSB | 0.07081 LSB | ff |
| small_sensor_inl (own row), at 1.62 V | at most 1 LSB | 0.2564 LSB | ff |
| `vbuf` offset (own row), 3 sigma of 40 samples | -10 to 10 mV | -3.798 to 5.43 mV | tt |
| `vbuf` phase_margin_min (own row) | at least 45 deg | 62.99 deg | ff |
| front_supply, core, `vbuf` and bias (own row) | at most 3 uA | 2.551 uA | ff |
| front_supply, core, `vbuf_fc` and bias (own row) | at most 3 uA | 2.76 uA | ff |

The design notes of each block are in `doc/`.

| note | block |
|---|---|
| `doc/primitives.md` | the unit, the array, the transistor rows and rings, the gates and mirrors of release 0.1, their benches, crossings and ring check |
| `doc/comparator.md` | the comparator and its bench |
| `doc/cdac.md` | the split array and its bench |
| `doc/core.md` | the core, its views (LEF, symbol, test bench) and its benches |
| `doc/sar.md` | the sar bench and the converter study |
| `doc/verilog.md` | the behavioural Verilog model and the views configuration |
| `doc/vbuf.md` | the VCM buffer, its sizing, its dc, loop and kick benches on the core, their second routes and crossings, and its load on `vcm` |
| `doc/logic.md` | the logic cells, their layout style, their benches and the flip-flops' switched capacitance |
| `doc/vbuf_fc.md` | the folded-cascode VCM buffer, its load, hand sizing and sizing runs, its headroom, its dc, loop and kick figures, their second routes and crossings, and which buffer the converter takes |
| `doc/faults.md` | the planted faults and the listed misses |
| `doc/hand_analysis.md`, `doc/design_review.rst` | the hand analysis and the review of the plan |

## Sign-off

| configuration | design | contents |
|---|---|---|
| `signoff/primitives.toml` | primitives of release 0.1 | the nine cells, the array and unit benches, the characterisation benches, four faults |
| `signoff/cdc.toml` | converter core of release 0.2 | comparator and its input stage, converter array, `cdc_core` and its benches and faults, and the release 0.3 views of the core |
| `signoff/vbuf.toml` | VCM buffer of release 0.3 | `vbuf` and `cdc_core` in drc, lvs and pex, the dc bench with its rows `offset` and `supply`, the loop bench with `loop_gain`, `phase_margin` and `phase_margin_min` and the Miller-capacitor fault, the kick bench with `kick_settling` and `front_supply`, and the recorded rows that the datasheet compares with `vbuf_fc` (both phase margins, the unity-gain frequency and the area) |
| `signoff/views.toml` | hand-over views of release 0.3 | `cdc_core` again in drc, lvs, pex and lef, the row `model_code`, the Verilog model against the extracted core, and the datasheet held equal to the one just written. `make` runs it after the datasheet |
| `signoff/vbuf_fc.toml` | folded-cascode VCM buffer of release 0.4 | `vbuf_fc` and `cdc_core` in drc, lvs and pex, the dc, loop and kick benches of `vbuf` from copies of its decks with only the buffer's name changed, which `make` writes into `build/benches/vbuf_fc/`, the rows of `vbuf` and the own row `loop_gain_min`, and the fault `fc_compensation_removed` |
| `signoff/sar_logic.toml` | SAR logic of release 0.4 | the logic cells `ceral_logic_inverter`, `ceral_nand2`, `ceral_nor2`, `ceral_clock_gate`, `ceral_flop` and `ceral_flop_reset` in drc, lvs and pex, the gates bench with `truth_table`, the flop bench with `setup`, `reset` and the recorded delay, the flip-flops' and the clock gate's switched capacitance and the leakage, and `sar_logic` with its sequence and energy benches and the faults `sar_bits_swapped` and `flop_reset_open`, which stand in `signoff/pending` until issues 30 and 31 build them |
| `signoff/converter.toml` | converter `cdc` of release 0.4 | `cdc` in drc, lvs, pex and lef, its LEF held by `[[rebuilt]]`, and the conversion bench with the rows `conversion`, `converter_supply` and `reset_excursion` and the recorded area. `make` runs it after the views |
| `signoff/primitives_sg13g2.toml` | primitives of release 0.4 on SG13G2 | the unit, the array, the pair, the mirrors, the standard gate and the two rings on `ihp-sg13g2`, declared in `build/sg13g2/`, the benches of release 0.1 with the locked row `array_weights`, and the spacing, dummy-ring and guard-ring faults |

The corners and the specification rows are the locked files `signoff/*.limits.toml`, which you must never edit. Every cell, bench and fault of releases 0.1 to 0.4 is declared in its configuration with the path where it will live, so each missing file fails its check and holds one row of `signoff/pending` with its reason. The rows of release 0.4 name the issue that builds each item. Of release 0.4 `vbuf_fc` and the logic cells are drawn. `signoff/vbuf_fc.toml` passes, and the other three configurations of release 0.4 end SIGNOFF OPEN.

## Continuous integration

The comparator and the core take most of CI's time. `signoff run signoff/cdc.toml` runs the comparator's bench 43 times, the double-width fault's two entries 43 times more, and the core's settle bench again for the bit-7 fault and for the half-width switches. `make test` runs the tests on one worker a core, each test file on one worker, so `tests/test_carry.py` and `tests/test_carry_residue.py`, about 5 minutes each, set its floor on 8 cores.

The run of `.ci/run` on a clean clone of commit 7cb9add, held to 2 cores with `taskset -c 0,1` and with an empty HOME, took 49.6 minutes, while other jobs ran on the machine's other six cores. It declares all seven configurations. Of release 0.4 `vbuf_fc` and the logic cells are built, and the other three configurations end OPEN in seconds. Each step's share of that run is in this table, `make test` from pytest's own time and the sign-off runs from the times of the checks in their reports.

| step | time on 2 cores |
|---|---|
| `make test`, pytest alone, 655 passed and 5 listed misses | 981 s |
| `signoff run signoff/primitives.toml` | 80 s |
| `signoff run signoff/cdc.toml` | 1311 s (spec check 582 s with the small_sensor bench, faults check 672 s) |
| `signoff run signoff/vbuf.toml` | 173 s |
| `signoff run signoff/vbuf_fc.toml` | 204 s (spec check 145 s with the kick bench, faults check 34 s) |
| `signoff run signoff/sar_logic.toml` | 25 s (spec check 14 s) |
| `signoff run signoff/primitives_sg13g2.toml` | 10 s |
| `signoff run signoff/views.toml` | 331 s (spec check 123 s, faults check 180 s) |
| `signoff run signoff/converter.toml` | under 1 s |

The same run of commit d06bf7a, before the small_sensor bench, took 48.8 minutes, with `make test` at 1025 s and the cdc run at 1218 s (spec check 481 s). The run of commit 1083bf8, which put `vbuf_fc`'s kick bench on the extracted core, took 43.6 minutes in the same way, and that of commit 3f77913, before it, 43.0 minutes with `make test` at 893 s. The same run of commit d32027a, before `vbuf_fc` was drawn, took 39.7 minutes. The run of commit 37ae16b, before release 0.4 was declared, took 28.7 minutes on 2 cores with 548 tests, and its steps were not timed. Earlier 2-core runs timed `make test` at 563 s (commit 8891a6d) and the cdc faults check at 570 s (commit 81cd18c). The half-width switch fault of commit d32027a added one settle run a corner to the faults check and one test to `make test`, which did not account for the 288 s that `make test` grew then, and the cause was not traced. The 172 s that `make test` grew from commit 1083bf8 (853 s) to d06bf7a is more than the logic's new test files take on their own, 23 s on one core with the clock gate's tests of the next commit, and the other jobs on the machine may account for the rest, which was not traced. Release 0.4's benches on the extracted logic and converter will add to this time, which must stay under 60 minutes on 2 cores, so the logic's benches keep their cases in one run a corner (the design review, V4).

## Tests

`make test` runs these, and each reports what it runs. Each test's lines print below its result when it ends, also from a parallel worker.

| file | what it covers |
|---|---|
| `tests/test_generators.py` | every illegal parameter set is refused and writes nothing, the common-centroid placement, the netlist's device count |
| `tests/test_array_weights.py` | the bench on planted cases in `tests/cases/` (one group 3 percent heavy, first and last, just past and just inside the limit, two heavy groups in both orders, missing and garbled netlists), and the unit weight against the kit's formula at tt, ss and ff |
| `tests/test_transistor_generators.py` | the refusals of the pair, mirror, gate and ring generators, their netlists' devices, and the order of units in pairs and mirrors |
| `tests/test_rings.py` | the ring check on small layouts built by `tests/cases/rings/make_cases.py` (each rule passing and failing, faults in the first and in the second array or group, unreadable inputs) |
| `tests/test_characterisation.py` | the gate's on-resistance and the mirrors' ratio against single kit devices at tt, ss and ff, a 1:3 mirror, an unequal pair and a standard gate with one pfet finger cut, planted in `tests/cases/characterisation/`, and a missing netlist |
| `tests/test_faults.py` | the patches say that they are deliberate test bugs, and the spacing cut breaks the capm spacing |
| `tests/test_split_array.py` | the split array generator's refusals, its netlist's devices and ports for the converter's table and both fault tables, the layout against its own netlist after extraction, the labels, and the placement of each half |
| `tests/test_cdac_weights.py` | the array bench on planted cases in `tests/cases/cdac/` (just past and just inside each of the three limits, a Cs short of the unit, two carry errors in both orders, 0.25 LSB on every upper group, missing and garbled netlists), the extracted array against a charge solution of its own capacitors and against Cu Cs / (Cs + 31 Cu + p), and the schematic's unit against the kit's formula at tt, ss and ff |
| `tests/test_core_benches.py` | the settle and power benches on planted copies of the core's topology (an s2 switch just past and just inside the settling limit, a slow reset on either side, a planted leak against its hand drift, an open driver, missing and garbled inputs), and the power figure against the charge balance |
| `tests/test_core_generators.py` | the inverter generator's refusals and netlist, the core generator's refusal without its parts, the buffer generator's refusal of a bad name, each bit's driver against its group, and the frame that the core reads from a driver against the row geometry and with a missing label |
| `tests/test_convert.py` | the conversion bench on the core's schematic either side of two transitions that the carry bench predicts, and a garbled plant and a missing netlist |
| `tests/test_small_sensor.py` | the small-sensor bench on stand-ins from `tests/cases/small_sensor/` (a straight line, the worse deviation at 0.3 pF and at 1 pF, an INL of 1.02 and 0.98 LSB, values of seven decimals up to 1012 LSB, a residue of 3.9 LSB above a code of 0 and a step of 2 uV), and a residue of 4.1 LSB, a step of 0.5 uV, a stand-in without `topx` and a garbled one, each of which must fail |
| `tests/test_sar_bench.py` | the sar bench at tt on the extracted core against the cdac bench's weights within 0.01 units, the loop's code on the bench's record against a transistor-level conversion of the extracted core at 5 pF after the offset at 1 pF (193 and 703 on both sides), and a missing netlist, a garbled netlist and a renamed bit node, each of which must fail |
| `tests/test_carry.py` | the carry bench on the core's schematic (the core as drawn, 10 fF more on each pin against its hand shift, bit 7 one LSB heavy, 0.35 and 0.15 LSB heavy either side of the quarter-LSB trials, transitions below and above 0 to 6 pF and a carry below 0 pF, a garbled plant and a missing netlist) |
| `tests/test_carry_residue.py` | the residue variant of the carry bench: its copy of the carry bench's circuit and searches, its generator's refusal of another deck, a missing deck and a wrong call, the core's residues on the schematic inside the quarter-LSB trials, bit 7 one LSB heavy moving its two carries up by 1 LSB and no other, bit 7 three LSB heavy outside the bisection's bracket, a garbled plant and a missing netlist |
| `tests/test_views.py` | the symbol's pins, their order and directions against the subcircuit and the committed LEF, a swapped, a missing and a turned pin planted in each view from `tests/cases/views/`, and a garbled or missing view, each of which must fail |
| `tests/test_tb_cdc_core.py` | the netlisted test bench at tt at 0.7 and 5.3 pF against `benches/convert.sp` on the same core, and a bench without its array or without its printed code, each of which must fail |
| `tests/test_verilog.py` | the model's codes at nine sensor values at tt, ss and ff against `analysis/cdc_model.py` with the same weights, from the records of one named run in `tests/cases/verilog/`, the SAR sequence read edge by edge from a VCD (15,375 ns from the sampled start to done), a reset in idle and in bit 5's cycle, a start during the return and during a conversion, which must be ignored, each misuse just past its limit and none just inside or on a clean conversion, the parameter generator's refusals, a missing parameter or header, a garbled sensor line, and Verilator's lint |
| `tests/test_datasheet.py` | the datasheet generator on the small tree of `tests/cases/datasheet/` (the expected lines, the same datasheet twice, the figure of merit at each corner against a hand calculation from the current, supply and ENOB, the two buffers' table cell by cell against figures planted unequal by buffer and corner, a row held at 1.62 V printed with that condition and its own value at each corner), a buffer row missing from either run, a unit that differs in either run, and a missing table, a missing row, a garbled value, an unknown corner with and without a condition, a missing picture, crossing record or version and a short linearity table, each of which must fail |
| `tests/test_vbuf.py` | the buffer's dc bench on stand-ins 5 mV above and below their input (its sense and scale), a garbled, a wrong and a missing netlist, each of which must fail, each buffer's symbol against its schematic's ports, each buffer's supply against the bias times the mirror ratios, and `vbuf`'s offset sigma over 40 samples against Pelgrom's law from the release 0.1 pair and PMOS mirror |
| `tests/test_vbuf_loop.py` | the loop bench on planted two-pole loops of 45.69 and 44.75 degrees from `tests/cases/vbuf_loop/`, a loop that never reaches 0 dB, a garbled and a missing stand-in, each of which must fail, and on the schematics of both buffers the gain against an open-loop sweep, the margin against a step's overshoot and against a second-order fit to the whole step, and the unity-gain frequency against gm1/(2 pi Cc). The fit is checked on planted steps and refuses an empty or garbled record. `vbuf_fc`'s overshoot case is a listed miss, since its step does not overshoot |
| `tests/test_vbuf_kick.py` | the kick bench on stand-ins from `tests/cases/vbuf_kick/` that step `out` by 0.51 and -0.49 LSB and draw known currents (against the hand LSB and the sum of the currents), a core that keeps or drops every trial (1023 and 0), a garbled and a missing stand-in, each of which must fail, and the code through each buffer, `vbuf` and `vbuf_fc`, against the conversion bench with the ideal source at 6 and 3 pF, where 6 pF is a listed miss for both, since it lies 0.013 LSB above a transition, inside the kick error |
| `tests/test_vcm_load.py` | the load variant of the power bench: its copy of the power bench's circuit, the capacitance with s1 closed on the schematic at tt against both arrays by hand, and the generator's refusals and a missing netlist. The conductance bench at ff against an AC admittance, and a missing netlist |
| `tests/test_buffer_variant.py` | the writer of `vbuf_fc`'s decks: a stand-in deck with two buffers, the decks that `make` wrote against `vbuf`'s, and a deck without a buffer, one with `vbuf` inside an instance line, a missing deck and a bad cell name, each of which must fail |
| `tests/test_logic_generators.py` | the logic cell and row generators' refusals (a pfet of 0.245 um, an nfet of 0.145 um, fingers of 0.565 um, a ring of 0.405 um, unknown stages, wrong net counts, rail and reserved net names, a stage on its own input, two plain stages on one net, undriven nets, bad ports and names, a row of one cell or of a cell not drawn), each of which must write nothing, legal cells at the smallest sizes with their port labels, and one tap height for every built logic cell |
| `tests/test_logic_gates.py` | the truth-table bench on stand-ins from `tests/cases/logic_gates/` (all correct, and one, three and four planted wrong samples each counted against its own cell), a garbled and a missing stand-in, each of which must fail, and the schematics at tt |
| `tests/test_flop.py` | the flop bench on stand-ins from `tests/cases/flop/` (planted delays, setups, charges and static currents, a setup of 25.1 ns past the row and 24.9 ns inside it, q rising slower than falling and the reverse, a reset that does nothing, a clock gate that ignores en), a garbled and a missing stand-in, a garbled and a missing clock gate and setups outside the search's bounds, each of which must fail, and on the schematics at tt the reset, the setup, the leakages, q's rising delay against a hand sum of its four stages and the clock gate's charge with en low against a hand count of its clock node |
| `tests/test_sizing.py` | the unit against the kit's formula and the plan, the choice of 10.8 um with 1 pF on each sensor pin, the failure of 10.7 um and of the old 10.4 um unit, 5.9 pF below 1023 at ff, the LSB voltages, equation (4) against the split form and an ideal capacitor network, and missing or garbled kit files |
| `tests/test_sar.py` | an ideal quantiser (ENOB 9.9 to 10.0), the first decision against the threshold, the review's planted cases (1.3 LSB at code 511, offset headroom, drift edge, both array faults), worst-value picks in both orders, the older MIM figure against the default by about their ratio, a negative `mid` coupling, the codes, transitions and spectrum kept for the datasheet against a second reading of the codes, and a missing folder for them, and bad inputs |
| `tests/test_sar_shares.py` | each cause of the DNL budget alone at its design rule stays within its share |
| `tests/test_comparator.py` | the comparator bench at tt, ss and ff on the schematic, the searched offset against a slow input ramp at one mismatch sample, planted offsets of 39 and 41 mV either side, planted offsets of 1.21 and 1.29 mV of both signs just inside and just past the row `systematic_offset`, the noise against the StrongARM hand formula, the S-curve of `benches/comparator_scurve.sp` on a planted 1 mV rms trrandom source, a slow latch side on either output, and a missing netlist, a garbled figure, no transition and a zero planted noise, each of which must fail |

### Listed misses

A case that fails is kept as a strict expected failure, so pytest reports it as `XFAIL` and CI still passes. If such a case starts to pass, pytest fails it, and its row below is removed.

| test | what it misses |
|---|---|
| `tests/test_characterisation.py::test_pfet_cut_at_vcm` | the standard gate with one of its four pfet fingers cut. At VCM the nfet carries most of the current, so `ron_std_ohm` moves by only 0.13 percent at tt, inside the test's 1 percent. `test_pfet_cut_near_vdd` catches the same cut in `ron_std_high_ohm`, which moves by 33 percent |
| `tests/test_comparator.py::test_noise_against_hand_formula` | the bench's noise at tt on the schematic is 165.1 uV, 1.59 times the hand formula 4 k T gamma / (g_m T_int) with gamma = 2/3 (103.7 uV), past the test's factor of 1.5. The kit's nfet_01v8 uses tnoimod = 1, and its drain thermal noise alone stands for a gamma of about 1.56 (`doc/hand_analysis.md`, Comparator noise) |
| `tests/test_vbuf_kick.py::test_code_against_ideal_source[vbuf-6p]` and `[vbuf_fc-6p]` | on the schematics at tt the conversion bench with the ideal source gives 869 at 6 pF, which lies about 0.013 LSB above its 868 to 869 transition, and each buffer's kick error of -0.07 to -0.10 LSB, inside the stretch row's 0.5 LSB, takes the code to 868. At 3 pF both buffers give the ideal 467 |

## Repository

| path | contents |
|---|---|
| `layout/` | the package `ceral/` (`ceral.tcl` loads `common.tcl`, `mim.tcl`, `mos.tcl`, `rings.tcl`, `comparator.tcl`, `split.tcl`, `core.tcl`, `buffer.tcl`, `folded.tcl` and `logic.tcl`), one script per signed-off cell, and `cdc_core_lef.tcl`, which writes the core's abstract |
| `xschem/` | the schematics of the comparator, its input stage, the core, both buffers and the logic cells, their symbols, the symbols of the generator-netlisted cells, the core's test bench `tb_cdc_core.sch`, and `xschemrc` |
| `lef/` | the core's abstract, written by `make` and committed |
| `analysis/` | sizing, behavioural model, SAR loop |
| `benches/` | ngspice decks, the S-curve deck that only the tests run, the variant generators `carry_residue.tcl` (the carry bench's bisecting variant) and `vcm_load.tcl` (the power bench's load variant) with their helpers in `variant.tcl`, and the sar and model_code commands |
| `verilog/` | the behavioural model `cdc_core.v`, the clocked SAR sequencer `cdc.v` (`clk`, `rst_n`, `start`), the test bench `tb_cdc.v` and the parameter generator `cdc_params.tcl` |
| `checks/` | the ring check |
| `signoff/` | one configuration per design, the locked limits, `pending` |
| `requirements.txt` | the Python packages that `make setup` installs |
| `doc/` | the design notes, `design_review.rst`, `hand_analysis.md`, the datasheet and its plots in `datasheet/`, the generator `datasheet.tcl`, `layout_picture.py` and `crossings.csv`, the record of the crossing runs |
| `tests/` | the tests, `cases/` (inputs the project writes), `faults/` (patches) |

Built files go to `build/`. GDS, waveforms and extraction output are never committed.
