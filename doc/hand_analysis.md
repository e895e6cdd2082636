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

The printed denominator adds Cs and the lower half as if both sat on the top plate. In the split array the lower half reaches the top plate only through Cs, and a capacitor of one unit in series with 31 units loads the top plate with 31/32 of a unit. The printed form therefore overstates the load by about 31 units. It leaves out C_p and the pins, and still understates the LSB voltage by 29 percent at 3 pF. The tables below use the split form, as the plan does, with C_p = 0.3 pF on each top plate and the specified 1 pF on each sensor pin. At tt and 3 pF the printed form gives 1.278 mV per LSB against 1.803 mV from the split form (`tt.printed_lsb_mv_3pf`, `tt.split_lsb_mv_3pf`). The study also builds both arrays, the sensor, its pins and the switches as an ideal capacitor network and solves its charge at each switching event, and that network gives the split form's 1.803 mV (`tt.network_lsb_mv_3pf`).

In `analysis/sizing.py`, `equation_4` evaluates the printed right-hand side with the absolute value dropped. Its sign is positive when C_MSB exceeds k Cx, which in this design is V(topy) - V(topx), so it is opposite in sign to `split_difference`.

## The sensor pins

The sensor sits off the chip, and the converter is specified for at most 1 pF from each of `cxp` and `cxn` to `vss` (`PIN_STRAY` in the study). The pins' capacitances Cpp and Cpn are sampled at VREF and at ground and then join the top plates. With equal pins they shift every threshold to C_DAC = k Cx + (Cpp + Cpn)/4, and each top plate carries one pin, so the denominator of the split form becomes C_A + 2 Cx + C_p + (Cpp + Cpn)/2. The study uses both wherever it meets the sensor side, in the codes, the LSB voltage, the noise, the settling, the supply and the choice of unit.

The network solve at code 467 gives a shift of exactly 500 fF for 1 pF on each pin at every corner. That is 66.72 LSB at tt, 58.81 LSB at ss and 76.29 LSB at ff (`stray_shift_lsb`), so an empty sensor reads 66, 58 and 76. The shift is exact when Cpp equals Cpn, or when VCM is VREF/2. VCM stays 0.9 V while VREF follows vdd, so at ss and ff 100 fF more on one pin moves the threshold by about a third of an LSB more or less than the quarter. The table compares the network with 25 fF more than the stray's quarter and with (Cpp (VREF - VCM) + Cpn VCM) / (2 VREF).

| corner | 1 pF on each pin | common mode | 1.1 pF on `cxp` | formula | off the quarter | 1.1 pF on `cxn` | formula | off the quarter |
|---|---|---|---|---|---|---|---|---|
| tt | 500.00 fF | 0.00 mV | 524.86 fF | 525.00 fF | -0.019 LSB | 524.86 fF | 525.00 fF | -0.019 LSB |
| ss | 500.00 fF | -9.00 mV | 522.39 fF | 522.22 fF | -0.307 LSB | 527.36 fF | 527.78 fF | +0.278 LSB |
| ff | 500.00 fF | +11.24 mV | 526.82 fF | 527.27 fF | +0.278 LSB | 522.87 fF | 522.73 fF | -0.325 LSB |

The study prints this table from `python3 analysis/sizing.py` (`stray_shift_ff`, `stray_common_mode_mv`, `cpp_shift_ff`, `cpp_shift_error_lsb` and the same for `cpn`). The formula takes the common mode of the top plates as VCM. Once S2 closes, the pins, sampled at VREF and at ground, pull it toward VREF/2, by 9.00 mV at ss and 11.24 mV at ff (`stray_common_mode_mv`). That and the imbalance itself leave the network up to 0.45 fF (0.07 LSB) from the formula. The carry bench removes a constant shift with its two reference transitions, and the behavioural model takes the pins from the extracted netlist plus the stray, so the model should use the network's form when Cpp and Cpn differ.

## The unit capacitor

The full scale of k Cx is 32 Cu and follows the absolute MIM capacitance. The kit's model gives C = ca (w + dw) (l + dw) for cap_mim_m3_1, with w and l in um. The study reads ca and dw from the kit's `parameters_cap_nom.spice` (tt), `parameters_cap_high.spice` (ss) and `parameters_cap_low.spice` (ff), and the scale of dw from `models_capacitors.spice`.

