# Hand analysis of the converter

This guide walks you through the sizing study of Ceral's converter. Every figure in it is printed by `python3 analysis/sizing.py`, unless the text names another command. Run it from the top of the repository with `$PDK_ROOT` set. You can point it at another copy of the kit with `CERAL_KIT_ROOT`. The command prints each figure as a `name = value` line and then as a small table, and it stops with a message and a non-zero exit when a kit file is missing, a kit parameter cannot be parsed, or a figure is not finite. `python3 -m pytest tests/test_sizing.py` checks the study.

## What the converter compares

The converter weighs a floating sensor Cx against two identical split binary arrays, X and Y, whose top plates `topx` and `topy` are the comparator inputs. While S1 is closed, both top plates sit at VCM, every bottom plate of X sits at VREF, every bottom plate of Y sits at ground, and the sensor charges to k VREF. When S1 opens and S2 closes, the sensor sits across the two top plates. For each bit the X capacitor goes to ground and the Y capacitor to VREF, and the comparator keeps the bit while C_DAC is smaller than k Cx.

During the conversion each top plate and the sensor terminal joined to it float, so together they keep the charge that they took at sampling. Writing that charge balance for `topx` and for `topy` and subtracting the two gives the difference that the comparator sees.

    V(topx) - V(topy) = -2 (C_DAC - k Cx) VREF / (C_A + 2 Cx + C_p)
    V(topx) + V(topy) = 2 VCM

The paper prints the same balance as equation (4) ("A Novel Capacitive-to-Digital Converter Interface Based on MemCapacitors for MEMS Capacitive Sensing Applications", Section III.B).

    |Vx - Vy| = 2 (C_MSB - k Cx) / (2 Cx + C_UPPER + C_S + C_LOWER) VREF

The two forms share their numerator, so the decision threshold C_DAC = k Cx is the same in both and does not depend on the denominator. The code is therefore linear in Cx and ratiometric in VREF. The denominator sets only the voltage that one LSB gives the comparator, and there the forms differ.

| term | equation (4) as printed | split form |
|---|---|---|
| array load on a top plate | C_UPPER + C_S + C_LOWER = 63 Cu | C_A = 31 Cu + (Cu in series with 31 Cu) = 31 31/32 Cu |
| top-plate parasitic | absent | C_p |
| sign | magnitude only | V(topx) - V(topy) |

The printed denominator adds Cs and the lower half as if both sat on the top plate. In the split array the lower half reaches the top plate only through Cs, and a capacitor of one unit in series with 31 units loads the top plate with 31/32 of a unit. The printed form therefore overstates the load by about 31 units and understates the LSB voltage, by a third at 3 pF. The tables below use the split form, as the plan does, with C_p = 0.3 pF on each top plate. At tt and 3 pF the printed form gives 1.251 mV per LSB against 1.867 mV from the split form (`tt.printed_lsb_mv_3pf`, `tt.split_lsb_mv_3pf`). The study also builds both arrays, the sensor and the switches as an ideal capacitor network and solves its charge at each switching event, and that network gives the split form's 1.867 mV (`tt.network_lsb_mv_3pf`).

In `analysis/sizing.py`, `equation_4` evaluates the printed right-hand side with the absolute value dropped. Its sign is positive when C_MSB exceeds k Cx, which in this design is V(topy) - V(topx), so it is opposite in sign to `split_difference`.

The sensor pins' parasitics Cpp and Cpn are sampled at VREF and at ground and then join the top plates, so they shift every threshold to C_DAC = k Cx + (Cpp + Cpn)/4, and `ideal_code` uses that shift. The shift is exact when Cpp equals Cpn, or when VCM is VREF/2. VCM stays 0.9 V while VREF follows vdd, so at ss and ff a parasitic on one pin alone moves the threshold by about a third of an LSB more or less than the quarter. The network solve at code 431 gives these shifts for 100 fF on one pin, against 25 fF from `ideal_code` and against (Cpp (VREF - VCM) + Cpn VCM) / (2 VREF).

