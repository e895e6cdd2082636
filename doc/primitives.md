# Primitives of release 0.1

## Ports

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

## The array

The active units sit on a grid whose sites pair up by point reflection through the array centre. A group of two or more units takes whole pairs, so its centroid is the centre. An odd group of three or more takes the centre site, which only an odd by odd grid has. Single units share the innermost pairs, as the two least significant units of a binary array do. Pairs are dealt out by largest deficit, so each group spans every distance from the centre.

The top plates are strapped in met4 along each column, over the units only, and join a met4 bus between the last active row and the north ring. Each unit's bottom plate reaches its group's met2 wire through a met3 tab into the channel east of its column. The wires run south through the channel to one met3 bus per group below the ring. Bottom-plate wiring is never under the top-plate straps, because that coupling would add to a group's weight. The channel is widened by one wire pitch for each group present in the column, and keeps the capm.11 spacing to the next column.

The generator stops with a message beginning `ceral:` and writes no file when a side is under the capm minimum of 1.0 um or off the 0.005 um grid, a group has fewer than one unit or a count is not a whole number, the ring width is not a whole number of at least 1, the column count does not divide the total, or the groups cannot be placed common-centroid.

## Transistor rows and rings

A transistor row is one diffusion strip crossed by vertical gates. In the pair and the mirror each letter of the pattern is a unit of two fingers that share a drain, so sources fall between units and the devices interleave without sharing a drain. Each source and drain region has its own contact column in li, tapped onto a met1 track of its net that runs along the row over the diffusion. The gates of one net rise to a poly bar above the row and those of the other net fall to a bar below it. Dummy gates at the ends are tied through poly pads and li to the source beside them, so they are off and drop out of LVS.

In the mirror the reference takes the middle of the row and the centre unit goes to the device with an odd count, so a 1:4 mirror reads O O R O O and both devices share one centroid. Its gate bar is tied to the reference drain beyond the end of the row.

A guard ring is tap diffusion around a clear inner rectangle, contacted all round in li, with a met1 strap and the ring's port along its bottom side. Signals leave the ring in met1 across the other three sides. The n-well ring's well covers the ring and everything inside it. The transmission gate puts its nfet row in a p-tap ring and its pfet row in an n-well ring beside it. Both rows use one finger width, so the a and b tracks line up and cross between the rings in met1.

Each transistor generator also stops without writing a file on an unknown device (nfet, nfet_lvt, pfet and pfet_lvt are drawn), a finger under 0.42 um or too narrow for its met1 tracks, a gate under 0.15 um, a pair whose fingers per side are not a multiple of 4, a pattern other than ABBA or ABAB, a ratio that is not two whole counts such as 1:4, or a ring under 0.41 um wide.

## Switch sizing

The reset and s2 switches must conduct at VCM at ss, -40 C and 1.62 V. s2 is in series with the sensor, and with both s2 switches in the loop the DAC settles to 0.25 LSB in 0.5 us at 6 pF, with 1 pF on each sensor pin, only if each stays at or below 11.8 kOhm at ss (`python3 analysis/sizing.py`). The reset switch charges about 7 pF to 0.25 LSB in 5 us, which takes about 8.4 time constants and so asks for under about 85 kOhm. The lvt gate of 4 fingers of 1/0.5 um for each device gives 4.3 kOhm at VCM and 8.7 kOhm at its worst point near 0.95 V at ss, so one size serves both switches. The standard gate of the same size gives 46.8 kOhm at VCM at ss, which fails s2. Figures are from `signoff sim signoff/primitives.toml tgate` at each corner, on the extracted netlist, which holds no wiring resistance.

The channel length of 0.5 um follows the design rule that every device off across `topx`, `topy`, `cxp` or `cxn` during conversion has L of at least 0.5 um.

## The array bench

