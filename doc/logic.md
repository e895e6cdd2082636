# Logic cells

The SAR logic of release 0.4 is to be drawn at transistor level from six cells of the library's own: an inverter, NAND2, NOR2, a latch-based clock gate and a static master-slave D flip-flop with and without an asynchronous reset. No kit standard cell is used. Every cell is built from stages, each an inverter, NAND2, NOR2 or clocked inverter, and every cell has the same height, so that cells placed side by side abut on their rings and rails.

## Cells and ports

| cell | ports, in the subcircuit's order | function | devices | width (um) | area (um2) |
|---|---|---|---|---|---|
| ceral_logic_inverter | a, y, vdd, vss | y = not a | 2 | 5.07 | 47.7 |
| ceral_nand2 | a, b, y, vdd, vss | y = not (a and b) | 4 | 6.18 | 58.1 |
| ceral_nor2 | a, b, y, vdd, vss | y = not (a or b) | 4 | 6.18 | 58.1 |
| ceral_clock_gate | clk, en, gclk, vdd, vss | gclk = clk and en, with en latched while clk is low | 16 | 16.48 | 155.0 |
| ceral_flop | clk, d, q, vdd, vss | q takes d on the rising edge of clk | 26 | 26.17 | 246.1 |
| ceral_flop_reset | clk, d, rst_n, q, vdd, vss | the same, and q is low at once while rst_n is low | 32 | 30.66 | 288.4 |

Every cell is 9.405 um high. The areas are the bounding boxes that `signoff run signoff/sar_logic.toml` reports. `vdd` and `vss` are the straps of the rings, in met1, and every other port is a met2 column labelled inside the cell.

Every nfet is nfet_01v8 of W = 0.6 um and L = 0.15 um, and every pfet is pfet_01v8 of W = 0.6 um and L = 0.25 um. A pfet of L = 0.15 um would leak about 80 nA per um at ff and 85 C, against about 70 pA per um at 0.25 um, so the generator refuses a shorter pfet (the design review, V3). A finger of 0.6 um is close to the least, 0.57 um, that holds one met1 track over its diffusion, which keeps the gate capacitance, and so the switching energy, low.

## The stages

| stage | nfets | pfets |
|---|---|---|
| inv a, y | y to vss, gate a | y to vdd, gate a |
| nand a, b, y | y, a, b, vss in series | a and b from y to vdd in parallel |
| nor a, b, y | a and b from y to vss in parallel | y, a, b, vdd in series |
| tri in, en, enb, y | y, in, en, vss in series | y, in, enb, vdd in series |

The clocked inverter drives `y` with the inverse of `in` while `en` is high and `enb` low, and leaves it floating otherwise. Only clocked inverters may share an output.

The clock gate is `inv clk, clkb`, `tri en, clkb, clk, nb`, `inv nb, n`, `tri n, clk, clkb, nb` and `nor clkb, nb, gclk`. The latch is open while `clk` is low, and the NOR passes `clk` only while the latched `en` is high, so `gclk` can't glitch when `en` moves while `clk` is high.

The flip-flop buffers its clock into `clkb` and `clki` and has a master latch (`tri d, clkb, clki, m`, `inv m, mb` and the feedback `tri mb, clki, clkb, m`), a slave latch (`tri m, clki, clkb, s`, `inv s, qb` and the feedback `tri qb, clkb, clki, s`) and an output inverter from `qb` to `q`, so the load on `q` never reaches a latch node. The master is open while `clk` is low and the slave while it is high.

The flip-flop with reset adds `inv rst_n, rst`, and replaces the master's inverter with `nor m, rst, mb` and the slave's with `nand s, rst_n, qb`. While `rst_n` is low, `qb` is high and `q` low at once, the slave's feedback holds `s` low while `clk` is low, and the master's feedback holds `m` high while `clk` is high, so `s` stays low through either clock level and `q` does not glitch when `rst_n` is released.

## The drawn cells

