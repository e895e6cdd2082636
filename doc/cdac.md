# Converter array

## The split array

`ceral::split_array` draws the converter's array `cdac` from the group table in `layout/cdac.tcl`, which the layout and the netlist both read. The table gives the upper groups, the lower groups and the units of Cs. The core holds X and Y as two instances of this one cell. Two instances keep each array's `mid` inside its own ring, far from the other array's top plate, and one cell serves both arrays, so LVS and the bench sign it off once.

The upper and lower halves are two grids of 4 columns by 8 rows, side by side. A column of dummy units stands between them, and one ring of dummy units goes round both, so the cell has 11 by 10 sites at a pitch of 12.3 by 12.8 um. Each half is placed common-centroid by point-mirrored pairs of sites and has no centre site. The lower half holds its 31 units and Cs. The upper half holds its 31 units and a spare unit with both plates on `top`. Cs and the spare take the top-row site beside the separator. Each half's single unit takes the mirrored site in the bottom row, so no bit wire runs under Cs or the spare.

- The upper straps (`top`) and the lower straps (`mid`) are never neighbours, because 1 fF between `mid` and `top` moves the lower half by 0.16 LSB. The separator's met4 band runs between them.
- Each unit reaches its bit wire through a short met3 tab into the row gap below it. The met2 bit wires run south under the plates of their own column, which shield them from the met4 straps, to one met3 bus per bit below the ring. Met3 that is not part of a plate must keep 1.34 um from every capm (capm.11), so the tabs are plate extensions and all other met3 lies outside the array.
- Cs has its top plate under a `mid` strap like every lower unit. Its bottom plate is tapped north onto a met2 wire that runs under the north ring and west to the `top` exit, where a via stack joins the two. The spare is shorted to its strap by a via3 on a tab.
- The straps reach as far south of the array as the bus reaches north, so the bottom row sees the same strap ends as the top row. In a draft that stopped the straps 0.1 um past the bottom row, each unit there weighed 0.3 fF less after extraction.

A first draft ran the bit wires beside the straps, as `ceral_cap_array5` does, and wired Cs and the spare to `top` through the same channels. On its extracted netlist, evaluated outside the repository, the MSB's carry error was 1.45 LSB. A wire beside a strap couples to `top` by its length and not by its group's units, and the channel wires of `top` ran beside bit wires. With the wires under the plates the same evaluation gave 0.12 LSB, and the bench agrees.

The generator stops with a message beginning `ceral:` and writes no file when the cell name or the side is illegal, the column count is odd or not a whole number, Cs or a group has fewer than one unit or is not a whole number, a half has no group, the halves have different numbers of groups, or the unit is too narrow to hold its column's wire slots under its strap (2.92 um for the converter's table).

## The converter array bench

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
