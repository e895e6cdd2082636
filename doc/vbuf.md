# VCM buffer

The buffer `vbuf` will drive `vcm` in place of the ideal source of today's benches, from a 0.9 V reference at its input `vin` that draws no current. VREF stays on `vdd`, because a Miller op-amp within the 3 uA budget can't return the 4 pF times VREF that a bit cycle draws within the 0.5 us before a decision. This note holds the load that `vcm` must supply and the hand sizing. The buffer is not drawn yet, and `signoff/pending` lists its cell, benches and rows.

## The load

`make vcm-load` measures what `vcm` must supply on the extracted core, with the ideal source, at tt, ss and ff. `benches/vcm_load.tcl` writes a variant of the power bench into `build/load/`, with the sensor at 6 pF and `vcm` stepped by 10 mV twice in the second period, once with s1 closed after the return has settled and once in the idle phase with s1 open, and `signoff sim` runs it. Charges and currents are those that the source delivers into the core, so a negative figure is charge that the core pushes into `vcm`.

| figure | what it is | tt | ss | ff |
|---|---|---|---|---|
| return_charge_fc | net charge over the first 2.5 us of the return (the MSB cleared 50 ns after s1 closes, the other bits 1 us later), less the steady current over that time | 21.9 | 161 | -118 |
| sampling_current_na | steady current once the return has settled | -0.44 | -0.10 | -174 |
| peak_delivered_ma | largest current out of the source over the same 2.5 us | 0.81 | 0.63 | 0.85 |
| peak_sunk_ma | largest current into the source over the same 2.5 us | -0.17 | -0.066 | -0.29 |
| capacitance_s1_closed_pf | charge of a 10 mV step over 1 us with s1 closed, less that of the microsecond before | 16.1 | 18.5 | 14.2 |
| capacitance_s1_open_pf | the same with s1 open | 0.078 | 0.079 | 0.078 |

These are from `make vcm-load` on the extracted core of this change. The peaks are the two top plates' dipole through the two reset gates, which their own capacitance supplies, and the net charge is what the buffer must return. At ff the off devices push a steady 174 nA into `vcm` through the whole sampling phase, which the output stage must sink with margin. With s1 closed, `vcm` sees both top plates through the reset gates, 2 (31 + 31/32) Cu, which is 16.0, 18.1 and 14.1 pF for the extracted units of 250.97, 283.21 and 220.90 fF. `tests/test_vcm_load.py` compares the schematic's figure at tt, 15.36 pF, with the same sum of the kit's unit (15.33 pF).

## Hand sizing

The buffer is a two-stage Miller op-amp in unity-gain feedback: an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage, an NMOS bias mirror from `ibias` (100 nA) and a Miller capacitor Cc. With the load C_L of up to 18.5 pF, the unity-gain frequency is gm1/Cc, the second pole gm2/C_L and the right-half-plane zero gm2/Cc. For 60 degrees of phase margin the second pole must sit at tan(60) = 1.73 times the unity-gain frequency, and the zero takes about 3 degrees more.

| quantity | value | from |
|---|---|---|
| Cc | 2 pF | eight units of `ceral::mim_unit` (250 fF each at tt) |
| pair current | 50 nA a side | 100 nA tail from a 1:1 copy of `ibias` |
| gm1 | 1.4 uS | I / (n U_T) in weak inversion, n = 1.4, U_T = 25.9 mV |
| unity-gain frequency | 110 kHz | gm1 / (2 pi Cc) |
| gm2 / gm1 | 20 | 1.73 C_L / Cc = 16 for the pole, rounded up for the zero |
| gm2 | 28 uS | |
| second-stage current | 1.1 uA | gm2 / (g_m/I of 25 per V in weak inversion) |
| buffer supply | 1.3 uA | 2 x 50 nA, 1.1 uA and the 100 nA bias |
| core and buffer at ff | 2.3 uA | with the core's 0.98 uA, against the 3 uA limit |

The net return charge at ss, 161 fC, moves 18.5 pF by 8.7 mV. A loop with a unity-gain frequency of 110 kHz has a time constant of 1.45 us, so over the 5 us of sampling the error falls by e^-3.4 to 0.28 mV, 0.22 LSB at 6 pF and ss (1.28 mV), inside the kick row's 0.5 LSB. The 174 nA at ff is 16 percent of the second stage's current.