`ceral::logic_cell` (in `layout/ceral/logic.tcl`, built by `make` from `layout/logic.tcl`) draws a cell from its list of stages, its ports and its sizes. Each stage's nfets are one strip drawn by `draw_row` in a p-tap ring at the bottom of the cell, and its pfets one strip in an n-well ring above, 1.0 um clear of the p-tap ring. Each strip carries one met1 track over its diffusion, the stage's output, and its gates reach poly bars above and below in met1. The regions on a rail drop in li straight to their ring, on the side away from the bar next to them.

Between the stages, and at both ends, stand gaps of met2 columns. A stage runs its output right into the next gap and its gate bars left into its own gap. The output tracks and the gate bars sit at different heights, so no two lines of one gap meet. A net with columns in more than one gap, such as the clocks inside a flip-flop, is joined by a met3 line across the cell, at a height clear of the net's via1s.

Both rings span the whole cell, and the cell's edges are the rings' outer edges. The `vss` strap runs along the bottom of the p-tap ring and the `vdd` strap along the bottom of the n-well ring, and both reach the cell's edges in met1. When two cells abut, their rings touch and their straps join. The n-well reaches 0.2 um past the cell's edges.

`xschem/ceral_logic_inverter.sch` and the other five schematics are each cell's LVS reference, drawn apart from the generator. The generator writes only the GDS. It refuses a pfet under 0.25 um, an nfet under 0.15 um, a finger too narrow for its track, a ring under 0.41 um, an unknown stage, a stage with the wrong count of nets, a net named `vdd`, `vss` or `x_*`, a stage that drives its own input, two stages other than clocked inverters on one net, a net that is neither driven nor a port, and ports that are unknown, repeated or without `vdd` and `vss`. It writes nothing when it refuses (`tests/test_logic_generators.py`).

### A row of abutted cells

`ceral::logic_row` abuts logic cells drawn in the same run. `layout/logic.tcl` draws `ceral_logic_row`, all six cells and a second inverter side by side, for the ring check. `make check-rings` finds every ring of the row closed, 14 in all, as it does in each cell alone. `signoff`'s drc check passed on the row once outside CI, from a copy of the configuration in `build/` that names it as its only cell.

## Benches

`signoff/sar_logic.toml` runs both benches on the extracted cells at tt, ss and ff.

`benches/logic_gates.sp` (bench `gates`) steps the inverter, NAND2 and NOR2 through every input state, 10 ns each, and runs the clock gate through 16 slots in which `en` moves while `clk` is low and while it is high. Each output drives one logic inverter and is sampled 9 ns into its slot. A sample is wrong unless it lies within a tenth of the supply of its expected rail. The bench prints each cell's count and their sum, `wrong_outputs`.

`benches/flop.sp` (bench `flop`) runs both flip-flops, each with q on one logic inverter and its own supply, and the clock gate, with gclk on one logic inverter and its own supply, from a clock at 4 MHz with 0.1 ns edges.

| figure | how |
|---|---|
| clock_to_output_ns | clk rising to q at VDD/2, for q rising and falling in each flip-flop, the largest of the four |
| setup_ns | a binary search of 12 halvings of the lead of d before a capture edge, between -2 and 30 ns (steps of 7.8 ps), for d rising and falling in each flip-flop, the largest smallest lead that still captured. The bench first checks that q keeps its old level at -2 ns and takes the new one at 30 ns, and stops with an error otherwise |
| reset_wrong_outputs | 11 samples of the reset flip-flop's q before, 3 ns into, through and after two pulses of rst_n low, one with clk low and one with clk high |
| flop_clock_ff and the three like it | each flip-flop's charge from its own supply over four periods with d held low, and four with d toggling every period, over VDD and the periods |
| clock_gate_off_ff, clock_gate_on_ff | the clock gate's charge over the same windows, with en low and then high |
| flop_leakage_na and the two like it | each cell's static current from an operating point with clk, d and en low and rst_n high |

