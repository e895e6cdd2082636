# SAR bench and converter study

## The sar bench

`benches/sar.tcl` runs once per corner under `signoff` on the extracted core and feeds `analysis/sar.py`. The weights of X and Y, the `mid` parasitic and coupling come from the capacitors of the extracted netlist, with the MIM value of a one-device run at the corner, by the cdac bench's definitions. The pin parasitics and the top-plate parasitics come from charges on the core, the comparator's noise from `.noise` of the input stage copied from the netlist at the core's integration bias, and the leakage drift as the settle bench takes it. The bench adds the specified 1 pF to each pin, writes `sar_input.txt` into its run folder as the record of what the loop was fed, and runs the loop with 40 mismatch samples, the offset at plus and minus 25 mV, the coherent sine and the ramp. It runs the loop again under the kit's older MIM mismatch of 2.8 percent um over the side for the recorded `dnl_old_mismatch_lsb`. It stops on a netlist it can't read, a node without capacitance, a failed simulation, and a noise that is zero or not a number.

This is the measured table from `signoff run signoff/cdc.toml` with the mid nodes started at VCM (`doc/core.md`, The core's benches).

| figure | tt | ss | ff | limit | worst margin |
|---|---|---|---|---|---|
| enob (mean less 3 sigma) | 9.432 | 9.259 | 9.604 | at least 8.8 bit | 0.46 bit at ss |
| dnl_max_lsb (mean plus 3 sigma) | 0.328 | 0.299 | 0.379 | at most 0.8 LSB | 0.42 LSB at ff |
| inl_max_lsb (mean plus 3 sigma) | 0.354 | 0.307 | 0.353 | at most 1.0 LSB | 0.65 LSB at tt |
| gain_error_pct against equation (4) | -1.42 | -1.59 | +1.27 | within 2 percent (stretch) | 0.41 percent at ss |
| enob against the paper's 9.3 bit | 9.432 | 9.259 | 9.604 | at least 9.3 (stretch) | missed at ss by 0.04 bit |
| dnl_old_mismatch_lsb | 0.867 | 0.872 | 0.898 | recorded (stretch) | |
| noise_uv | 114.8 | 92.5 | 136.1 | | |
| drift_uv_per_bit | +0.159 | -0.907 | +1.30 | | |
| top-plate parasitic of X (fF) | 169.1 | 167.9 | 168.8 | | |
| pin parasitic of cxp (fF), before the 1 pF | 30.6 | 31.2 | 31.0 | | |

Before the start, the drift deck's transient start gave -0.166, -0.640 and +1.61 uV a bit, the top-plate parasitic of X read 164.2 fF at ss, and the DNL read 0.320, 0.304 and 0.380 LSB. The drift and the top-plate charge both follow the comparator's input stage, which relaxes slowly with the clock low (below). The other figures moved by under 0.004 in their printed units.

The bench was run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. No binding row misses there. The loop holds capacitors and no switches, with 1 pF on each sensor pin, so the small sensor without strays is held by the transistor-level small_sensor bench instead (`doc/core.md`, The core's benches).

| crossing | enob | dnl_max_lsb | inl_max_lsb | gain_error_pct | dnl_old_mismatch_lsb |
|---|---|---|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | 9.241 | 0.306 | 0.301 | -1.59 | 0.878 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | 9.569 | 0.372 | 0.364 | +1.54 | 0.899 |
| slow with low R and C (ss, 1.62 V, -40 C) | 9.605 | 0.341 | 0.359 | -1.54 | 0.869 |
| fast with high R and C (ff, 1.98 V, 85 C) | 9.268 | 0.310 | 0.358 | -1.31 | 0.859 |

The bench also keeps the codes of the sine (`sine_codes_plus_25mv.txt`, `sine_codes_minus_25mv.txt`) and of the ramp (`ramp_codes_*.txt`, Cx in farads and the code) in its run folder, from the measured weights without mismatch, for the datasheet's spectrum and DNL and INL plots.

The stretch ENOB of 9.3 bit is missed at ss and at the two crossings with high C, which have the largest array and so the smallest LSB voltage. The gain error is close to the offset over VREF (1.39, 1.54 and 1.26 percent by hand), since the loop keeps the worse of plus and minus 25 mV. A run takes about 60 s a corner, about 20 s of it the two loops. The weights that the bench reads agree with the cdac bench's to the printed digits at tt, ss and ff. On the bench's record at tt, the noise-free loop converts 1, 3 and 5 pF to 193, 448 and 703, and `benches/convert.sp` on the extracted core gives the same codes, in runs outside the tests. The loop puts the carry bench's 600 to 601 transition (4.19975 pF) at 601.

The top-plate parasitic here (about 170 fF with the comparator's clock low) is below the 0.258 pF that the settle bench's LSB implies. The comparator's input stage relaxes slowly with the clock low, so the charge figure depends on its window (182 fF at 1 us and 155 fF at 3 us). It only scales the LSB voltage, by under 1 percent. The model can't express a lower bit's direct coupling to the top plate (0.39 and 0.51 fF for bits 2 and 3), so the bench folds it into the lower group, which keeps every weight exact. The 2 fF between `topx` and `topy` and the 2.7 fF between `cxp` and `topx` are left out of the model.

## The converter study

Before any converter layout, the design's own study is code in `analysis/`, with numpy and scipy.

| command | what it prints |
|---|---|
| `python3 analysis/sizing.py` | the unit side chosen from the sensor range and 1 pF on each sensor pin (10.8 um), the sizing table at tt, ss and ff from the kit's MIM model, the LSB voltages, kT/C and the budgets |
| `python3 analysis/sar.py INPUT` | `enob`, `dnl_max_lsb`, `inl_max_lsb` and `gain_error_pct` of the behavioural SAR loop fed with the measured capacitors of both arrays, the parasitics, the comparator noise and the leakage drift |

`analysis/cdc_model.py` is the behavioural model. It solves the four floating nodes from charge conservation at each bit step, apart from equation (4), which `analysis/sizing.py` evaluates. The SAR loop drives it with a coherent sine of 4096 samples and 127 cycles over 3.0 pF plus and minus 2.95 pF for ENOB, and with a ramp from 0 to 6 pF of 64 steps per LSB for DNL and INL. It applies plus and minus 25 mV of offset and keeps the worse result. With `mismatch_samples` in its input it draws fixed-seed unit mismatch for X and Y apart and reports the mean plus 3 sigma of DNL and INL. `mismatch_percent_um` sets the MIM mismatch (0.47 percent um over the side by default, the continuous models' figure). The `mid` coupling may be negative, as the `msb_unit_removed` fault measures it, while Cs plus the coupling stays positive. `tests/cases/sar/nominal.txt` is a reference input and documents the names. `doc/hand_analysis.md` gives the figures and the command that made each.

On the nominal input, with the 10.8 um unit and 1 pF on each pin, the loop gives ENOB 9.55, DNL 0.18 LSB and INL 0.19 LSB at 3 sigma over 40 samples (`python3 analysis/sar.py tests/cases/sar/nominal.txt`). The sar bench of the core, which measures these inputs on the extracted netlist, comes with the core in release 0.2.
