# Verilog model

## The Verilog model

A chip team simulates the converter with `verilog/cdc_core.v` and `verilog/cdc.v`, not with the transistors.

| module | ports | what it does |
|---|---|---|
| `cdc_core` | the core's 21 pins in the subcircuit's order, and `cx`, the sensor as a real value in farads | samples `cx` as `s1` falls, and on each rising `clk` sets `outp` high (`outn` low) while the DAC capacitance of `b9` to `b0` lies below k Cx plus the pin-stray shift, solved by charge conservation on `topx`, `topy`, `midx` and `midy` as `analysis/cdc_model.py` does |
| `cdc` | `clk` (4 MHz, free-running), `rst_n` (asynchronous, active low), `start`, `cx`, `code[9:0]`, `done` | the core with the clocked sequence of the SAR logic, at the clock's 250 ns resolution. A `start` sampled high on the rising edge at t0, in idle, raises `s1` for 20 periods (5 us), and the MSB is cleared on the falling edge at t0 + 125 ns and the other bits at t0 + 1.125 us. `s1` falls at t0 + 5 us and `s2` rises at t0 + 5.125 us. Ten bit cycles of 1 us follow from t0 + 5.25 us: the bit is set as its cycle begins, the core's clock is high from 0.5 to 0.75 us, and the bit takes `outp` at 1 us as the next bit is set. `s2` falls and `done` rises at t0 + 15.375 us. `code` is the bits themselves, so it holds the code until the next sampling phase, and `done` stays high until the next t0. A `start` during a conversion or a return is ignored. A low `rst_n` drops `s1`, `s2`, the core's clock and `done` at once but never touches the bits, and its release runs one return, a sampling phase of 20 periods from the next rising edge with the MSB cleared first, after which the logic idles with the bits at zero and `done` low |

`cdc_core` takes the measured capacitances of one corner as parameters, and `cdc` passes them from `cdc_params.vh` on the include path. `make verilog-params` writes them from the sar records of `signoff run signoff/cdc.toml` into `build/verilog/CORNER/cdc_params.vh`, and `verilog/cdc_params.tcl RECORD HEADER` does the same for any record. A bench of `cdc_core` alone includes the header inside the model's `#( )`, as `tests/cases/verilog/tb_misuse.v` does. The offset is 0, because the drawn comparator's offset without mismatch is about 0.1 LSB (the row `systematic_offset`). To convert the values of a file, one value in farads a line, run `make verilog-params` and then these from the project's root.

    iverilog -g2012 -I build/verilog/tt -o build/verilog/tb_cdc.vvp verilog/tb_cdc.v verilog/cdc.v verilog/cdc_core.v
    vvp -n build/verilog/tb_cdc.vvp +sensors=FILE

`verilog/tb_cdc.v` runs a 4 MHz clock, holds `rst_n` low for 1 us, waits for the return that follows, and then raises `start` for one period in idle for each value and prints `code CX CODE` at `done`. If you add `+vcd=FILE` to the `vvp` line, it dumps the signals, among them `dut.s1`, `dut.s2`, `dut.b` and `dut.cclk`, the core's clock. `tests/cases/verilog/tb_sequence.v` runs the same model through a reset in idle, a reset in bit 5's cycle, and a `start` during the return and during a conversion.

The model reports each misuse with `$error` and counts it in `reports`, since Icarus Verilog exits 0 after `$error`. `verilog/tb_cdc.v` and the tests' benches end with `$fatal` when a count is not zero.

| misuse | limit |
|---|---|
| a control input (`s1`, `s2`, `b9` to `b0`, `clk`) X or Z while `s1` or `s2` is high | none allowed |
| `s1` and `s2` high together | none allowed |
| non-overlap gap between `s1` and `s2`, either way | at least 50 ns |
| rising `clk` after a change of `b` | at least 0.5 us, less 1 ns, because the bench logic of `benches/convert.sp` gives exactly 0.5 us |
| sensor value as `s1` falls | 0 to 6 pF |
| a change of `b9` to `b0` while `s1` and `s2` are both low, when the top plates float on the array alone | none allowed |

A parameter that is missing or lies more than 10 percent from its units times `UNIT` stops the run with `$fatal` at time 0. Verilator's `--lint-only -Wall` passes with four kinds of warning turned off where the source says why. `cdc_core` needs three for a model timed by events (`BLKSEQ`, `PROCASSINIT`) and for the analog pins that carry no logic (`UNUSEDSIGNAL`). The clocked `cdc` needs one, `PINCONNECTEMPTY`, because it leaves the core's analog pins and `outn` open, where the delay-timed `cdc` needed four.

`signoff/views.toml` holds the model to the extracted core. Its bench `benches/model_code.tcl` converts 0.7, 3.0 and 5.3 pF on the extracted core with the ideal bench logic of `benches/convert.sp`, converts the same values through `cdc`, and prints `code_difference`, which the row `model_code` holds to at most 1. A difference of 1 follows from any shift of a transition under 1 LSB. At ss the core reads one code below the model at all three values, so its transitions lie a fraction of an LSB above the model's there. The bench stops, naming the missing file, when no cdc run and `make verilog-params` came first. From `signoff run signoff/views.toml` on the clocked `cdc`, with the sar records of this build's `signoff run signoff/cdc.toml`:

| corner | core at 0.7 / 3.0 / 5.3 pF | model | code_difference |
|---|---|---|---|
| tt | 154 / 448 / 741 | 155 / 448 / 741 | 1 |
| ss | 136 / 396 / 656 | 137 / 397 / 657 | 1 |
| ff | 176 / 509 / 842 | 176 / 509 / 842 | 0 |

The delay-timed `cdc` of release 0.3 gave the same figures with the sar records of the 8-core CI run of commit 81cd18c.

The fault `model_bits_swapped` tries bit 8 in the MSB's cycle and the MSB in bit 8's, which turns 741 into 511 at tt, and `spec:model_code` catches it in the same run.