The charge is counted on a 1 pF capacitor that a current-controlled source fills with the supply's current, because the plain integral of a supply's current over the simulator's steps moved by 9 percent with the step size on these cells. The charge that the sources of `clk`, `d` and `en` put into the pins is not counted. The deck integrates with Gear's method, whose steps do not ring after each edge. The operating point starts both slave latches low and takes a thousandth of the simulator's default gmin, which would otherwise add 9 to 18 pA at tt to cells that leak 2 to 5 pA. It stops the bench if q or gclk is off the low rail.

### Figures

From `signoff run signoff/sar_logic.toml` on the extracted cells:

| row | figure | tt | ss | ff | limit |
|---|---|---|---|---|---|
| truth_table, own | gates.wrong_outputs | 0 | 0 | 0 | at most 0 |
| setup, own | flop.setup_ns | 0.344 | 0.914 | 0.180 | at most 25 |
| reset, own | flop.reset_wrong_outputs | 0 | 0 | 0 | at most 0 |
| clock_to_output, stretch | flop.clock_to_output_ns | 1.008 | 1.859 | 0.688 | recorded |

| figure (ns) | tt | ss | ff |
|---|---|---|---|
| ceral_flop, q rising / falling | 0.942 / 0.950 | 1.798 / 1.647 | 0.616 / 0.631 |
| ceral_flop_reset, q rising / falling | 1.008 / 0.981 | 1.859 / 1.821 | 0.688 / 0.685 |
| setup of ceral_flop, d rising / falling | 0.078 / 0.328 | 0.125 / 0.828 | 0.055 / 0.172 |
| setup of ceral_flop_reset, d rising / falling | 0.102 / 0.344 | 0.156 / 0.914 | 0.078 / 0.180 |

The worst setup, 0.914 ns at ss, is 3.7 percent of the row's 25 ns. The same benches on the schematics (`signoff sim --schematic`) gave 0.41, 0.70 and 0.29 ns of clock-to-output delay and 0.14, 0.31 and 0.09 ns of setup, so the layout's wiring and junctions more than double both. Adding the clock gate to the deck moved the delays by up to 4.8 percent and two setups by one step of the search, with the flip-flops' netlists unchanged. The delays carry that much of the simulator's error at its default tolerances, and a run at reltol = 1e-4 agreed with itself before and after within 0.6 percent.

### Switched capacitance and leakage

| figure | tt | ss | ff |
|---|---|---|---|
| ceral_flop, d held (fF a period) | 32.19 | 31.75 | 32.74 |
| ceral_flop, d toggling (fF a period) | 58.35 | 57.16 | 59.52 |
| ceral_flop_reset, d held (fF a period) | 35.02 | 34.64 | 35.58 |
| ceral_flop_reset, d toggling (fF a period) | 62.65 | 61.70 | 63.94 |
| ceral_clock_gate, en low (fF a period) | 11.71 | 11.60 | 11.81 |
| ceral_clock_gate, en high, gclk on one inverter (fF a period) | 20.80 | 20.35 | 21.34 |
| ceral_flop, static current (nA) | 0.0044 | 0.0016 | 0.138 |
| ceral_flop_reset, static current (nA) | 0.0053 | 0.0019 | 0.157 |
| ceral_clock_gate, static current (nA) | 0.0018 | 0.0006 | 0.063 |

At ff and 1.98 V a flip-flop with d held takes 32.74 fF times 1.98 V squared, 0.128 pJ a period, and 0.233 pJ with d toggling. That is twice the 0.067 pJ a period that the design review's finding V3 took for 0.5 um devices. The schematics give 10.5 and 11.2 fF at tt and ff with d held, a third of the extracted figure, because their devices carry no junction area and no wiring. The clock gate's en-high figure includes the latch's one change as en rises inside its window, about 1.5 fF a period.