| corner | 100 fF on `cxp` | formula | off the quarter | 100 fF on `cxn` | formula | off the quarter |
|---|---|---|---|---|---|---|
| tt | 24.83 fF | 25.00 fF | -0.024 LSB | 24.83 fF | 25.00 fF | -0.024 LSB |
| ss | 22.09 fF | 22.22 fF | -0.368 LSB | 27.61 fF | 27.78 fF | +0.331 LSB |
| ff | 27.07 fF | 27.27 fF | +0.340 LSB | 22.55 fF | 22.73 fF | -0.402 LSB |

The study prints this table from `python3 analysis/sizing.py` (`cpp_shift_ff`, `cpp_shift_error_lsb` and the same for `cpn`). The small remainder against the formula comes from the common mode of the top plates, which moves when the two pins differ. The carry bench removes a constant shift with its two reference transitions, and the behavioural model takes the pins from the extracted netlist, so the model should use the network's form when Cpp and Cpn differ.

## The unit capacitor

The full scale of k Cx is 32 Cu and follows the absolute MIM capacitance. The kit's model gives C = ca (w + dw) (l + dw) for cap_mim_m3_1, with w and l in um. The study reads ca and dw from the kit's `parameters_cap_nom.spice` (tt), `parameters_cap_high.spice` (ss) and `parameters_cap_low.spice` (ff), and the scale of dw from `models_capacitors.spice`.

The unit is the smallest square on a 0.1 um grid for which 6 pF plus the 25 mV comparator offset still reads at most 1023 at ff, where the capacitance is lowest. The offset is converted to codes at the LSB voltage of 6 pF at ff, with 0.3 pF on each top plate. The code reads at most 1023 while the input stays at or below 1024 LSB, which is 32 Cu.

| side | input at ff, 6 pF plus 25 mV | reads at most 1023 |
|---|---|---|
| 10.3 um | 1025.44 LSB | no |
| 10.4 um | 1006.04 LSB | yes |

The exact limit is 10.3073 um (`unit_limit_um`), so the unit is 10.4 um on a side (`unit_side_um`).

## Sizing table

| corner | ca | dw | Cu | full scale 32 Cu | code at 3 pF | code at 6 pF |
|---|---|---|---|---|---|---|
| tt | 2.000 fF/um2 | 0.150 um | 222.6 fF | 7.12 pF | 431 | 862 |
| ss (C high) | 2.230 fF/um2 | 0.245 um | 252.7 fF | 8.09 pF | 379 | 759 |
| ff (C low) | 1.780 fF/um2 | 0.055 um | 194.6 fF | 6.23 pF | 493 | 986 |

The study prints this table from `python3 analysis/sizing.py`. The inputs before the decision are 431.26 and 862.51 LSB at tt, 379.91 and 759.81 LSB at ss, and 493.40 and 986.81 LSB at ff (`input_lsb_3pf`, `input_lsb_6pf`). The comparator keeps a bit while C_DAC is below k Cx, so the code is the last threshold below the input, and four codes are one lower than the plan's 863, 380, 760 and 987, which round the input to the nearest code.

Review finding R2 asks that 5.9 pF read below 1023 at ff. It reads 970 (`ff.code_5p9pf`).

## LSB voltage

The differential comparator input for one LSB falls as Cx grows, because the sensor loads the top plates. VREF is tied to vdd, so it is 1.80 V at tt, 1.62 V at ss and 1.98 V at ff.

| corner | 0.5 pF | 3 pF | 6 pF |
|---|---|---|---|
| tt | 2.98 mV | 1.87 mV | 1.29 mV |
| ss | 2.73 mV | 1.78 mV | 1.26 mV |
| ff | 3.20 mV | 1.92 mV | 1.30 mV |

The study prints this table from `python3 analysis/sizing.py`, and it agrees with the plan to the last digit.

