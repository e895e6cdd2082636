# Faults

Each fault is a patch that `signoff` applies to a copy of the project, whose first lines say that it is a deliberate test bug. The entries stand in `signoff/primitives.toml`, `signoff/cdc.toml`, `signoff/vbuf.toml`, `signoff/vbuf_fc.toml` and `signoff/views.toml`. The other faults of release 0.4 are declared in `signoff/sar_logic.toml` and `signoff/primitives_sg13g2.toml`, and their patches stand in `signoff/pending` until the parts that they change are built.

| fault | planted by | caught by |
|---|---|---|
| a MiM-to-MiM spacing cut | `tests/faults/mim_spacing_cut.patch` cuts the array's row gap to 0.6 um | drc (capm.2a) |
| a missing dummy ring | `tests/faults/missing_dummy_ring.patch` skips the ring sites in the array generator | the ring check, "missing dummy" |
| a missing guard ring | `tests/faults/missing_guard_ring.patch` skips the ring in the pair generator | the ring check, "missing guard ring" |
| missing transistor dummies | `tests/faults/missing_transistor_dummies.patch` generates the pair with no dummies, in layout and netlist alike | the ring check with `--matched`, "missing dummy" |
| an input device at twice its width | `tests/faults/comparator_double_width.patch` gives the `inp` device 32 fingers against 16, in the schematic and the layout alike | `spec:systematic_offset`, at -13.25, -10.38 and -16.22 mV at tt, ss and ff. The entry that expects `spec:offset` is a listed miss |
| one unit removed from the upper MSB group | `tests/faults/msb_unit_removed.patch` sets the upper groups of `layout/cdac.tcl` to 15, 8, 4, 2 and 1 units | `spec:bit_weights`, at 33.3 to 33.4 LSB, and `spec:dnl` |
| one extra unit in Cs | `tests/faults/cs_extra_unit.patch` sets Cs of `layout/cdac.tcl` to 2 units | `spec:bit_weights`, at 30.8 to 31.5 LSB, and `spec:dnl` |
| bit 7's drivers of both arrays at half size, the third review's random draw | `tests/faults/bit7_driver_half.patch` puts `ceral_driver2` in place of `ceral_driver4` in the core generator's driver list and in `xschem/cdc_core.sch` | not caught, the entry expects `spec:return_excursion` and is a listed miss |
| the reset and s2 switches at half width, the fourth review's random draw | `tests/faults/lvt_switches_half.patch` gives `ceral_tgate_lvt` and the schematic's devices of Y's reset 2 fingers a device in place of 4, and the core generator's `reset` and `s2` switch rows of both sides 2 fingers | not caught, the entry expects `spec:settling` and is a listed miss |
| the buffer's Miller capacitor removed | `tests/faults/vbuf_miller_cap_removed.patch` takes the capacitor out of `ceral::vbuf` and out of `xschem/vbuf.sch`, and leaves the nulling resistor open at `yz` | `spec:phase_margin_min` of `signoff/vbuf.toml`, at -39.1 to -34.3 degrees |
| the folded-cascode buffer's Miller capacitor removed | `tests/faults/vbuf_fc_compensation_removed.patch` takes the capacitor out of `ceral::vbuf_fc` and out of `xschem/vbuf_fc.sch`, and leaves the nulling resistor open at `yz` | `spec:phase_margin_min` of `signoff/vbuf_fc.toml`, at -101.5 to -91.6 degrees |
| a top-plate net opened in the layout | `tests/faults/topx_strap_open.patch` leaves out the met4 strap from the X array's top exit in the core generator | lvs |
| bits 9 and 8 swapped in the Verilog model's sequencing | `tests/faults/model_bits_swapped.patch` makes `verilog/cdc.v` try bit 8 in the MSB's cycle and the MSB in bit 8's | `spec:model_code` of `signoff/views.toml`, at 230 codes (741 read as 511 at tt) |
| one figure of the committed datasheet changed | `tests/faults/datasheet_figure_changed.patch` changes the core's area in `doc/datasheet.md` by 1 um2 | the rebuilt item of `signoff/views.toml` |

`tests/test_faults.py` also applies the spacing cut to a copy and finds capm shapes closer than 0.84 um in the rebuilt array, and none in the clean one.

Both array faults patch the group table that the layout and the netlist read alike, so each passes LVS. Each has a second entry in `signoff/cdc.toml` that expects `spec:dnl`, which the sar bench on the whole core fails (1.84 LSB of DNL at tt for the extra Cs unit, in `signoff sim` on a patched copy outside CI). The extra Cs unit makes the array one row taller, so the core stands its straps, comparator and rails on the array's top edge, read from its `top` label.