A hand count of the extracted `ceral_flop` comes close to the figure with d held. Only `clkb` and `clki` swing a full period, each charged once from vdd. `clkb` carries 9.21 fF of wiring capacitance, the sum of the capacitors on it in the extracted netlist of the first `signoff run signoff/sar_logic.toml` of this change, the gates of three nfets and three pfets (5.39 fF at 0.61 and 1.18 fF each) and two drains (1.11 fF), 15.7 fF in all. `clki` carries 8.11 fF of wiring, two nfet and two pfet gates (3.60 fF) and two drains, 12.8 fF. The device figures are the single devices' gate and drain capacitance at tt from the operating point in `tests/test_flop.py`, without junction area. The sum, 28.5 fF, is 89 percent of the bench's 32.2 fF at tt. The count leaves out the drains' junction area, the clocked inverters' inner nodes and the current through both devices of a stage while its input moves. The wiring of the two clock nets makes up 61 percent of the count. With en low, the clock gate swings only `clkb`, whose two gates of each kind and two drains count 4.71 fF on the schematic against the bench's 3.82 fF, and about 11.4 fF with the 6.72 fF of its extracted wiring against 11.71 fF.

### What the figures mean for the SAR logic

The logic's own rows in `signoff/sar_logic.toml` allow 50 pJ a conversion and 0.1 uA of idle current with the clock running, at every corner. At ff, 50 pJ is about 390 flip-flop periods with d held, and thirty flip-flops clocked through all 61 periods of a conversion would take 1830, so the clock gate must stop most of them, as the plan says.

The idle row is the harder one. At 4 MHz and 1.98 V, 0.1 uA is 12.6 fF switched a period. A flip-flop that sees the clock in idle takes 32.74 fF a period, 0.26 uA, and a clock gate with en low takes 11.81 fF, 94 nA, on its own. The leakage of thirty flip-flops at ff is about 5 nA and does not matter. The plan's idle, in which "only the `start` input stage sees the clock", therefore fails the row with any flip-flop or clock gate of this library as that stage. In idle no cell may switch an inner node with the clock. The clock has to stop at a gate whose output and inner nodes hold while it is disabled, such as a NAND2 with the clock on one input, and its enable from `start` must not cut a clock pulse short. The design review records this as finding V6.

### Second routes

| figure | second route | test |
|---|---|---|
| wrong_outputs | stand-ins from `tests/cases/logic_gates/` with one, three and four planted wrong samples, each counted against its own cell | `tests/test_logic_gates.py` |
| setup_ns | stand-in flip-flops of planted setup, 25.1 ns (past the row) and 24.9 ns (inside), found within 0.02 ns, and searches whose bounds do not bracket the setup, which must stop the bench | `tests/test_flop.py` |
| clock_to_output_ns | stand-ins with q rising slower than falling and the reverse, each found within 0.01 ns and the larger taken in either order. On the schematic at tt, q rising in `ceral_flop` against a hand sum of four stages, t = C (VDD / 2) / I with C from the devices' gate and drain capacitance and I the effective current (I_H + I_L) / 2, within a factor of 1.6 either way | `tests/test_flop.py` |
| reset_wrong_outputs | a stand-in whose reset does nothing | `tests/test_flop.py` |
| flop_clock_ff, flop_data_ff | stand-ins that draw planted charges a clock edge and a data edge, found within 0.1 percent | `tests/test_flop.py` |
| clock_gate_off_ff, clock_gate_on_ff | a stand-in clock gate of planted charges found within 0.1 percent, one that ignores en, whose two figures must be equal, and on the schematic at tt the en-low figure against a hand count of `clkb`'s gates and drains, within a factor of 1.5 either way | `tests/test_flop.py` |
| the three leakages | stand-ins of planted static current found within 0.1 percent | `tests/test_flop.py` |

The hand estimate of the delay from the devices' on-current alone came to about half of the bench's delay, because the 0.6/0.25 um pfet draws 1 uA at half gate drive against 54 uA at full drive, so each stage waits on its input's ramp. The test therefore uses the effective current. It gives 0.484 ns against the schematic's 0.385 ns, a ratio of 0.80.
