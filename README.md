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
| ceral_tgate_lvt | `ceral::tgate` | `layout/tgate_lvt.tcl` | the same in the lvt devices, for the reset and s2 switches |
| ceral_ptap_ring | `ceral::ptap_ring` | `layout/ptap_ring.tcl` | p-tap ring, 5 by 5 um inside, 0.5 um wide |
| ceral_nwell_ring | `ceral::nwell_ring` | `layout/nwell_ring.tcl` | n-tap ring in n-well, 5 by 5 um inside, 0.5 um wide |
| comparator | `ceral::comparator` | `layout/comparator.tcl` | the converter's StrongARM comparator with its SR latch |
| comparator_stage | `ceral::comparator_stage` | `layout/comparator_stage.tcl` | the comparator's tail and input pair alone, for the noise bench |
| ceral_inverter | `ceral::inverter` | `layout/inverter.tcl` | nfet_01v8 of 1/0.15 um and two pfet_01v8 fingers of 1/0.25 um, each row in its own ring, the lower bit drivers, the Y inverters of `b` and the switch controls |
| ceral_driver2, 4, 8, 16 | `ceral::inverter` | `layout/inverter.tcl` | the drivers of the upper groups of 2, 4, 8 and 16 units, two nfet_01v8 and four pfet_01v8 fingers of g/2 um (L 0.15 and 0.25 um) |
| cdc_core | `ceral::cdc_core` | `layout/cdc_core.tcl` | the converter core laid out whole from the cells above and `xschem/cdc_core.sch` |
| cdac | `ceral::split_array` | `layout/cdac.tcl` | the converter's split array, upper and lower halves of 16, 8, 4, 2 and 1 units and Cs of one unit, common-centroid, inside a ring of dummy units |

### Ports

| cell | port | layer | description |
|---|---|---|---|
| ceral_mim_unit | top | met4 | top plate (capm) |
| ceral_mim_unit | bot | met3 | bottom plate |
| ceral_cap_array5 | top | met4 | common top plate of every active unit |
| ceral_cap_array5 | bot0 to bot5 | met3 | bottom plate of each group, in the order of the group list |
| ceral_cap_array5 | vss | met4 | both plates of every dummy unit |
| ceral_pair_n | d1, d2, g1, g2, s, body | met1 | drains and gates of the two sides, common source, the ring |
| ceral_mirror_n, ceral_mirror_p | ref, out, s, body | met1 | reference (drain and every gate), output, source, the ring |
| ceral_tgate, ceral_tgate_lvt | a, b, en, enb, vdd, vss | met1 | the switched pair, nfet and pfet gates, n-well ring, p-tap ring |
| ceral_ptap_ring, ceral_nwell_ring | tap | met1 | the ring |
| comparator | inp, inn | met2 | inputs, on `topx` and `topy` in the core, at VCM |
| comparator | clk | met2 | clock, reset while low, evaluates on the rising edge |
| comparator | outp, outn | met2 | decision, outp high when inp is above inn, held until the next evaluation |
| comparator | vdd, vss | met2 | supply, the n-well rings and the p-tap rings |
| comparator_stage | inp, inn, clk, p, q, vss | met2 | inputs, tail gate, drains of the input pair, ground |
| cdac | top | met4 | top plates of the upper half and bottom plate of Cs, leaving the ring to the north (`topx` or `topy` in the core) |
| cdac | mid | met4 | top plates of the lower half and of Cs, labelled on its bus inside the ring, for the benches |
| cdac | bot9 to bot5 | met3 | bottom plates of the upper groups of 16, 8, 4, 2 and 1 units |
| cdac | bot4 to bot0 | met3 | bottom plates of the lower groups of 16, 8, 4, 2 and 1 units |
| cdac | vss | met4 | both plates of every dummy unit |

### The array

The active units sit on a grid whose sites pair up by point reflection through the array centre. A group of two or more units takes whole pairs, so its centroid is the centre. An odd group of three or more takes the centre site, which only an odd by odd grid has. Single units share the innermost pairs, as the two least significant units of a binary array do. Pairs are dealt out by largest deficit, so each group spans every distance from the centre.

The top plates are strapped in met4 along each column, over the units only, and join a met4 bus between the last active row and the north ring. Each unit's bottom plate reaches its group's met2 wire through a met3 tab into the channel east of its column. The wires run south through the channel to one met3 bus per group below the ring. Bottom-plate wiring is never under the top-plate straps, because that coupling would add to a group's weight. The channel is widened by one wire pitch for each group present in the column, and keeps the capm.11 spacing to the next column.

The generator stops with a message beginning `ceral:` and writes no file when a side is under the capm minimum of 1.0 um or off the 0.005 um grid, a group has fewer than one unit or a count is not a whole number, the ring width is not a whole number of at least 1, the column count does not divide the total, or the groups cannot be placed common-centroid.

### The split array

`ceral::split_array` draws the converter's array `cdac` from the group table in `layout/cdac.tcl`, which the layout and the netlist both read. The table gives the upper groups, the lower groups and the units of Cs. The core holds X and Y as two instances of this one cell. Two instances keep each array's `mid` inside its own ring, far from the other array's top plate, and one cell serves both arrays, so LVS and the bench sign it off once.

The upper and lower halves are two grids of 4 columns by 8 rows, side by side. A column of dummy units stands between them, and one ring of dummy units goes round both, so the cell has 11 by 10 sites at a pitch of 12.3 by 12.8 um. Each half is placed common-centroid by point-mirrored pairs of sites and has no centre site. The lower half holds its 31 units and Cs. The upper half holds its 31 units and a spare unit with both plates on `top`. Cs and the spare take the top-row site beside the separator. Each half's single unit takes the mirrored site in the bottom row, so no bit wire runs under Cs or the spare.

- The upper straps (`top`) and the lower straps (`mid`) are never neighbours, because 1 fF between `mid` and `top` moves the lower half by 0.16 LSB. The separator's met4 band runs between them.
- Each unit reaches its bit wire through a short met3 tab into the row gap below it. The met2 bit wires run south under the plates of their own column, which shield them from the met4 straps, to one met3 bus per bit below the ring. Met3 that is not part of a plate must keep 1.34 um from every capm (capm.11), so the tabs are plate extensions and all other met3 lies outside the array.
- Cs has its top plate under a `mid` strap like every lower unit. Its bottom plate is tapped north onto a met2 wire that runs under the north ring and west to the `top` exit, where a via stack joins the two. The spare is shorted to its strap by a via3 on a tab.
- The straps reach as far south of the array as the bus reaches north, so the bottom row sees the same strap ends as the top row. In a draft that stopped the straps 0.1 um past the bottom row, each unit there weighed 0.3 fF less after extraction.

