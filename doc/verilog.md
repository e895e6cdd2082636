# Verilog model

## The Verilog model

A chip team simulates the converter with `verilog/cdc_core.v` and `verilog/cdc.v`, not with the transistors.

| module | ports | what it does |
|---|---|---|
| `cdc_core` | the core's 21 pins in the subcircuit's order, and `cx`, the sensor as a real value in farads | samples `cx` as `s1` falls, and on each rising `clk` sets `outp` high (`outn` low) while the DAC capacitance of `b9` to `b0` lies below k Cx plus the pin-stray shift, solved by charge conservation on `topx`, `topy`, `midx` and `midy` as `analysis/cdc_model.py` does |
| `cdc` | `start`, `cx`, `code[9:0]`, `done` | the core with the Timing section's sequencing. A rising `start` ends a sampling phase of at least 5 us, s2 closes 50 ns after s1 opens, each bit is tried for 1 us with the clock high from 0.5 to 0.75 us, and after the tenth bit `code` and `done` are given, s1 closes 50 ns later and the MSB is cleared 50 ns after that, the other bits 1 us later |

`cdc_core` takes the measured capacitances of one corner as parameters, and `cdc` passes them from `cdc_params.vh` on the include path. `make verilog-params` writes them from the sar records of `signoff run signoff/cdc.toml` into `build/verilog/CORNER/cdc_params.vh`, and `verilog/cdc_params.tcl RECORD HEADER` does the same for any record. A bench of `cdc_core` alone includes the header inside the model's `#( )`, as `tests/cases/verilog/tb_misuse.v` does. The offset is 0, because the drawn comparator's offset without mismatch is about 0.1 LSB (the row `systematic_offset`). To convert the values of a file, one value in farads a line, run these from the project's root.

    iverilog -g2012 -I build/verilog/tt -o build/verilog/tb_cdc.vvp verilog/tb_cdc.v verilog/cdc.v verilog/cdc_core.v
    vvp -n build/verilog/tb_cdc.vvp +sensors=FILE

The model reports each misuse with `$error` and counts it in `reports`, since Icarus Verilog exits 0 after `$error`. `verilog/tb_cdc.v` and the tests' benches end with `$fatal` when a count is not zero.

| misuse | limit |
|---|---|
| a control input (`s1`, `s2`, `b9` to `b0`, `clk`) X or Z while `s1` or `s2` is high | none allowed |
| `s1` and `s2` high together | none allowed |
| non-overlap gap between `s1` and `s2`, either way | at least 50 ns |
| rising `clk` after a change of `b` | at least 0.5 us, less 1 ns, because the bench logic of `benches/convert.sp` gives exactly 0.5 us |
| sensor value as `s1` falls | 0 to 6 pF |

A parameter that is missing or lies more than 10 percent from its units times `UNIT` stops the run with `$fatal` at time 0. Verilator's `--lint-only -Wall` passes with five kinds of warning turned off where the source says why, for the delays and events of a timed model (`BLKSEQ`, `ZERODLY`, `PROCASSINIT`) and the analog pins that carry no logic (`UNUSEDSIGNAL`, `UNDRIVEN`).

`signoff/views.toml` holds the model to the extracted core. Its bench `benches/model_code.tcl` converts 0.7, 3.0 and 5.3 pF on the extracted core with the ideal bench logic of `benches/convert.sp`, converts the same values through `cdc`, and prints `code_difference`, which the row `model_code` holds to at most 1. A difference of 1 follows from any shift of a transition under 1 LSB. At ss the core reads one code below the model at all three values, so its transitions lie a fraction of an LSB above the model's there. The bench stops, naming the missing file, when no cdc run and `make verilog-params` came first. From `signoff run signoff/views.toml` on this change, with the sar records of the 8-core CI run of commit 81cd18c:

| corner | core at 0.7 / 3.0 / 5.3 pF | model | code_difference |
|---|---|---|---|
| tt | 154 / 448 / 741 | 155 / 448 / 741 | 1 |
| ss | 136 / 396 / 656 | 137 / 397 / 657 | 1 |
| ff | 176 / 509 / 842 | 176 / 509 / 842 | 0 |

The fault `model_bits_swapped` tries bit 8 in the MSB's cycle and the MSB in bit 8's, which turns 741 into 511 at tt, and `spec:model_code` catches it.