The doubled input device passes LVS and moves the offset without mismatch to -13.25 mV at tt, which the row `systematic_offset` catches. The doubled device brings twice its drain capacitance to p along with twice the current, so p falls only a little faster than q. Its second entry expects `spec:offset`, the 3-sigma row over 40 samples, and stays a listed miss. Three runs of `signoff sim` on a patched copy, outside CI, put mean minus and plus 3 sigma inside the row's 25 mV.

| run | corner | mean less 3 sigma (mV) | mean plus 3 sigma (mV) | sigma (mV) |
|---|---|---|---|---|
| 1, the row as it stands | tt | -15.86 | -10.49 | 0.90 |
| 2, the same at ss and ff | ss | -12.97 | -7.61 | 0.89 |
| 2 | ff | -18.83 | -13.46 | 0.90 |
| 3, a second seed set (`--seed 7`) | tt | -15.73 | -11.06 | 0.78 |

At ff the row would fail only with a sigma near 3 mV, over three times the drawn comparator's, so the design is not made weaker to catch it.

The bit-7 drivers at half size come from the third review, which drew one of four candidate faults at random. LVS passes, because both views change, and every row that was run passes. Bit 7's group still settles within nanoseconds behind half the driver, so the figure that it moves furthest toward its limit is the return excursion, which the fault's entry expects. The carry residue that `make carry-residue` gives on a patched copy is the second largest move. Both are from runs on the extracted core, the excursion and the settling error from the faults check of `signoff run signoff/cdc.toml`, and the carry figures from `signoff sim` and `make carry-residue` on a patched copy.

| figure | clean, tt / ss / ff | bit 7 at half size, tt / ss / ff | limit |
|---|---|---|---|
| settle.rail_excursion_v | 0.197 / 0.073 / 0.197 | 0.239 / 0.099 / 0.243 | at most 0.3 |
| carry residue 127 to 128 (LSB) | -0.015 / -0.001 / -0.026 | -0.077 / -0.087 / -0.075 | the carry bench's trials at 0.25 |
| settle.error_lsb, worst | 0.051 / 0.059 / 0.071 | 0.054 / 0.061 / 0.071 | at most 0.5 |
| carry.wrong_decisions | 0 / 0 / 0 | 0 / 0 / 0 | at most 0 |

The fault uses 41 and 45 percent of the excursion's margin at tt and ff, and about a third of the carry residue's. The carries that hold bit 7 move down by 0.05 to 0.09 LSB. The likely cause is the one that `doc/core.md` gives for unit drivers, a smaller driver that recovers more slowly from the comparator's clock kick. No row is set to catch it, since a limit chosen for this fault is not a design limit.

The reset and s2 switches at half width come from the fourth review's random draw. Both views change, so LVS passes (`signoff run signoff/cdc.toml --only drc,lvs` on a patched copy, 9 of 9 cells, 446 devices in the core). The s2 switch sits in series with Cx while the DAC settles, so the entry expects the settling row. Run 1 is the faults check of `signoff run signoff/cdc.toml`. Runs 2 and 3 are `signoff sim` of the carry bench of `signoff/cdc.toml` and of the kick bench of `signoff/vbuf.toml` on a patched copy outside CI. All are on the extracted core, and the clean figures are from `signoff run` of the same configurations on the same tree. On the same patched copy, the loop bench of `signoff/vbuf.toml` kept `phase_margin_min` at 64.8 degrees or more.

| run | figure | clean, tt / ss / ff | switches at half width, tt / ss / ff | limit |
|---|---|---|---|---|
| 1, settle bench | settle.error_lsb, worst | 0.051 / 0.059 / 0.071 | 0.065 / 0.229 / 0.062 | at most 0.5 |
| 1, settle bench | settle.rail_excursion_v | 0.197 / 0.073 / 0.197 | 0.250 / 0.128 / 0.270 | at most 0.3 |
| 2, carry bench | carry.wrong_decisions | 0 / 0 / 0 | 0 / 0 / 0 | at most 0 |
| 3, kick bench | kick.error_lsb | -0.075 / -0.022 / -0.221 | -0.163 / -0.189 / -0.125 | within 0.5, a stretch row |
| 3, kick bench | kick.supply_ua | 2.125 / 2.079 / 2.551 | 2.122 / 2.081 / 2.550 | at most 3 |

The worst settling error at ss grows fourfold, to 0.229 LSB for the MSB at the 511 to 512 transition (0.015 LSB there clean), and still uses less than half of the row. The return excursion moves furthest toward its limit, to 90 percent of it at ff. The kick error stays within the stretch row at every corner. The fault stays a listed miss, since it leaves the converter within every row that was run, and no limit or design is changed to catch it.