## Sampled kT/C

When S1 opens, each top plate keeps the thermal charge of its own capacitance, C_A plus 0.3 pF. The differential rms voltage sampled there is the square root of 2 kT over that capacitance. That charge acts as a DAC error of q / (2 VREF), so its worth in LSB does not depend on Cx. Once S2 closes, the sensor's own sampled noise joins it, and at the comparator the two together give the square root of 2 kT over (C_A + C_p + 2 Cx).

| corner | temperature | top plate | sampled | sampled in LSB | at 0.5 pF | at 3 pF | at 6 pF | at 6 pF in LSB |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 7.42 pF | 33.4 uV | 0.0099 | 31.4 uV | 24.9 uV | 20.7 uV | 0.0160 |
| ss | -40 C | 8.38 pF | 27.7 uV | 0.0091 | 26.2 uV | 21.2 uV | 17.8 uV | 0.0142 |
| ff | 85 C | 6.52 pF | 38.9 uV | 0.0105 | 36.3 uV | 28.1 uV | 23.1 uV | 0.0178 |

The study prints this table from `python3 analysis/sizing.py`. The plan's 21 to 34 uV is the tt row, from the top plates alone (33.4 uV) to 6 pF with the sensor (20.7 uV). At ff and 85 C the sampled figure is 38.9 uV, above the plan's range, but every entry stays under 0.03 LSB.

## Budgets

The plan's budgets follow from the sizing above. The study recomputes each one that needs only the capacitances, and prints its figures with `python3 analysis/sizing.py`.

| budget | plan | recomputed | printed as |
|---|---|---|---|
| comparator input-referred noise | 0.31 mV rms at most | 0.314 mV, a quarter of the smallest LSB voltage (1.256 mV at ss and 6 pF) | `comparator_noise_limit_mv` |
| comparator offset of 25 mV at 6 pF | up to 19 LSB, and 6 pF reads 987 at ff | 19.38 LSB at tt, 19.91 LSB at ss, 19.23 LSB at ff | `offset_lsb_6pf` |
| 6 pF plus 25 mV | below 1024 LSB | 881.9 LSB at tt, 779.7 LSB at ss, 1006.0 LSB at ff | `reading_6pf_offset` |
| DAC settling | 0.25 LSB within 0.5 us, time constant about R_s2 times 4 pF at 6 pF | R_s2 at most 13.46 kOhm at tt, 12.69 kOhm at ss, 14.37 kOhm at ff | `s2_resistance_max_kohm` |
| leakage into a top plate or sensor pin | 0.1 LSB in 10.05 us at ff and 85 C | 240 pA at ff (249 pA at tt, 255 pA at ss) | `leakage_max_pa` |
| supply current at 10 kS/s | 3 uA limit, about 0.3 uA expected | 0.396 uA at tt, 0.363 uA at ss, 0.394 uA at ff from vref for the arrays and the sensor | `vref_current_ua` |
| energy per conversion | about 42 pJ | 71.3 pJ at tt, 58.8 pJ at ss, 78.1 pJ at ff | `energy_pj` |
| DNL shares at code 511 to 512 | 0.15, 0.10, 0.25, 0.19 and 0.10 LSB | 0.157, 0.091, 0.125, 0.145 and 0.106 LSB | `python3 analysis/sar.py` on the share cases below |

### Settling

The s2 switches sit in series with Cx. When a bit switches, the top plates jump at once as if Cx were absent, and then relax through the two s2 switches while Cx takes its share. For the MSB at 6 pF the first excess is 512 times 2 Cx over (C_A + C_p), which is 828 LSB at tt, 733 LSB at ss and 942 LSB at ff (`settle_start_lsb`). The loop holds two s2 switches of R_s2 each and Cx in series with the two top plates through ground. The capacitance that multiplies R_s2 is 4.58 pF at tt, 4.93 pF at ss and 4.22 pF at ff (`settle_capacitance_pf`), close to the plan's 4 pF. Settling that excess to 0.25 LSB in 0.5 us needs a time constant of 61.7 ns at tt, 62.6 ns at ss and 60.7 ns at ff (`settle_tau_ns`). The limit on R_s2 in the table follows. It counts only the switches, with the bottom-plate drivers taken as ideal.