The unit is the smallest square on a 0.1 um grid for which 6 pF, the shift of 1 pF on each pin and the 25 mV comparator offset still read at most 1023 at ff, where the capacitance is lowest. The offset is converted to codes at the LSB voltage of 6 pF at ff, with 0.3 pF on each top plate and 1 pF on each pin. The code reads at most 1023 while the input stays at or below 1024 LSB, which is 32 Cu.

| side | input at ff, 6 pF with the stray plus 25 mV | reads at most 1023 |
|---|---|---|
| 10.7 um | 1029.74 LSB | no |
| 10.8 um | 1010.98 LSB | yes, code 1010 |

The exact limit is 10.7303 um (`unit_limit_um`), so the unit is 10.8 um on a side (`unit_side_um`). The 10.4 um unit of the first plan no longer fits. It reads 1006.04 LSB without the stray and 1089.31 LSB with it, so 6 pF clips at 1023 at ff. The 10.8 um unit holds a stray of up to 1.1686 pF on each pin. `python3 -m pytest -v tests/test_sizing.py -k "old_unit or stray_just_past"` prints these three figures.

## Sizing table

| corner | ca | dw | Cu | full scale 32 Cu | code at 0 pF | code at 3 pF | code at 6 pF |
|---|---|---|---|---|---|---|---|
| tt | 2.000 fF/um2 | 0.150 um | 239.8 fF | 7.67 pF | 66 | 467 | 867 |
| ss (C high) | 2.230 fF/um2 | 0.245 um | 272.0 fF | 8.71 pF | 58 | 411 | 764 |
| ff (C low) | 1.780 fF/um2 | 0.055 um | 209.7 fF | 6.71 pF | 76 | 533 | 991 |

The study prints this table from `python3 analysis/sizing.py`. The codes include 1 pF on each pin and no offset. The inputs before the decision are 66.72, 467.05 and 867.37 LSB at tt, 58.81, 411.70 and 764.59 LSB at ss, and 76.29, 534.00 and 991.71 LSB at ff (`input_lsb_0pf`, `input_lsb_3pf`, `input_lsb_6pf`). The comparator keeps a bit while C_DAC is below k Cx, so the code is the last threshold below the input. Every code agrees with the plan, whose table now truncates in the same way. Rounding would give 67, 59, 412, 765, 534 and 992 for six of them. The input at 3 pF and ff is 533.996 LSB, just under the threshold to 534 (`python3 -m pytest -v tests/test_sizing.py -k codes_against_plan`).

Review finding R2 asks that 5.9 pF read below 1023 at ff. It reads 976 (`ff.code_5p9pf`).

## LSB voltage

The differential comparator input for one LSB falls as Cx grows, because the sensor loads the top plates. VREF is tied to vdd, so it is 1.80 V at tt, 1.62 V at ss and 1.98 V at ff. The figures include 0.3 pF on each top plate and 1 pF on each pin.

| corner | 0.5 pF | 3 pF | 6 pF |
|---|---|---|---|
| tt | 2.71 mV | 1.80 mV | 1.29 mV |
| ss | 2.50 mV | 1.72 mV | 1.25 mV |
| ff | 2.88 mV | 1.85 mV | 1.30 mV |

The study prints this table from `python3 analysis/sizing.py`, and it agrees with the plan to the last digit.

## Sampled kT/C

When S1 opens, each top plate keeps the thermal charge of its own capacitance, C_A plus 0.3 pF. The differential rms voltage sampled there is the square root of 2 kT over that capacitance. That charge acts as a DAC error of q / (2 VREF), so its worth in LSB does not depend on Cx. Once S2 closes, the sampled noise of the sensor and of its pins joins it, and at the comparator they give together the square root of 2 kT over (C_A + C_p + Cpin + 2 Cx), with Cpin the 1 pF on each pin.

| corner | temperature | top plate | sampled | sampled in LSB | at 0.5 pF | at 3 pF | at 6 pF | at 6 pF in LSB |
|---|---|---|---|---|---|---|---|---|
| tt | 27 C | 7.97 pF | 32.3 uV | 0.0095 | 28.8 uV | 23.5 uV | 19.9 uV | 0.0155 |
| ss | -40 C | 9.00 pF | 26.8 uV | 0.0087 | 24.2 uV | 20.1 uV | 17.1 uV | 0.0137 |
| ff | 85 C | 7.01 pF | 37.6 uV | 0.0101 | 33.1 uV | 26.6 uV | 22.2 uV | 0.0171 |