`benches/array_weights.sp` holds the top plate at VCM (`vdd/2`) by a source, steps each group's bottom plate by 1 V in turn, and takes the charge into the top plate as the group's weight. It prints `unit_ff`, the mean unit weight (the summed weights over 32), and `weight_error_units`, the largest deviation of a group from its binary fraction of the summed weights.

`benches/mim_unit.sp` measures the unit cell the same way and prints `cap_ff`.

## Characterisation benches

| bench | deck | what it prints |
|---|---|---|
| tgate | `benches/tgate_ron.sp` | `ron_ohm`, the lvt gate's on-resistance at VCM from a 2 mV step, the standard gate's as `ron_std_ohm`, the lvt gate at 0.2 V, at vdd - 0.2 V and its peak over the supply, and the standard gate at vdd - 0.2 V as `ron_std_high_ohm`, where its pfet carries the current |
| mirror | `benches/mirror_ratio.sp` | `ratio_error_pct`, the NMOS mirror's output current against four times its 10 uA reference with the output at vdd/2, and the PMOS one as `ratio_error_p_pct` |
| pair | `benches/pair_offset.sp` | `offset_mv`, the differential gate voltage that balances the drain currents, with 20 uA of tail and both drains held at vdd/2 |

Their stretch rows record the figures and limit nothing. The pair's row runs 20 mismatch samples at tt.

## Results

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

## Corner crossings

The shortest bench of each block was run once outside CI at the four crossings that the specified ranges allow, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. The array is passive and its model has no temperature or supply term, so only the C corner moves its figures. The pair's offset without mismatch stayed under 1e-10 mV at every crossing.

| crossing | process | vdd | temperature | R and C | array weight_error_units | array unit_ff (fF) | tgate ron_ohm, lvt | tgate ron_peak_ohm | mirror ratio_error_pct, N and P |
|---|---|---|---|---|---|---|---|---|---|
| slow and hot | ss | 1.62 V | 85 C | high | 0.00174 | 283.1 | 3225 | 5211 | 0.82, -1.05 |
| fast, hot, low supply | ff | 1.62 V | 85 C | low | 0.00223 | 220.8 | 1955 | 3289 | 1.24, -1.00 |
| slow with low R and C | ss | 1.62 V | -40 C | low | 0.00223 | 220.8 | 4325 | 8707 | 0.38, -1.34 |
| fast with high R and C | ff | 1.98 V | 85 C | high | 0.00174 | 283.1 | 1181 | 2119 | 2.74, -0.42 |

No block missed a row or stopped working at a crossing, so none became a row of its own.

## The ring check

R/C extraction cannot see a missing dummy or guard ring, so `make check-rings` runs `checks/rings.py` (KLayout Python) on every layout that holds an array or transistors. It reports each finding on its own line and exits 1, and it exits 2 on a file or cell that it cannot read or a cell with nothing to check.

| finding | rule |
|---|---|
| missing dummy, MIM unit | every active unit of an array has a unit at the array's pitch on all eight sites around it (a unit whose bottom plate is tied to its top by a via3 is a dummy) |
| missing guard ring | every NMOS group lies inside a hole of a closed p-tap ring, and every PMOS group inside a closed n-tap ring in n-well |
| missing dummy, transistor row | with `--matched` (pairs, mirrors and both comparator cells), the first and last gate of every row are dummies, with gate and both sides on one net |

It recognises a MIM dummy only by that via3 tie, checks ring closure but not ring width or contacts, and follows ties up to met2.

## Open items of release 0.1

LVS of the two lone rings stays open with a reason that starts with `tool:`, because `signoff` fails a cell whose schematic holds no device. The same ring generator passes LVS inside the pair, mirror and gate cells.

Release 0.1 can't be cut while these two rows stand. A release needs `signoff run --release` to end in SIGNOFF PASS, and these rows keep `primitives:lvs` failing. They are not rows that three attempts showed out of reach, so they can't stand at a release either. The rings are signed off only inside the cells that use them, until `signoff` can match a cell with no device or the rings are dropped from the release's cell list.