### Leakage

A charge q that leaks onto one top plate acts as a DAC error of q / (2 VREF). The budget of 0.1 LSB in the 10.05 us of a conversion (ten bit cycles and the non-overlap gap) therefore allows a one-way current of 0.1 times 2 VREF Cu/32 over 10.05 us, smallest at ff.

### Supply

The study runs three conversions at 3 pF through the capacitor network at each corner, trying every bit and switching back each bit that is not kept, and counts the charge that vref delivers in the last one. The network's codes are 431 at tt, 379 at ss and 493 at ff, the same as `ideal_code`.

| corner | vref charge per conversion | current at 10 kS/s | energy | vref charge with the final code switched once |
|---|---|---|---|---|
| tt | 39.59 pC | 0.396 uA | 71.3 pJ | 22.21 pC |
| ss | 36.30 pC | 0.363 uA | 58.8 pJ | 20.98 pC |
| ff | 39.44 pC | 0.394 uA | 78.1 pJ | 22.57 pC |

The study prints this table from `python3 analysis/sizing.py`. The net charge from vcm is zero, because the two arrays move their top plates in opposite directions. The plan's 23.4 pC (42 pJ) is close to the last column, where only the final code's bits switch once each, so it leaves out the trials that are switched back. With the trials the arrays and the sensor draw about 0.4 uA. The comparator and the leakage of the drivers at ff come on top, and the power bench measures them. The total stays well under the 3 uA limit.

### DNL shares

The DNL limit of 0.8 LSB is shared between causes that add at code 511 to 512. Each share comes from the behavioural model and the SAR loop, with one cause alone at its design rule and every other parasitic, the offset aside, set to zero. `python3 tests/cases/sar/make_shares.py` writes the five inputs from `tests/cases/sar/nominal.txt`, and `python3 analysis/sar.py tests/cases/sar/share_NAME.txt` prints each figure. The comparator noise is 0.1 uV there, and the ramp of 64 steps per LSB resolves DNL to about 0.016 LSB.

| cause | share | design rule | input | dnl_max_lsb |
|---|---|---|---|---|
| parasitic p on `midx` to ground | 0.15 LSB | p at most 0.15 Cu | `share_midx_parasitic` (33.4 fF on `midx` and `midy`) | 0.157 |
| coupling between `midx` and `topx` | 0.10 LSB | at most 0.6 fF net | `share_midx_coupling` (0.6 fF in each array) | 0.091 |
| error of an upper group | 0.25 LSB | 0.05 percent for the MSB group | `share_msb_group` (the MSB group of X 0.05 percent heavy) | 0.125 |
| unit mismatch, 3 sigma | 0.19 LSB | 0.047 percent per unit, X and Y averaged | `share_mismatch` (40 fixed-seed samples, 0.045 percent per unit of 108.16 um2) | 0.145 |
| leakage drift | 0.10 LSB | 240 pA at ff from the leakage budget | `share_drift` (16.5 uV per bit, 240 pA for 1 us over C_A + C_p + 2 Cx at 3.55 pF) | 0.106 |

The MSB group of X alone gives half of the plan's 0.25 LSB, because Y's MSB stays exact and the comparator sees the mean of the two arrays. The mismatch share comes out below the plan's 0.19 LSB, since the kit's sigma for a 10.4 um unit is 0.045 percent and the two arrays average. The shares add to 0.62 LSB, which leaves 0.18 LSB of the 0.8 LSB limit for comparator noise, whose 0.1 mV already reads as 0.11 to 0.13 LSB on the ramp.

## Where the study differs from the plan

