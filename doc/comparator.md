# Comparator

## The comparator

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

## The comparator bench

`benches/comparator_offset.sp` clocks the comparator every 15 ns and prints these figures. `signoff` runs it at tt, ss and ff and on 40 mismatch samples at tt.

| figure | how it is found | row |
|---|---|---|
| `offset_mv` | a binary search of 12 steps over plus and minus 40 mV of differential input, two clock cycles a step with alterparam, deciding from `outp` after the second. The bench fails, with no figure, when the decisions at -40 mV and +40 mV do not differ | `offset`, mean plus and minus 3 sigma within 25 mV over 40 samples at tt, and `systematic_offset`, within 1.25 mV (one LSB at 6 pF and ss) without mismatch at tt, ss and ff |
| `decision_ns` | clock edge to output, both crossing vdd/2, for an input 1.25 mV beyond the offset after a cycle 1.25 mV on the other side, the worse of the two signs | `decision_time`, at most 100 ns |
| `integration_ns` | clock edge until the common mode of x and y has fallen by 50 mV, at the offset | none |
| `noise_uv` | a `.noise` run of `comparator_stage` with `clk` at vdd, the inputs at VCM and p and q held at their mean over the integration window, integrated from f_max/1e5 to f_max = 1/(2 T_int) | `comparator_noise`, at most 310 uV |
| `energy_pj` | charge from vdd over the clock period of one decision at 1.25 mV, times vdd, the worse of the two signs | `comparator_energy`, recorded |

The noise comes from `.noise` because a transient holds no device noise. The integration window is measured on the extracted comparator, and the noise density on the extracted input stage, which is drawn by the same procedure as the comparator's.

Figures from `signoff run signoff/cdc.toml` on the extracted netlists.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| comparator.offset_mv, 40 samples | mean 0.22, sigma 0.85, -2.32 to 2.76 | | | within 25 |
| comparator.offset_mv, no mismatch | 0.07 | 0.13 | 0.07 | within 1.25 |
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