A first draft ran the bit wires beside the straps, as `ceral_cap_array5` does, and wired Cs and the spare to `top` through the same channels. On its extracted netlist, evaluated outside the repository, the MSB's carry error was 1.45 LSB. A wire beside a strap couples to `top` by its length and not by its group's units, and the channel wires of `top` ran beside bit wires. With the wires under the plates the same evaluation gave 0.12 LSB, and the bench agrees.

The generator stops with a message beginning `ceral:` and writes no file when the cell name or the side is illegal, the column count is odd or not a whole number, Cs or a group has fewer than one unit or is not a whole number, a half has no group, the halves have different numbers of groups, or the unit is too narrow to hold its column's wire slots under its strap (2.92 um for the converter's table).

### The core

`ceral::cdc_core` (in `layout/ceral/core.tcl`) reads the signed-off GDS of `cdac`, `comparator`, `ceral_inverter` and the four sized drivers and places them. The two arrays sit side by side, X mirrored, so both top exits face the axis at the same distance, and `topx` and `topy` reach the comparator's inputs along mirrored met4 straps. On each side of the comparator a switch block holds the reset gate (`top` to `vcm`, lvt, 4 fingers of 1/0.5 um a device), the s2 gate (sensor pin to `top`, the same size), the precharge gate (`cxp` to `vref` or `cxn` to `vss`, standard devices of the same size) and the two control inverters for `s1` and `s2`. Its devices are drawn as strips in a p-tap block and an n-well block and routed to met2 columns, as in the comparator. The shared nets run on met3 rails above everything. Under each array one driver per bit sits at the gap between two array columns, and its output rises in met2 to the bit's bus, which reaches every gap of its half. The drivers hang from one top edge, so the taller ones reach further down. X is driven from `b`, Y from a row of inverters of `b`, and both drivers run from `vref`. The `b` inputs run in met1 across the bottom, and met4 straps at both edges carry `vss`, `vdd` and `vref` between the rails. `xschem/cdc_core.sch` is the LVS reference, with the generators' netlists of the array, the gates and the inverter appended by `make`.

Each upper driver is sized with its group, so bits 9 to 5 switch with one time constant. The lower drivers reach `top` only through Cs and are one unit each. A unit is the inverter `ceral_inverter`, an nfet of 1/0.15 um and two pfet fingers of 1/0.25 um. The sized drivers come from the same generator (`layout/inverter.tcl`) with two nfet and four pfet fingers of g/2 um for a group of g units, so each keeps the unit's width and fits its gap.

| cell | bits | group (units) | nfet | pfet |
|---|---|---|---|---|
| `ceral_driver16` | 9 | 16 | 2 x 8/0.15 um | 4 x 8/0.25 um |
| `ceral_driver8` | 8 | 8 | 2 x 4/0.15 um | 4 x 4/0.25 um |
| `ceral_driver4` | 7 | 4 | 2 x 2/0.15 um | 4 x 2/0.25 um |
| `ceral_driver2` | 6 | 2 | 2 x 1/0.15 um | 4 x 1/0.25 um |
| `ceral_inverter` | 5 to 0, the Y inverters of `b`, the `s1` and `s2` inverters | 1 | 1 x 1/0.15 um | 2 x 1/0.25 um |

With one unit inverter on every bit, as first drawn, the carry bench on the schematic counted 3 wrong decisions at every corner. The comparator's clock edge kicks both top plates, and each array's bottom plates absorb the kick through their drivers. A 4 pF group behind one unit recovers far more slowly than a one-unit group behind the same inverter, and the X plates of a 1 are held by the PMOS while the Y plates are held by the NMOS. The offset then follows the bit pattern and not the code, and the carries 127 to 128, 191 to 192 and 255 to 256 fell 0.47 to 0.85 LSB off the line through the two reference offsets. Ideal drivers gave no wrong decision, and ten times wider unit drivers still gave one at ss. Runs outside the repository on copies of the schematic netlist, with a copy of the carry bench that bisects each carry, put the largest carry residue at 0.85 LSB at ss with unit drivers, 0.11 LSB with every group sized, 0.11 LSB with the upper groups sized and the lower ones at one unit, and 0.10 LSB with the drawn cells (0.002 to 0.046 LSB at tt). On the extracted core the same copy gave at most 0.097 LSB at tt, ss and ff.

| pin | layer | place |
|---|---|---|
| vss, vdd, vref, vcm, s1, s2 | met3 | west end of the rails at the top |
| cxp, cxn | met2 | top of the switch blocks' pin columns |
| clk, outp, outn | met2 | top of the comparator's columns |
| b9 to b0 | met1 | west end of the tracks at the bottom |

From `signoff run signoff/cdc.toml --only drc,lvs,pex` on this layout, DRC is clean, LVS matches 462 devices and 21 ports, and the ring check reports 0 findings on the core and on each driver. The cell is 296.6 by 247.6 um, and `signoff` measures 73,426 um2 of bounding box against the row's 80,000 um2. The space above the arrays beside the comparator is empty. Moving the comparator and the switch blocks into a wider gap between the arrays should shrink the cell, which was not tried. The port-order item of LVS reads the LEF view of release 0.3 and stays open until it exists.

### The core's benches

Each bench places 1 pF from `cxp` and from `cxn` to `vss`, puts the sensor between them, and drives `s1`, `s2`, `b9` to `b0` and `clk` from sources with the plan's timing.