| item | plan | study | cause |
|---|---|---|---|
| codes at 6 pF (tt, ss, ff) and at 3 pF (ss) | 863, 760, 987 and 380 | 862, 759, 986 and 379 | the plan rounds the input, while the SAR keeps the last threshold below it |
| kT/C | 21 to 34 uV | 17.8 to 38.9 uV over the corners | the plan's range is the tt row only, and ff at 85 C on the smallest plates is higher |
| offset at 6 pF | up to 19 LSB | up to 19.91 LSB at ss | rounding in the plan |
| energy per conversion | about 42 pJ | 58.8 to 78.1 pJ | the plan's figure leaves out the bit trials that are switched back |
| pin parasitics | (Cpp + Cpn)/4 | up to 0.40 LSB off for 100 fF on one pin at ss and ff | VCM stays 0.9 V while VREF follows vdd |

## Comparator noise

The comparator's noise is checked against the StrongARM hand formula. `python3 -m pytest -v tests/test_comparator.py -k hand_formula` prints every figure in this section, at tt on the schematic netlist, from the offset bench `benches/comparator_offset.sp` and a DC sweep of `comparator_stage`.

While clk is high the input pair discharges p and q, and the latch decides on the charge that the two sides have taken when the cross-coupled NMOS begin to conduct. That is the integration window T_int, which the bench takes from clk crossing vdd/2 until the common mode of x and y has fallen by 50 mV (`integration_ns`). For a small differential input V_id, I_p - I_q = g_m V_id with g_m of one input device, so the difference of charge is g_m V_id T_int. The drain noise of each device has a one-sided density of 4 k T gamma g_m, and integrated over T_int it leaves a charge of variance 2 k T gamma g_m T_int. The two devices are independent, so the difference of charge has twice that variance, and referred to the input

    v_n^2 = 4 k T gamma g_m T_int / (g_m T_int)^2 = 4 k T gamma / (g_m T_int)

with gamma = 2/3 for a long device in saturation. The same figure follows from the pair's input density 8 k T gamma / g_m over the noise bandwidth 1/(2 T_int) of an integration over T_int, which is why the bench integrates its `.noise` run of `comparator_stage` up to f_max = 1/(2 T_int). It starts five decades lower, so that flicker noise counts as well.

The stage is held at the mean common mode of p and q over the window, which the bench prints as `stage_bias_v`. After the clock edge p and q first rise about 0.3 V above vdd through the clock's coupling, so that mean sits close to vdd. The test takes g_m as d(I_p - I_q)/dV_id at V_id = 0 with the drains held there.

| figure | tt |
|---|---|
| drain bias `stage_bias_v` | 1.680 V |
| g_m of one input device (16 fingers of 4/0.5 um) | 0.9864 mS |
| T_int `integration_ns` | 1.041 ns |
| hand formula, gamma = 2/3 | 103.7 uV |
| bench `noise_uv` | 165.1 uV |
| bench over hand formula | 1.59 |
| gamma that would match the bench | 1.69 |

The bench reads 1.59 times the hand formula, past the test's factor of 1.5, so the test is a listed miss. The formula is not wrong in its form: the kit's nfet_01v8 uses the BSIM4 thermal noise model with tnoimod = 1, and at L = 0.5 um, deep in saturation with nearly 1.5 V from drain to source, it gives more than 4 k T (2/3) g_m. Adding a summary count of 1 to the bench's noise command (`noise v(op,on) vsdiff dec 20 $fmin $fmax 1`) lists the share of each device: the drain thermal noise of the 32 input devices carries 92 percent of the noise power and their flicker noise 8 percent, and the tail carries none, because it is common to both sides. The thermal noise alone therefore stands for a gamma of about 1.56. The hand formula with gamma = 2/3 understates this comparator's noise, and the budget of 0.31 mV rms is held to the bench's figure (165, 133 and 192 uV at tt, ss and ff), not to the formula.
