# Converter core

## The core

`ceral::cdc_core` (in `layout/ceral/core.tcl`) reads the signed-off GDS of `cdac`, `comparator`, `ceral_inverter` and the four sized drivers and places them. The two arrays sit side by side, X mirrored, so both top exits face the axis at the same distance, and `topx` and `topy` reach the comparator's inputs along mirrored met4 straps. On each side of the comparator a switch block holds the reset gate (`top` to `vcm`, lvt, 4 fingers of 1/0.5 um a device, with standard pfets on Y), the s2 gate (sensor pin to `top`, lvt, the same size), the precharge gate (`cxp` to `vref` or `cxn` to `vss`, standard devices of the same size) and the two control inverters for `s1` and `s2`. Its devices are drawn as strips in a p-tap block and an n-well block and routed to met2 columns, as in the comparator. The shared nets run on met3 rails above everything. Under each array one driver per bit sits at the gap between two array columns, and its output rises in met2 to the bit's bus, which reaches every gap of its half. The drivers hang from one top edge, so the taller ones reach further down. X is driven from `b`, Y from a row of inverters of `b`, and both drivers run from `vref`. The `b` inputs run in met1 across the bottom, and met4 straps at both edges carry `vss`, `vdd` and `vref` between the rails. `xschem/cdc_core.sch` is the LVS reference, with the generators' netlists of the array, the gates and the inverter appended by `make`.

Y's reset pfets are standard because `topy` can rise above vdd while they are off. With a small sensor and no pin strays, the MSB trial lifts `topy` by about 0.48 VREF, which at 1.62 V is about 65 mV above vdd, and the pfets' gates sit at vdd. `topx` stays about 0.5 V under vdd while s1 is open, at most 1.11 V at 6 pF, ff, 85 C and 1.62 V with no strays in a run of the small_sensor deck outside CI. In the reset it settles to VCM from above, where only X's lvt pfets conduct well at ss, -40 C and 1.62 V. Y's reset settles from below, through its lvt nfets.

Each upper driver is sized with its group, so bits 9 to 5 switch with one time constant. The lower drivers reach `top` only through Cs and are one unit each. A unit is the inverter `ceral_inverter`, an nfet of 1/0.15 um and two pfet fingers of 1/0.25 um. The sized drivers come from the same generator (`layout/inverter.tcl`) with two nfet and four pfet fingers of g/2 um for a group of g units, so each keeps the unit's width and fits its gap.

| cell | bits | group (units) | nfet | pfet |
|---|---|---|---|---|
| `ceral_driver16` | 9 | 16 | 2 x 8/0.15 um | 4 x 8/0.25 um |
| `ceral_driver8` | 8 | 8 | 2 x 4/0.15 um | 4 x 4/0.25 um |
| `ceral_driver4` | 7 | 4 | 2 x 2/0.15 um | 4 x 2/0.25 um |
| `ceral_driver2` | 6 | 2 | 2 x 1/0.15 um | 4 x 1/0.25 um |
| `ceral_inverter` | 5 to 0, the Y inverters of `b`, the `s1` and `s2` inverters | 1 | 1 x 1/0.15 um | 2 x 1/0.25 um |