| bench | deck | what it prints | row |
|---|---|---|---|
| settle | `benches/settle.sp` | `error_lsb`, eight settling errors as magnitudes in LSB at the decision instant (MSB and bit 4 at 3 pF, at the model's 511 to 512 transition and at 6 pF, and the reset residue after conversions ending at 1023 and at 0), `rail_excursion_v` over the return to sampling at 6 pF, and `drift_v_per_bit`, the leakage drift of V(topx) - V(topy) per bit cycle with the clock held low | `settling`, at most 0.5 LSB, and `return_excursion`, at most 0.3 V |
| power | `benches/power.sp` | `supply_ua`, the mean current from vdd, vref and vcm over the second of two 100 us periods at 3 pF, every bit tried and rejected bits switched back | `supply_current`, at most 3 uA |
| carry | `benches/carry.sp` | `wrong_decisions`, the decisions a quarter LSB either side of the carries 95 to 96, 127 to 128, 191 to 192, 255 to 256 and 511 to 512 that disagree with the model corrected by the line through the offsets of the reference transitions 100 to 101 and 600 to 601, each found by halving 0 to 6 pF 16 times | `carry`, at most 0 |
| convert | `benches/convert.sp` | `code`, one whole conversion at the given Cx, each bit tried for a microsecond, the clock high from 0.5 to 0.75 us of each cycle and the decision kept by the bench's ideal logic | none, a second simulation against the carry bench |

`tests/test_convert.py` runs the conversion at tt on the core's schematic a quarter LSB either side of the transitions 600 to 601 and 511 to 512 that the carry bench's offset line predicts, and gets 600 and 601, and 511 and 512. A conversion takes about 12 s on the schematic. On the extracted core at tt, in a run outside the tests, 4.1979 and 4.2016 pF (the carry bench's 4.19975 pF less and more a quarter LSB) converted to 600 and 601 in about 20 s each.

The carry model's LSB is Cu/32 with Cu from the kit's formula, and a transition from code - 1 to code lies where Cu/32 times the code equals Cx + (Cpp + Cpn)/4. The bench stops with `no_transition_found` when a reference transition or a carry's trials fall outside 0 to 6 pF. Its tolerance is reltol 1e-5, since at 1e-3 decisions 0.05 LSB apart in Cx were not monotonic.

Figures from `signoff run signoff/cdc.toml --only spec` on the extracted core.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| settle.error_lsb, worst of eight | 0.063 | 0.073 | 0.079 | at most 0.5 |
| settle.rail_excursion_v | 0.198 | 0.137 | 0.187 | at most 0.3 |
| settle.drift_v_per_bit | 1.9e-7 | 1.1e-7 | 1.6e-6 | recorded for the sar bench |
| power.supply_ua | 0.645 | 0.577 | 0.978 | at most 3 |
| carry.wrong_decisions | 0 | 0 | 0 | at most 0 |
| carry.offset_100_101_lsb | 2.81 | 2.65 | 3.06 | none |
| carry.offset_600_601_lsb | 26.1 | 23.2 | 29.8 | none |
| cdc_core.area_um2 | 73,426 | | | at most 80,000 |

The settle bench's LSB voltage also gives the top-plate parasitic that the sizing takes as 0.3 pF. The LSB is 2 (Cu/32) VREF / ((31 + 31/32) Cu + C_p + 1 pF + 2 Cx), so its inverse is a straight line in Cx. From `lsb_at_3pf_mv` and `lsb_at_6pf_mv` of `signoff sim signoff/cdc.toml settle` at each corner, solved outside the repository, the line's slope gives Cu as 250.5, 282.4 and 220.7 fF at tt, ss and ff (the array bench measures 250.97, 283.21 and 220.90 fF), and its intercept gives C_p as 0.258, 0.234 and 0.280 pF on each top plate. That holds the comparator with `clk` low, the switches and the wiring, and lies inside the sizing's 0.3 pF. The comparator's larger input capacitance with `clk` high (262 to 275 fF, in the comparator section) is not in this figure, and its effect at the decision was not separated.

The reference offsets grow with the code because the extracted unit is about 4.7 percent above the kit's formula that the model uses, and the line through them takes that out.

The return excursion grew from 0.005, 0.005 and 0.032 V with unit drivers to the figures above. The MSB driver now switches in about a nanosecond, far faster than the reset gate, so the top plate takes the whole step. On the Y side the other bits' plates are held high by their PMOS, which give way during that edge, so `topy` falls 1.1 V from VCM to -0.20 V at tt, where the plan's hand figure is 0.78 to 0.95 V. `topx` rises by 0.7 V. Both top plates were within 8 mV of VCM when the MSB cleared, in a run of the bench's 6 pF case outside CI, so an earlier reset would not help.

The settle bench was run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners.

| crossing | settle.error_lsb, worst | settle.rail_excursion_v |
|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | 0.079 | 0.073 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | 0.067 | 0.044 |
| slow with low R and C (ss, 1.62 V, -40 C) | 0.087 | 0.148 |
| fast with high R and C (ff, 1.98 V, 85 C) | 0.068 | 0.226 |

`tests/test_core_benches.py` runs both decks on a copy of the core's topology in `tests/cases/core/` and compares the power figure at tt with the study's charge balance plus the comparator's energy (0.555 against 0.528 uA), within 20 percent. That copy keeps one unit inverter on every bit, as the core was first drawn, and its resistors were tuned on it. The settling errors of a few hundredths of an LSB are near the simulator's floor. `tests/test_carry.py` runs the carry deck at tt on the core's schematic from `build/netlist`, with elements from `tests/cases/carry/` planted inside a copy.

### The sar bench

`benches/sar.tcl` runs once per corner under `signoff` on the extracted core and feeds `analysis/sar.py`. The weights of X and Y, the `mid` parasitic and coupling come from the capacitors of the extracted netlist, with the MIM value of a one-device run at the corner, by the cdac bench's definitions. The pin parasitics and the top-plate parasitics come from charges on the core, the comparator's noise from `.noise` of the input stage copied from the netlist at the core's integration bias, and the leakage drift as the settle bench takes it. The bench adds the specified 1 pF to each pin, writes `sar_input.txt` into its run folder as the record of what the loop was fed, and runs the loop with 40 mismatch samples, the offset at plus and minus 25 mV, the coherent sine and the ramp. It runs the loop again under the kit's older MIM mismatch of 2.8 percent um over the side for the recorded `dnl_old_mismatch_lsb`. It stops on a netlist it can't read, a node without capacitance, a failed simulation, and a noise that is zero or not a number.

This is the measured table of release 0.2, from `signoff sim signoff/cdc.toml sar --corner X` at each corner. `signoff run signoff/cdc.toml --only spec` gave the same worst figures.

| figure | tt | ss | ff | limit | worst margin |
|---|---|---|---|---|---|
| enob (mean less 3 sigma) | 9.432 | 9.261 | 9.604 | at least 8.8 bit | 0.46 bit at ss |
| dnl_max_lsb (mean plus 3 sigma) | 0.320 | 0.304 | 0.380 | at most 0.8 LSB | 0.42 LSB at ff |
| inl_max_lsb (mean plus 3 sigma) | 0.354 | 0.296 | 0.354 | at most 1.0 LSB | 0.65 LSB at tt and ff |
| gain_error_pct against equation (4) | -1.42 | -1.59 | +1.27 | within 2 percent (stretch) | 0.41 percent at ss |
| enob against the paper's 9.3 bit | 9.432 | 9.261 | 9.604 | at least 9.3 (stretch) | missed at ss by 0.04 bit |
| dnl_old_mismatch_lsb | 0.867 | 0.870 | 0.900 | recorded (stretch) | |
| noise_uv | 114.8 | 92.5 | 136.1 | | |
| drift_uv_per_bit | -0.166 | -0.640 | +1.61 | | |
| top-plate parasitic of X (fF) | 169.9 | 164.2 | 168.9 | | |
| pin parasitic of cxp (fF), before the 1 pF | 30.6 | 31.2 | 31.0 | | |

The bench was run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. No binding row misses there.

| crossing | enob | dnl_max_lsb | inl_max_lsb | gain_error_pct | dnl_old_mismatch_lsb |
|---|---|---|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | 9.241 | 0.308 | 0.307 | -1.59 | 0.877 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | 9.569 | 0.367 | 0.363 | +1.54 | 0.894 |
| slow with low R and C (ss, 1.62 V, -40 C) | 9.605 | 0.329 | 0.361 | -1.55 | 0.862 |
| fast with high R and C (ff, 1.98 V, 85 C) | 9.268 | 0.314 | 0.358 | -1.31 | 0.860 |

The bench also keeps the codes of the sine (`sine_codes_plus_25mv.txt`, `sine_codes_minus_25mv.txt`) and of the ramp (`ramp_codes_*.txt`, Cx in farads and the code) in its run folder, from the measured weights without mismatch, for the datasheet's spectrum and DNL and INL plots.

The stretch ENOB of 9.3 bit is missed at ss and at the two crossings with high C, which have the largest array and so the smallest LSB voltage. The gain error is close to the offset over VREF (1.39, 1.54 and 1.26 percent by hand), since the loop keeps the worse of plus and minus 25 mV. A run takes about 60 s a corner, about 20 s of it the two loops. The weights that the bench reads agree with the cdac bench's to the printed digits at tt, ss and ff. On the bench's record at tt, the noise-free loop converts 1, 3 and 5 pF to 193, 448 and 703, and `benches/convert.sp` on the extracted core gives the same codes, in runs outside the tests. The loop puts the carry bench's 600 to 601 transition (4.19975 pF) at 601.

The top-plate parasitic here (about 170 fF with the comparator's clock low) is below the 0.258 pF that the settle bench's LSB implies. The comparator's input stage relaxes slowly with the clock low, so the charge figure depends on its window (182 fF at 1 us and 155 fF at 3 us). It only scales the LSB voltage, by under 1 percent. The model can't express a lower bit's direct coupling to the top plate (0.39 and 0.51 fF for bits 2 and 3), so the bench folds it into the lower group, which keeps every weight exact. The 2 fF between `topx` and `topy` and the 2.7 fF between `cxp` and `topx` are left out of the model.

### Transistor rows and rings

A transistor row is one diffusion strip crossed by vertical gates. In the pair and the mirror each letter of the pattern is a unit of two fingers that share a drain, so sources fall between units and the devices interleave without sharing a drain. Each source and drain region has its own contact column in li, tapped onto a met1 track of its net that runs along the row over the diffusion. The gates of one net rise to a poly bar above the row and those of the other net fall to a bar below it. Dummy gates at the ends are tied through poly pads and li to the source beside them, so they are off and drop out of LVS.

In the mirror the reference takes the middle of the row and the centre unit goes to the device with an odd count, so a 1:4 mirror reads O O R O O and both devices share one centroid. Its gate bar is tied to the reference drain beyond the end of the row.

A guard ring is tap diffusion around a clear inner rectangle, contacted all round in li, with a met1 strap and the ring's port along its bottom side. Signals leave the ring in met1 across the other three sides. The n-well ring's well covers the ring and everything inside it. The transmission gate puts its nfet row in a p-tap ring and its pfet row in an n-well ring beside it. Both rows use one finger width, so the a and b tracks line up and cross between the rings in met1.

Each transistor generator also stops without writing a file on an unknown device (nfet, nfet_lvt, pfet and pfet_lvt are drawn), a finger under 0.42 um or too narrow for its met1 tracks, a gate under 0.15 um, a pair whose fingers per side are not a multiple of 4, a pattern other than ABBA or ABAB, a ratio that is not two whole counts such as 1:4, or a ring under 0.41 um wide.

### Switch sizing

The reset and s2 switches must conduct at VCM at ss, -40 C and 1.62 V. s2 is in series with the sensor, and with both s2 switches in the loop the DAC settles to 0.25 LSB in 0.5 us at 6 pF, with 1 pF on each sensor pin, only if each stays at or below 11.8 kOhm at ss (`python3 analysis/sizing.py`). The reset switch charges about 7 pF to 0.25 LSB in 5 us, which takes about 8.4 time constants and so asks for under about 85 kOhm. The lvt gate of 4 fingers of 1/0.5 um for each device gives 4.3 kOhm at VCM and 8.7 kOhm at its worst point near 0.95 V at ss, so one size serves both switches. The standard gate of the same size gives 46.8 kOhm at VCM at ss, which fails s2. Figures are from `signoff sim signoff/primitives.toml tgate` at each corner, on the extracted netlist, which holds no wiring resistance.

The channel length of 0.5 um follows the design rule that every device off across `topx`, `topy`, `cxp` or `cxn` during conversion has L of at least 0.5 um.

### The comparator

The comparator is a StrongARM latch followed by an SR latch, in nfet_01v8 and pfet_01v8. While `clk` is low, PMOS reset devices hold the input pair's drains (p, q) and the latch nodes (x, y) at vdd. On the rising edge the tail turns on and the input pair discharges p and q at rates set by `inp` and `inn`. Once p and q have fallen by about a threshold, the cross-coupled NMOS conduct and the cross-coupled pairs regenerate x and y. Inverters buffer x and y into a NOR SR latch, which holds `outp` and `outn` through the reset until the next evaluation. The inverters keep the latch's state off x and y, because a NAND latch on x and y gave the comparator a memory of its last decision.

| device | size | sets |
|---|---|---|
| tail | nfet_01v8, 4 fingers of 1/2 um | the integration current, so the decision time and the energy |
| input pair | nfet_01v8, 16 fingers of 4/0.5 um a side, ABBA | the noise and the offset |
| cross-coupled NMOS | nfet_01v8, 4 fingers of 2/0.5 um a side | regeneration, and the offset after the pair's gain |
| cross-coupled PMOS | pfet_01v8, 4 fingers of 2/0.5 um a side, ABBA | regeneration |
| reset | pfet_01v8, one of 1.5/0.15 um on each of p, q, x and y | the reset |
| inverters, NOR latch | nfet_01v8 of 1.5/0.15 um, pfet_01v8 of 3/0.15 um | the hold |

The input pair is sized for noise. Its noise falls with the capacitance on p and q and with the pair's overdrive, so the pair is wide and the tail is weak, which keeps the pair near weak inversion. In draft decks on the schematic, outside the repository, 8 fingers of 2/0.5 um a side gave 400 to 455 uV at the three corners and 8 fingers of 4/0.5 um gave 250 to 290 uV, where the budget is 310 uV. The sizes above give 165, 134 and 192 uV on the schematic and 120, 94 and 144 uV after extraction. They cost input capacitance, which adds to the top-plate parasitic that the sizing takes as 0.3 pF. An AC run of the extracted comparator at 1 MHz, outside CI, gave 89 fF on each input with `clk` low and 262 to 275 fF with `clk` high.

At ss, -40 C and 1.62 V the input stage still has headroom. An operating-point run of `comparator_stage` at the start of integration (drains at vdd, inputs at VCM), on a netlist with the schematic's devices and outside CI, puts the tail node at 0.11 V, and each input device at 31 mV below its threshold with 1.51 V across it, so the pair works in weak inversion at 1.9 uA a finger. At tt the figures are 0.22 V, 0.6 mV above the threshold and 3.1 uA, and at ff 0.33 V, 30 mV above and 4.2 uA. The decision time at ss is 8.1 ns, against 100 ns allowed.

The layout is a stack of blocks centred on one axis, each in its own guard ring. From the bottom they are the tail row under the input pair (the same two rows as `comparator_stage`), the cross-coupled NMOS, the cross-coupled PMOS with the reset devices, the latch's PMOS and the latch's NMOS. The input pair is built from the same unit row as the pair generator's, ABBA with two dummies at each end. The cross-coupled NMOS have separate sources (p and q), so they are two strips side by side, the second drawn as the first turned through 180 degrees. Each reset device has its own strip, and the two strips of a pair are mirror images, so p and q, and x and y, sit alike under the clock bar. Every row ends in dummy gates. Every met1 track and gate bar runs out of its block to a met2 column of its net, the nets of the `inp` half in a channel on the left and those of the `inn` half in a mirrored channel on the right, and the supplies, the clock and the tail in both. Lines stay at their own height and columns stand apart, so a line meets only its own column, where a via joins them. An earlier draft with both reset devices of p and q in one row had 1.96 mV of offset after extraction without mismatch, because p lay next to the clock bar and q did not. The mirrored strips bring it to 0.07 mV.

## The converter study

Before any converter layout, the design's own study is code in `analysis/`, with numpy and scipy.

| command | what it prints |
|---|---|
| `python3 analysis/sizing.py` | the unit side chosen from the sensor range and 1 pF on each sensor pin (10.8 um), the sizing table at tt, ss and ff from the kit's MIM model, the LSB voltages, kT/C and the budgets |
| `python3 analysis/sar.py INPUT` | `enob`, `dnl_max_lsb`, `inl_max_lsb` and `gain_error_pct` of the behavioural SAR loop fed with the measured capacitors of both arrays, the parasitics, the comparator noise and the leakage drift |

`analysis/cdc_model.py` is the behavioural model. It solves the four floating nodes from charge conservation at each bit step, apart from equation (4), which `analysis/sizing.py` evaluates. The SAR loop drives it with a coherent sine of 4096 samples and 127 cycles over 3.0 pF plus and minus 2.95 pF for ENOB, and with a ramp from 0 to 6 pF of 64 steps per LSB for DNL and INL. It applies plus and minus 25 mV of offset and keeps the worse result. With `mismatch_samples` in its input it draws fixed-seed unit mismatch for X and Y apart and reports the mean plus 3 sigma of DNL and INL. `mismatch_percent_um` sets the MIM mismatch (0.47 percent um over the side by default, the continuous models' figure). The `mid` coupling may be negative, as the `msb_unit_removed` fault measures it, while Cs plus the coupling stays positive. `tests/cases/sar/nominal.txt` is a reference input and documents the names. `doc/hand_analysis.md` gives the figures and the command that made each.

On the nominal input, with the 10.8 um unit and 1 pF on each pin, the loop gives ENOB 9.55, DNL 0.18 LSB and INL 0.19 LSB at 3 sigma over 40 samples (`python3 analysis/sar.py tests/cases/sar/nominal.txt`). The sar bench of the core, which measures these inputs on the extracted netlist, comes with the core in release 0.2.

## Setting up

You need Magic 8.3, Netgen, KLayout, xschem 3.4, ngspice 45, `tclsh`, Python 3 with numpy, scipy, pytest and klayout, the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff`. Every package that the requirements name is served on this machine, so none is replaced.

`signoff` is a tool that the project needs and does not contain. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

The commands are:

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/` (the schematics are netlisted by xschem in batch), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | builds the layouts and runs the project's tests (`python3 -m pytest -v tests`) |
| `make check-rings` | builds the layouts and runs the ring check on each of them |

`.ci/run` installs the Python packages (numpy, scipy, pytest and klayout), checks that the tools are on the path, creates `$HOME/.xschem`, and then runs `make test`, `make check-rings` and `make`.

## Sign-off

| configuration | design | contents |
|---|---|---|
| `signoff/primitives.toml` | primitives of release 0.1 | the nine cells, the array and unit benches, the characterisation benches, four faults |
| `signoff/cdc.toml` | converter core of release 0.2 | comparator and its input stage, converter array, `cdc_core` and its benches and faults, and the release 0.3 views of the core |
| `signoff/vbuf.toml` | VCM buffer of release 0.3 | the two-stage Miller op-amp and its two benches |

The corners and the specification rows are the locked files `signoff/*.limits.toml`, which you must never edit. Every cell, bench and fault of releases 0.1 to 0.3 is declared in its configuration with the path where it will live, so each missing file fails its check and holds one row of `signoff/pending` with its reason.

### The array bench

`benches/array_weights.sp` holds the top plate at VCM (`vdd/2`) by a source, steps each group's bottom plate by 1 V in turn, and takes the charge into the top plate as the group's weight. It prints `unit_ff`, the mean unit weight (the summed weights over 32), and `weight_error_units`, the largest deviation of a group from its binary fraction of the summed weights.

`benches/mim_unit.sp` measures the unit cell the same way and prints `cap_ff`.

### Characterisation benches

| bench | deck | what it prints |
|---|---|---|
| tgate | `benches/tgate_ron.sp` | `ron_ohm`, the lvt gate's on-resistance at VCM from a 2 mV step, the standard gate's as `ron_std_ohm`, the lvt gate at 0.2 V, at vdd - 0.2 V and its peak over the supply, and the standard gate at vdd - 0.2 V as `ron_std_high_ohm`, where its pfet carries the current |
| mirror | `benches/mirror_ratio.sp` | `ratio_error_pct`, the NMOS mirror's output current against four times its 10 uA reference with the output at vdd/2, and the PMOS one as `ratio_error_p_pct` |
| pair | `benches/pair_offset.sp` | `offset_mv`, the differential gate voltage that balances the drain currents, with 20 uA of tail and both drains held at vdd/2 |

Their stretch rows record the figures and limit nothing. The pair's row runs 20 mismatch samples at tt.

### Results

Figures from `signoff run signoff/primitives.toml` and from `signoff sim signoff/primitives.toml BENCH` at each corner, on the extracted netlists.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| array.weight_error_units | 0.00196 | 0.00174 | 0.00223 | at most 0.02 |
| array.unit_ff (fF) | 250.9 | 283.1 | 220.8 | none |
| unit.cap_ff (fF) | 250.0 | 282.3 | 220.0 | none, stretch row |
| tgate.ron_ohm, lvt at VCM | 1672 | 4325 | 1181 | none, stretch row |
| tgate.ron_std_ohm, standard at VCM | 5946 | 46840 | 2836 | none |
| tgate.ron_std_high_ohm, standard at vdd - 0.2 V | 3213 | 5216 | 2498 | none |
| tgate.ron_peak_ohm, lvt over the supply | 3085 | 8707 | 2119 | none |
| mirror.ratio_error_pct, NMOS | 1.65 | 0.38 | 2.74 | none, stretch row |
| mirror.ratio_error_p_pct, PMOS | -0.88 | -1.34 | -0.42 | none |
| pair.offset_mv, mean plus and minus 3 sigma of 20 samples | -11.5 to 10.9 | | | none, stretch row |

| cell | area (um2) |
|---|---|
| ceral_mim_unit | 134.31 |
| ceral_cap_array5 | 11134 |
| ceral_pair_n | 73.40 |
| ceral_mirror_n | 125.5 |
| ceral_mirror_p | 129.7 |
| ceral_tgate, ceral_tgate_lvt | 64.11 |
| ceral_ptap_ring | 39.06 |
| ceral_nwell_ring | 40.96 |

The mirror errors come mostly from the different drain voltages of the reference and the output.

The extracted unit is about 10 fF above the kit's formula C = ca (w + dw) (l + dw) at every corner (239.8, 272.0 and 209.7 fF), because Magic adds the met3-to-met4 overlap under the capm. The offset is the same for every unit, so it leaves the ratios unchanged.

### Corner crossings

The shortest bench of each block was run once outside CI at the four crossings that the specified ranges allow, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. The array is passive and its model has no temperature or supply term, so only the C corner moves its figures. The pair's offset without mismatch stayed under 1e-10 mV at every crossing.

| crossing | process | vdd | temperature | R and C | array weight_error_units | array unit_ff (fF) | tgate ron_ohm, lvt | tgate ron_peak_ohm | mirror ratio_error_pct, N and P |
|---|---|---|---|---|---|---|---|---|---|
| slow and hot | ss | 1.62 V | 85 C | high | 0.00174 | 283.1 | 3225 | 5211 | 0.82, -1.05 |
| fast, hot, low supply | ff | 1.62 V | 85 C | low | 0.00223 | 220.8 | 1955 | 3289 | 1.24, -1.00 |
| slow with low R and C | ss | 1.62 V | -40 C | low | 0.00223 | 220.8 | 4325 | 8707 | 0.38, -1.34 |
| fast with high R and C | ff | 1.98 V | 85 C | high | 0.00174 | 283.1 | 1181 | 2119 | 2.74, -0.42 |

No block missed a row or stopped working at a crossing, so none became a row of its own.

### The comparator bench

`benches/comparator_offset.sp` clocks the comparator every 15 ns and prints these figures. `signoff` runs it at tt, ss and ff and on 40 mismatch samples at tt.

| figure | how it is found | row |
|---|---|---|
| `offset_mv` | a binary search of 12 steps over plus and minus 40 mV of differential input, two clock cycles a step with alterparam, deciding from `outp` after the second. The bench fails, with no figure, when the decisions at -40 mV and +40 mV do not differ | `offset`, mean plus and minus 3 sigma within 25 mV |
| `decision_ns` | clock edge to output, both crossing vdd/2, for an input 1.25 mV beyond the offset after a cycle 1.25 mV on the other side, the worse of the two signs | `decision_time`, at most 100 ns |
| `integration_ns` | clock edge until the common mode of x and y has fallen by 50 mV, at the offset | none |
| `noise_uv` | a `.noise` run of `comparator_stage` with `clk` at vdd, the inputs at VCM and p and q held at their mean over the integration window, integrated from f_max/1e5 to f_max = 1/(2 T_int) | `comparator_noise`, at most 310 uV |
| `energy_pj` | charge from vdd over the clock period of one decision at 1.25 mV, times vdd, the worse of the two signs | `comparator_energy`, recorded |

The noise comes from `.noise` because a transient holds no device noise. The integration window is measured on the extracted comparator, and the noise density on the extracted input stage, which is drawn by the same procedure as the comparator's.

Figures from `signoff run signoff/cdc.toml` on the extracted netlists.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| comparator.offset_mv, 40 samples | mean 0.22, sigma 0.85, -2.32 to 2.76 | | | within 25 |
| comparator.offset_mv, no mismatch | 0.07 | 0.13 | 0.07 | |
| comparator.decision_ns | 5.07 | 8.14 | 3.89 | at most 100 |
| comparator.integration_ns | 2.12 | 3.38 | 1.60 | none |
| comparator.noise_uv | 119.9 | 94.0 | 143.7 | at most 310 |
| comparator.energy_pj | 1.65 | 1.13 | 2.47 | none, stretch row |
| comparator.area_um2 | 2880 | | | none |
| comparator_stage.area_um2 | 432 | | | none |

The comparator's bench was also run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners, without mismatch. The R and C corner moves only the kit's resistors and capacitors, which the comparator does not hold, so the low and high R and C crossings repeat the ss and ff figures.

| crossing | process | vdd | temperature | R and C | offset_mv | decision_ns | integration_ns | noise_uv | energy_pj |
|---|---|---|---|---|---|---|---|---|---|
| slow and hot | ss | 1.62 V | 85 C | high | 0.05 | 8.54 | 3.66 | 134.2 | 1.14 |
| fast, hot, low supply | ff | 1.62 V | 85 C | low | 0.07 | 6.08 | 2.60 | 142.8 | 1.43 |
| slow with low R and C | ss | 1.62 V | -40 C | low | 0.13 | 8.14 | 3.38 | 94.0 | 1.13 |
| fast with high R and C | ff | 1.98 V | 85 C | high | 0.07 | 3.89 | 1.60 | 143.7 | 2.47 |

No row is missed at a crossing.

The comparator and the core take most of CI's time. `signoff run signoff/cdc.toml` runs the comparator's bench 43 times and the double-width fault 40 times more. In one run of `.ci/run` on a clean clone of commit 13b699b held to 2 cores, which took 24.2 minutes, the spec check of `signoff/cdc.toml` took 334 s, its faults check 386 s, and `make test` 683 s. Against the run of 14.1 minutes with the array alone (181 s, 373 s and 249 s), the core's settle, power and carry benches added about 150 s to the spec check, and the core's tests about 430 s to `make test`, of which `tests/test_carry.py` takes about 5.5 minutes.

### The converter array bench

`benches/cdac_weights.sp` holds `top` at VCM (`vdd/2`) by a source and leaves `mid` floating. It steps each bit's bottom plate by 1 V in turn and takes the charge into `top` as the bit's weight. A second copy of the cell steps `mid` with every port held, which splits the charge on `mid` into Cs, the lower groups and the rest.

| figure | meaning | row |
|---|---|---|
| `weight9_ff` to `weight0_ff` | the ten weights W9 to W0 | none |
| `full_scale_pf`, `unit_ff` | the full scale W9 + ... + W0 + W0, which is 1024 LSB, and a 32nd of it | none |
| `weight_error_lsb` | the largest of abs(W_i - (W_(i-1) + ... + W_0) - LSB) in LSB, the DNL at each bit's major carry | `bit_weights`, at most 0.25 LSB |
| `midx_parasitic_units` | the charge of the `mid` step less what reaches `top` and the lower bottom plates, in units | `midx_parasitic`, at most 0.15 |
| `midx_topx_ff` | abs(C(`mid`, `top`) - W5), where W5 is the one-unit upper group, which carries the same met3-to-met4 overlap as Cs | `midx_coupling`, at most 0.6 fF |
| `midx_topx_signed_ff` | the same difference with its sign | none |

Each weight is compared with the sum of all lower weights and not with its binary fraction, because ten weights that each pass against binary values could add to 2.5 LSB at 511 to 512. The coupling is printed as a magnitude, because a Cs smaller than the unit moves the lower weights as much as a larger one.

Figures from `signoff run signoff/cdc.toml` on the extracted netlist. The parasitics of the extraction are the same at every corner, and only the MIM model moves.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| cdac.weight_error_lsb | 0.121 | 0.107 | 0.137 | at most 0.25 |
| cdac.midx_parasitic_units | 0.096 | 0.085 | 0.109 | at most 0.15 |
| cdac.midx_topx_ff | 0.028 | 0.028 | 0.028 | at most 0.6 |
| cdac.unit_ff | 250.97 | 283.21 | 220.90 | none |
| cdac.full_scale_pf | 8.031 | 9.063 | 7.069 | none |
| cdac.area_um2 | 18207 | | | none |

| weight (fF) | W9 | W8 | W7 | W6 | W5 | W4 | W3 | W2 | W1 | W0 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4015.8 | 2007.4 | 1004.0 | 502.04 | 250.80 | 125.03 | 63.03 | 31.66 | 15.64 | 7.811 |
| ss | 4531.6 | 2265.3 | 1133.0 | 566.52 | 283.04 | 141.15 | 71.09 | 35.69 | 17.65 | 8.818 |
| ff | 3534.7 | 1766.9 | 883.74 | 441.91 | 220.74 | 110.00 | 55.52 | 27.90 | 13.76 | 6.871 |

The worst carry is that of bit 4, W4 against W3 + ... + W0 + LSB, at -0.12 LSB at tt. Cs's plate is on `top` and lies beside two lower units, of bits 2 and 3, whose plates couple to it by 0.39 and 0.51 fF. That charge reaches `top` directly and not through Cs, so bits 2 and 3 weigh 0.05 and 0.07 LSB more. The `mid` parasitic is mostly the met4 of the edge straps and the bus beside the met4 bands of the dummies (19 fF to `vss` and 5 fF to the substrate at tt).

The array's bench was also run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. The array holds only capacitors, and its model has no temperature or supply term, so every crossing repeats the corner of its C.

| crossing | process | vdd | temperature | R and C | weight_error_lsb | midx_parasitic_units | midx_topx_ff | unit_ff |
|---|---|---|---|---|---|---|---|---|
| slow and hot | ss | 1.62 V | 85 C | high | 0.107 | 0.085 | 0.028 | 283.21 |
| fast, hot, low supply | ff | 1.62 V | 85 C | low | 0.137 | 0.109 | 0.028 | 220.90 |
| slow with low R and C | ss | 1.62 V | -40 C | low | 0.137 | 0.109 | 0.028 | 220.90 |
| fast with high R and C | ff | 1.98 V | 85 C | high | 0.107 | 0.085 | 0.028 | 283.21 |

No row is missed at a crossing. `signoff extract signoff/cdc.toml cdac` extracts the cell in 1.4 s.

### The ring check

R/C extraction cannot see a missing dummy or guard ring, so `make check-rings` runs `checks/rings.py` (KLayout Python) on every layout that holds an array or transistors. It reports each finding on its own line and exits 1, and it exits 2 on a file or cell that it cannot read or a cell with nothing to check.

| finding | rule |
|---|---|
| missing dummy, MIM unit | every active unit of an array has a unit at the array's pitch on all eight sites around it (a unit whose bottom plate is tied to its top by a via3 is a dummy) |
| missing guard ring | every NMOS group lies inside a hole of a closed p-tap ring, and every PMOS group inside a closed n-tap ring in n-well |
| missing dummy, transistor row | with `--matched` (pairs, mirrors and both comparator cells), the first and last gate of every row are dummies, with gate and both sides on one net |

It recognises a MIM dummy only by that via3 tie, checks ring closure but not ring width or contacts, and follows ties up to met2.

### Faults

| fault | planted by | caught by |
|---|---|---|
| a MiM-to-MiM spacing cut | `tests/faults/mim_spacing_cut.patch` cuts the array's row gap to 0.6 um | drc (capm.2a) |
| a missing dummy ring | `tests/faults/missing_dummy_ring.patch` skips the ring sites in the array generator | the ring check, "missing dummy" |
| a missing guard ring | `tests/faults/missing_guard_ring.patch` skips the ring in the pair generator | the ring check, "missing guard ring" |
| missing transistor dummies | `tests/faults/missing_transistor_dummies.patch` generates the pair with no dummies, in layout and netlist alike | the ring check with `--matched`, "missing dummy" |
| an input device at twice its width | `tests/faults/comparator_double_width.patch` gives the `inp` device 32 fingers against 16, in the schematic and the layout alike | not caught, listed in `signoff/pending` |
| one unit removed from the upper MSB group | `tests/faults/msb_unit_removed.patch` sets the upper groups of `layout/cdac.tcl` to 15, 8, 4, 2 and 1 units | `spec:bit_weights`, at 33.3 to 33.4 LSB, and `spec:dnl` |
| one extra unit in Cs | `tests/faults/cs_extra_unit.patch` sets Cs of `layout/cdac.tcl` to 2 units | `spec:bit_weights`, at 30.8 to 31.5 LSB, and `spec:dnl` |
| a top-plate net opened in the layout | `tests/faults/topx_strap_open.patch` leaves out the met4 strap from the X array's top exit in the core generator | lvs |

`tests/test_faults.py` also applies the spacing cut to a copy and finds capm shapes closer than 0.84 um in the rebuilt array, and none in the clean one.

Both array faults patch the group table that the layout and the netlist read alike, so each passes LVS. Each has a second entry in `signoff/cdc.toml` that expects `spec:dnl`, which the sar bench on the whole core fails (1.84 LSB of DNL at tt for the extra Cs unit, in `signoff sim` on a patched copy outside CI). The extra Cs unit makes the array one row taller, so the core stands its straps, comparator and rails on the array's top edge, read from its `top` label.

The doubled input device is a fault of `signoff/cdc.toml`, expected to fail `spec:offset`. It passes LVS, and over 40 samples at tt it moves the offset to a mean of -13.2 mV with a sigma of 0.90 mV, so mean minus 3 sigma is -15.9 mV, inside the row's 25 mV. The doubled device brings twice its drain capacitance to p along with twice the current, so p falls only a little faster than q. The design is not made weaker to catch it, and the fault stays listed as a miss with these figures.

### Open items of release 0.1

LVS of the two lone rings stays open with a reason that starts with `tool:`, because `signoff` fails a cell whose schematic holds no device. The same ring generator passes LVS inside the pair, mirror and gate cells.

Release 0.1 can't be cut while these two rows stand. A release needs `signoff run --release` to end in SIGNOFF PASS, and these rows keep `primitives:lvs` failing. They are not rows that three attempts showed out of reach, so they can't stand at a release either. The rings are signed off only inside the cells that use them, until `signoff` can match a cell with no device or the rings are dropped from the release's cell list.

## Tests

`make test` runs these, and each reports what it runs.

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
| `tests/test_core_generators.py` | the inverter generator's refusals and netlist, the core generator's refusal without its parts, each bit's driver against its group, and the frame that the core reads from a driver against the row geometry and with a missing label |
| `tests/test_convert.py` | the conversion bench on the core's schematic either side of two transitions that the carry bench predicts, and a garbled plant and a missing netlist |
| `tests/test_sar_bench.py` | the sar bench at tt on the extracted core against the cdac bench's weights within 0.01 units, the loop's code on the bench's record against a transistor-level conversion of the extracted core at 5 pF after the offset at 1 pF (193 and 703 on both sides), and a missing netlist, a garbled netlist and a renamed bit node, each of which must fail |
| `tests/test_carry.py` | the carry bench on the core's schematic (the core as drawn, 10 fF more on each pin against its hand shift, bit 7 one LSB heavy, 0.35 and 0.15 LSB heavy either side of the quarter-LSB trials, transitions below and above 0 to 6 pF and a carry below 0 pF, a garbled plant and a missing netlist) |
| `tests/test_sizing.py` | the unit against the kit's formula and the plan, the choice of 10.8 um with 1 pF on each sensor pin, the failure of 10.7 um and of the old 10.4 um unit, 5.9 pF below 1023 at ff, the LSB voltages, equation (4) against the split form and an ideal capacitor network, and missing or garbled kit files |
| `tests/test_sar.py` | an ideal quantiser (ENOB 9.9 to 10.0), the first decision against the threshold, the review's planted cases (1.3 LSB at code 511, offset headroom, drift edge, both array faults), worst-value picks in both orders, the older MIM figure against the default by about their ratio, a negative `mid` coupling, the codes kept for the datasheet and a missing folder for them, and bad inputs |
| `tests/test_sar_shares.py` | each cause of the DNL budget alone at its design rule stays within its share |
| `tests/test_comparator.py` | the comparator bench at tt, ss and ff on the schematic, the searched offset against a slow input ramp at one mismatch sample, planted offsets of 39 and 41 mV either side, the noise against the StrongARM hand formula, the S-curve of `benches/comparator_scurve.sp` on a planted 1 mV rms trrandom source, a slow latch side on either output, and a missing netlist, a garbled figure, no transition and a zero planted noise, each of which must fail |

### Listed misses

A case that fails is kept as a strict expected failure, so pytest reports it as `XFAIL` and CI still passes. If such a case starts to pass, pytest fails it, and its row below is removed.

| test | what it misses |
|---|---|
| `tests/test_characterisation.py::test_pfet_cut_at_vcm` | the standard gate with one of its four pfet fingers cut. At VCM the nfet carries most of the current, so `ron_std_ohm` moves by only 0.13 percent at tt, inside the test's 1 percent. `test_pfet_cut_near_vdd` catches the same cut in `ron_std_high_ohm`, which moves by 33 percent |
| `tests/test_comparator.py::test_noise_against_hand_formula` | the bench's noise at tt on the schematic is 165.1 uV, 1.59 times the hand formula 4 k T gamma / (g_m T_int) with gamma = 2/3 (103.7 uV), past the test's factor of 1.5. The kit's nfet_01v8 uses tnoimod = 1, and its drain thermal noise alone stands for a gamma of about 1.56 (`doc/hand_analysis.md`, Comparator noise) |

## Repository

| path | contents |
|---|---|
| `layout/` | the package `ceral/` (`ceral.tcl` loads `common.tcl`, `mim.tcl`, `mos.tcl`, `rings.tcl`, `comparator.tcl`, `split.tcl` and `core.tcl`) and one script per signed-off cell |
| `xschem/` | the schematics of the comparator, its input stage and the core, their symbols, the symbols of the generator-netlisted cells, and `xschemrc` |
| `analysis/` | sizing, behavioural model, SAR loop |
| `benches/` | ngspice decks, and the S-curve deck that only the tests run |
| `checks/` | the ring check |
| `signoff/` | one configuration per design, the locked limits, `pending` |
| `doc/` | `design_review.rst`, `hand_analysis.md` |
| `tests/` | the tests, `cases/` (inputs the project writes), `faults/` (patches) |

Built files go to `build/`. GDS, waveforms and extraction output are never committed.