The study prints this table from `python3 analysis/sizing.py`. The tt row runs from 32.3 uV on the top plates alone to 19.9 uV at 6 pF with the sensor and its pins, below the plan's 21 to 34 uV, which is the tt row of the 10.4 um unit without the stray. At ff and 85 C the sampled figure is 37.6 uV, above the plan's range, but every entry stays under 0.03 LSB.

## Budgets

The plan's budgets follow from the sizing above. The study recomputes each one that needs only the capacitances, with 1 pF on each pin, and prints its figures with `python3 analysis/sizing.py`.

| budget | plan | recomputed | printed as |
|---|---|---|---|
| comparator input-referred noise | 0.31 mV rms at most | 0.313 mV, a quarter of the smallest LSB voltage (1.252 mV at ss and 6 pF) | `comparator_noise_limit_mv` |
| comparator offset of 25 mV at 6 pF | up to 19 LSB, and 6 pF reads 987 at ff | 19.43 LSB at tt, 19.96 LSB at ss, 19.27 LSB at ff | `offset_lsb_6pf` |
| 6 pF plus 25 mV | below 1024 LSB, and 1010 at ff | 886.8 LSB at tt, 784.6 LSB at ss, 1011.0 LSB at ff, which read 886, 784 and 1010 | `reading_6pf_offset`, `code_6pf_offset` |
| DAC settling | 0.25 LSB within 0.5 us, time constant 5.3 pF times R_s2 at 6 pF and ss | R_s2 at most 12.47 kOhm at tt, 11.77 kOhm at ss, 13.33 kOhm at ff | `s2_resistance_max_kohm` |
| leakage into a top plate or sensor pin | 0.1 LSB in 10.05 us at ff and 85 C | 258 pA at ff (268 pA at tt, 274 pA at ss) | `leakage_max_pa` |
| supply current at 10 kS/s | 3 uA limit, about 0.44 uA expected | 0.437 uA at tt, 0.395 uA at ss, 0.431 uA at ff from vref for the arrays, the sensor and its pins | `vref_current_ua` |
| energy per conversion | 78.6 pJ at tt and 3 pF | 78.6 pJ at tt, 64.0 pJ at ss, 85.3 pJ at ff | `energy_pj` |
| DNL shares at code 511 to 512 | 0.15, 0.10, 0.25, 0.19 and 0.10 LSB | 0.157, 0.081, 0.125, 0.139 and 0.094 LSB | `python3 analysis/sar.py` on the share cases below |

### Settling

The s2 switches sit in series with Cx. When a bit switches, the top plates jump at once as if the sensor side were absent, and then relax through the two s2 switches while Cx and the pins take their share. For the MSB at 6 pF the first excess is 512 times (2 Cx + Cpin) over (C_A + C_p), which is 836 LSB at tt, 740 LSB at ss and 950 LSB at ff (`settle_start_lsb`). In the differential half circuit R_s2 joins a top plate, C_T = C_A + C_p, to the sensor side, 2 Cx + Cpin. The capacitance that multiplies R_s2 is therefore C_T (2 Cx + Cpin) / (C_T + 2 Cx + Cpin), which is 4.94 pF at tt, 5.32 pF at ss and 4.55 pF at ff (`settle_capacitance_pf`), as the plan gives at ss. Settling that excess to 0.25 LSB in 0.5 us needs a time constant of 61.6 ns at tt, 62.6 ns at ss and 60.7 ns at ff (`settle_tau_ns`). The limit on R_s2 in the table follows. It counts only the switches, with the bottom-plate drivers taken as ideal.

### Leakage

A charge q that leaks onto one top plate acts as a DAC error of q / (2 VREF), whatever the pins and the sensor. The budget of 0.1 LSB in the 10.05 us of a conversion (ten bit cycles and the non-overlap gap) therefore allows a one-way current of 0.1 times 2 VREF Cu/32 over 10.05 us, smallest at ff.

### Supply

The study runs three conversions at 3 pF through the capacitor network at each corner, with 1 pF on each pin, trying every bit and switching back each bit that is not kept, and counts the charge that vref delivers in the last one. The network's codes are 467 at tt, 411 at ss and 533 at ff, the same as `ideal_code`.

| corner | vref charge per conversion | vcm charge | current at 10 kS/s | energy | vref charge with the final code switched once |
|---|---|---|---|---|---|
| tt | 43.66 pC | 0.00 pC | 0.437 uA | 78.6 pJ | 24.34 pC |
| ss | 39.53 pC | 0.16 pC | 0.395 uA | 64.0 pJ | 23.61 pC |
| ff | 43.09 pC | -0.16 pC | 0.431 uA | 85.3 pJ | 25.15 pC |