With one unit inverter on every bit, as first drawn, the carry bench on the schematic counted 3 wrong decisions at every corner. The comparator's clock edge kicks both top plates, and each array's bottom plates absorb the kick through their drivers. A 4 pF group behind one unit recovers far more slowly than a one-unit group behind the same inverter, and the X plates of a 1 are held by the PMOS while the Y plates are held by the NMOS. The offset then follows the bit pattern and not the code, and the carries 127 to 128, 191 to 192 and 255 to 256 fell 0.47 to 0.85 LSB off the line through the two reference offsets. Ideal drivers gave no wrong decision, and ten times wider unit drivers still gave one at ss. Runs outside the repository on copies of the schematic netlist, with a copy of the carry bench that bisects each carry, put the largest carry residue at 0.85 LSB at ss with unit drivers, 0.11 LSB with every group sized, 0.11 LSB with the upper groups sized and the lower ones at one unit, and 0.10 LSB with the drawn cells (0.002 to 0.046 LSB at tt). On the extracted core the same bisection, now `make carry-residue` (The core's benches), gives at most 0.099 LSB at tt, ss and ff.

| pin | layer | place |
|---|---|---|
| vss, vdd, vref, vcm, s1, s2 | met3 | west end of the rails at the top |
| cxp, cxn | met2 | top of the switch blocks' pin columns |
| clk, outp, outn | met2 | top of the comparator's columns |
| b9 to b0 | met1 | west end of the tracks at the bottom |

From `signoff run signoff/cdc.toml --only drc,lvs,pex` on this layout, DRC is clean, LVS matches 462 devices and 21 ports, and the ring check reports 0 findings on the core and on each driver. The cell is 296.6 by 247.6 um, and `signoff` measures 73,426 um2 of bounding box against the row's 80,000 um2. The space above the arrays beside the comparator is empty. Moving the comparator and the switch blocks into a wider gap between the arrays should shrink the cell, which was not tried.

## Views of the core

| view | file | made by | held by |
|---|---|---|---|
| symbol | `xschem/cdc_core.sym` | drawn | `tests/test_views.py`, against the subcircuit and the LEF |
| abstract | `lef/cdc_core.lef` | `make` writes `build/lef/cdc_core.lef` with `layout/cdc_core_lef.tcl`, and you copy it | `signoff`'s lef check, the port-order item of LVS, and a `[[rebuilt]]` entry of `signoff/cdc.toml` |
| test bench | `xschem/tb_cdc_core.sch` | drawn | `tests/test_tb_cdc_core.py`, against `benches/convert.sp` |

The abstract comes from Magic's `lef write -hide` on the signed-off GDS. The cell is one obstruction on every layer, and each pin is the part of its net's metal that reaches out of it, at the west end of the rails for the supplies, `vcm`, `s1` and `s2`, at the west end of the bottom tracks for `b9` to `b0`, and at the top of the met2 columns for `cxp`, `cxn`, `clk`, `outp` and `outn`. The script takes the pins' order and directions from the symbol, checks the GDS's ports against it, and marks `vdd` and `vref` as power, `vss` as ground and `vcm`, `cxp` and `cxn` as analog. When the layout changes, run `make` and copy `build/lef/cdc_core.lef` to `lef/cdc_core.lef`. `signoff run signoff/cdc.toml` then finds 21 pins in the subcircuit's order, a size of 296.6 by 247.56 um and no metal outside a pin or the obstruction.

To run one conversion, build with `make layouts`, then open the bench from the project's root with `xschem --rcfile xschem/xschemrc xschem/tb_cdc_core.sch`. Set `cx` in the parameters block, and netlist and simulate from xschem's menu. The bench places the core from its symbol, feeds it from `vdd` at 1.8 V and `vcm` at 0.9 V, puts 1 pF from each sensor pin to `vss` and the sensor between them, and drives `s1`, `s2`, `clk` and the bits with the ideal logic of `benches/convert.sp`. It includes the kit's tt models and the generated cells from `build/netlist/`, and ngspice prints the code. `make` netlists it in batch into `build/netlist/tb_cdc_core.spice`. In `tests/test_tb_cdc_core.py` at tt on the core's schematic, 0.7 pF gives 160 and 5.3 pF gives 775, the same codes as `benches/convert.sp`. The bench's own 3 pF gives 467, in a run of the netlist outside the tests.

## The core's benches

Each bench but small_sensor places 1 pF from `cxp` and from `cxn` to `vss`. Each puts the sensor between the pins and drives `s1`, `s2`, `b9` to `b0` and `clk` from sources with the plan's timing.

| bench | deck | what it prints | row |
|---|---|---|---|
| settle | `benches/settle.sp` | `error_lsb`, eight settling errors as magnitudes in LSB at the decision instant (MSB and bit 4 at 3 pF, at the model's 511 to 512 transition and at 6 pF, and the reset residue after conversions ending at 1023 and at 0), `rail_excursion_v` over the return to sampling at 6 pF, and `drift_v_per_bit`, the leakage drift of V(topx) - V(topy) per bit cycle with the clock held low | `settling`, at most 0.5 LSB, and `return_excursion`, at most 0.3 V |
| power | `benches/power.sp` | `supply_ua`, the mean current from vdd, vref and vcm over the second of two 100 us periods at 3 pF, every bit tried and rejected bits switched back | `supply_current`, at most 3 uA |
| carry | `benches/carry.sp` | `wrong_decisions`, the decisions a quarter LSB either side of the carries 95 to 96, 127 to 128, 191 to 192, 255 to 256 and 511 to 512 that disagree with the model corrected by the line through the offsets of the reference transitions 100 to 101 and 600 to 601, each found by halving 0 to 6 pF 16 times | `carry`, at most 0 |
| small_sensor | `benches/small_sensor.sp` | `inl_lsb`, the larger deviation at 0.3 and 1 pF from the line through the values at 0 and 6 pF, with no pin strays. Each value is the code of bits 9 to 1 plus the fraction that the top plates' difference gives over the last trial | `small_sensor_inl`, at most 1 LSB, at 1.62 V at every corner |
| convert | `benches/convert.sp` | `code`, one whole conversion at the given Cx, each bit tried for a microsecond, the clock high from 0.5 to 0.75 us of each cycle and the decision kept by the bench's ideal logic | none, a second simulation against the carry bench |

`tests/test_convert.py` runs the conversion at tt on the core's schematic a quarter LSB either side of the transitions 600 to 601 and 511 to 512 that the carry bench's offset line predicts, and gets 600 and 601, and 511 and 512. A conversion takes about 12 s on the schematic. On the extracted core at tt, in a run outside the tests, 4.1979 and 4.2016 pF (the carry bench's 4.19975 pF less and more a quarter LSB) converted to 600 and 601 in about 20 s each.

`benches/small_sensor.sp` leaves the sensor pins bare, which the datasheet allows, since with no strays a small sensor swings the top plates furthest. Each conversion's value is the code of bits 9 to 1 plus the fraction at which the top plates' difference, which moves by one bit-0 step over the last trial, would cross zero. The bench stops when that step is under 1 uV or when the fraction lies more than 2 LSB outside the 2 LSB that bits 9 to 1 leave. The line's slope checks the reading. It is 127.53, 113.01 and 144.86 codes a pF at tt, ss and ff, against 32/Cu of 127.7, 113.3 and 145.0 from the settle bench's Cu below. `tests/test_small_sensor.py` runs the deck on behavioural stand-ins.

The carry model's LSB is Cu/32 with Cu from the kit's formula, and a transition from code - 1 to code lies where Cu/32 times the code equals Cx + (Cpp + Cpn)/4. The bench stops with `no_transition_found` when a reference transition or a carry's trials fall outside 0 to 6 pF. Its tolerance is reltol 1e-5, since at 1e-3 decisions 0.05 LSB apart in Cx were not monotonic.

Every deck starts `midx` and `midy` at VCM with `.ic`. They reach capacitors only, so the operating point has no DC solution for them, and without a start ngspice fell back to a transient from zero, which `signoff` noted on the power, carry and settle benches. That transient also left the comparator's tail node at 0.91 V at tt, where its DC value is 0.69 V, and the settle bench's first conversion followed it. The capacitors are linear, so the start value itself moves no figure. In runs outside CI, 1.5 V and 0.3 V in place of 0.9 V changed no carry decision, the supply by under 0.5 percent and each settling error by under 0.005 LSB at tt, ss and ff.

Against the transient start, the reset residues grew from 0.0005 to 0.015 LSB to 0.023 to 0.071 LSB. They compare later conversions with the first, which now follows the comparator's DC state. A clocked converter does not return to that state within one sampling phase, so the residues now hold that difference too, which was not separated further. The MSB errors at 6 pF fell from 0.07 to 0.08 LSB to 0.03 to 0.04 LSB, the drift per bit at tt fell from 1.9e-7 to 1.1e-7 V, and the supply moved by under 0.4 percent. The carry figures did not move.

Figures from `signoff run signoff/cdc.toml` on the extracted core, with the mid nodes started at VCM. The small_sensor row runs at 1.62 V at every corner.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| settle.error_lsb, worst of eight | 0.051 | 0.059 | 0.071 | at most 0.5 |
| settle.rail_excursion_v | 0.197 | 0.073 | 0.197 | at most 0.3 |
| settle.drift_v_per_bit | 1.1e-7 | 5.7e-8 | 1.4e-6 | recorded for the sar bench |
| power.supply_ua | 0.649 | 0.574 | 0.979 | at most 3 |
| carry.wrong_decisions | 0 | 0 | 0 | at most 0 |
| carry.offset_100_101_lsb | 2.77 | 2.65 | 2.98 | none |
| carry.offset_600_601_lsb | 26.1 | 23.1 | 29.7 | none |
| small_sensor.inl_lsb, at 1.62 V | 0.169 | 0.204 | 0.256 | at most 1 |
| cdc_core.area_um2 | 73,426 | | | at most 80,000 |

The settle bench's LSB voltage also gives the top-plate parasitic that the sizing takes as 0.3 pF. The LSB is 2 (Cu/32) VREF / ((31 + 31/32) Cu + C_p + 1 pF + 2 Cx), so its inverse is a straight line in Cx. From `lsb_at_3pf_mv` and `lsb_at_6pf_mv` of `signoff sim signoff/cdc.toml settle` at each corner, solved outside the repository, the line's slope gives Cu as 250.5, 282.4 and 220.7 fF at tt, ss and ff (the array bench measures 250.97, 283.21 and 220.90 fF), and its intercept gives C_p as 0.258, 0.234 and 0.280 pF on each top plate. That holds the comparator with `clk` low, the switches and the wiring, and lies inside the sizing's 0.3 pF. The comparator's larger input capacitance with `clk` high (262 to 275 fF, in `doc/comparator.md`) is not in this figure, and its effect at the decision was not separated.

The reference offsets grow with the code because the extracted unit is about 4.7 percent above the kit's formula that the model uses, and the line through them takes that out.

`make carry-residue` shows how far each carry lies inside the carry bench's trials. `benches/carry_residue.tcl` writes a copy of `benches/carry.sp` into `build/residue/` whose trials are replaced by a bisection of each carry, from 2 LSB either side of the corrected prediction down to 0.002 LSB, and `signoff sim` runs it on the extracted core at tt, ss and ff. It prints each residue, the transition less the prediction, in LSB, positive when the transition lies above it. The carry bench counts a wrong decision when a residue passes 0.25 LSB. The run takes about 4 minutes on 3 cores.

| carry | tt | ss | ff |
|---|---|---|---|
| 95 to 96 | -0.038 | -0.034 | -0.044 |
| 127 to 128 | -0.015 | -0.001 | -0.026 |
| 191 to 192 | -0.001 | +0.025 | -0.020 |
| 255 to 256 | -0.067 | -0.025 | -0.099 |
| 511 to 512 | +0.025 | +0.036 | +0.012 |

The return excursion grew from 0.005, 0.005 and 0.032 V with unit drivers to the figures above. The MSB driver now switches in about a nanosecond, far faster than the reset gate, so the top plate takes the whole step. On the Y side the other bits' plates are held high by their PMOS, which give way during that edge, so `topy` falls 1.1 V from VCM to -0.20 V at tt, where the plan's hand figure is 0.78 to 0.95 V. `topx` rises by 0.7 V. Both top plates were within 8 mV of VCM when the MSB cleared, in a run of the bench's 6 pF case outside CI, so an earlier reset would not help.

The settle and small_sensor benches were run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners, each crossing at its own supply.

| crossing | settle.error_lsb, worst | settle.rail_excursion_v | small_sensor.inl_lsb |
|---|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | 0.067 | 0.023 | 0.239 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | 0.072 | 0.050 | 0.256 |
| slow with low R and C (ss, 1.62 V, -40 C) | 0.076 | 0.141 | 0.222 |
| fast with high R and C (ff, 1.98 V, 85 C) | 0.054 | 0.229 | 0.202 |

The small_sensor deck was also run outside CI on copies of its extracted decks at tt, at ss and at ff each with high and with low R and C, at 1.62 and 1.98 V, -40 and 85 C, and with 0, 0.25 and 0.5 pF from each pin to vss, 60 runs in all. The INL was at most 0.267 LSB, with no strays at ss, low R and C, 1.62 V and 85 C. With 0.25 pF it was at most 0.195 LSB, and with 0.5 pF at most 0.122 LSB.

`tests/test_core_benches.py` runs both decks on a copy of the core's topology in `tests/cases/core/` and compares the power figure at tt with the study's charge balance plus the comparator's energy (0.555 against 0.528 uA), within 20 percent. That copy keeps one unit inverter on every bit, as the core was first drawn, and its resistors were tuned on it. The settling errors of a few hundredths of an LSB are near the simulator's floor. `tests/test_carry.py` runs the carry deck at tt on the core's schematic from `build/netlist`, with elements from `tests/cases/carry/` planted inside a copy.