The study prints this table from `python3 analysis/sizing.py`. The two arrays move their top plates in opposite directions, so at tt the net charge from vcm is zero. At ss and ff the pins pull the common mode off VCM when S2 closes (see the sensor pins above), and vcm returns the top plates each conversion with 0.16 pC, which is 1.6 nA at 10 kS/s. The charge depends on the bit pattern of the code as well as on the unit, so the 10.4 um unit's figure scaled by the unit's capacitance does not give it. The network's 78.6 pJ at tt agrees with the plan's second round. The last column leaves out the trials that are switched back. With the trials the arrays, the sensor and its pins draw about 0.44 uA. The comparator and the leakage of the drivers at ff come on top, and the power bench measures them. The total stays well under the 3 uA limit.

### DNL shares

The DNL limit of 0.8 LSB is shared between causes that add at code 511 to 512. Each share comes from the behavioural model and the SAR loop, with one cause alone at its design rule, the specified 1 pF on each pin, and every other parasitic, the offset aside, set to zero. `python3 tests/cases/sar/make_shares.py` writes the five inputs from `tests/cases/sar/nominal.txt`, and `python3 analysis/sar.py tests/cases/sar/share_NAME.txt` prints each figure. The comparator noise is 0.1 uV there, and the ramp of 64 steps per LSB resolves DNL to about 0.016 LSB.

| cause | share | design rule | input | dnl_max_lsb |
|---|---|---|---|---|
| parasitic p on `midx` to ground | 0.15 LSB | p at most 0.15 Cu | `share_midx_parasitic` (36.0 fF on `midx` and `midy`) | 0.157 |
| coupling between `midx` and `topx` | 0.10 LSB | at most 0.6 fF net | `share_midx_coupling` (0.6 fF in each array) | 0.081 |
| error of an upper group | 0.25 LSB | 0.05 percent for the MSB group | `share_msb_group` (the MSB group of X 0.05 percent heavy) | 0.125 |
| unit mismatch, 3 sigma | 0.19 LSB | 0.043 percent per unit, X and Y averaged | `share_mismatch` (40 fixed-seed samples, 0.0435 percent per unit of 116.64 um2) | 0.139 |
| leakage drift | 0.10 LSB | 258 pA at ff from the leakage budget | `share_drift` (16.5 uV per bit, 258 pA for 1 us over C_A + C_p + Cpin + 2 Cx at 3.33 pF) | 0.094 |

The MSB group of X alone gives half of the plan's 0.25 LSB, because Y's MSB stays exact and the comparator sees the mean of the two arrays. The coupling share shrinks as the unit grows, since the 0.6 fF rule is absolute. The mismatch share comes out below the plan's 0.19 LSB, since the kit's sigma for a 10.8 um unit is 0.0435 percent and the two arrays average. The shares add to 0.60 LSB, which leaves 0.20 LSB of the 0.8 LSB limit for comparator noise. Its 0.1 mV alone reads as 0.109 LSB on the ramp (`share_midx_coupling` with `noise_v = 0.1e-3` and no coupling).

## Where the study differs from the plan

| item | plan | study | cause |
|---|---|---|---|
| 10.7 um at ff, 6 pF plus 25 mV | reads 1030 | 1029.74 LSB, which clips at 1023 | the plan rounds the input |
| kT/C | 21 to 34 uV | 19.9 to 32.3 uV at tt, 17.1 to 37.6 uV over the corners | the plan's range is the tt row of the 10.4 um unit without the stray, and ff at 85 C on the smallest plates is higher |
| offset at 6 pF | up to 19 LSB, and 6 pF reads 987 at ff | up to 19.96 LSB at ss, and 6 pF reads 991 at ff (1010 with the offset) | rounding in the plan, and 987 is the 10.4 um unit without the stray |
| energy per conversion | about 71 pJ for the 10.4 um unit, scaled by the unit's capacitance (76.8 pJ) | 78.6 pJ at tt | the charge depends on the bit pattern of the code, and the code at 3 pF and tt moves from 431 to 467 (the second round's 78.6 pJ agrees) |
| vcm charge | not given | 0.16 pC per conversion at ss and ff | the pins pull the common mode toward VREF/2, which differs from VCM at ss and ff |
| pin parasitics | (Cpp + Cpn)/4 | up to 0.325 LSB off for 100 fF more on one pin at ss and ff, and up to 0.07 LSB off the plan's exact formula | VCM stays 0.9 V while VREF follows vdd, and the stray moves the common mode |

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
