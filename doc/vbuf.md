# VCM buffer

The buffer `vbuf` drives `vcm` of the core from a 0.9 V reference at its input `vin` that draws no current. VREF stays on `vdd`, because a Miller op-amp within the 3 uA budget can't return the 4 pF times VREF that a bit cycle draws within the 0.5 us before a decision. It is a two-stage Miller op-amp with a nulling resistor, and you use it as a unity-gain follower with `fb` tied to `out` outside the cell, so that a loop probe can break the loop there. It is the buffer that the converter takes, since it meets every row with less current than the folded-cascode `vbuf_fc` (`doc/vbuf_fc.md`, "Which buffer the converter takes").

## Ports

| port | direction | what it is |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, the n-well ring and the second stage's source |
| vss | ground | the p-tap ring, the bias mirror's sources and the resistor's substrate |
| ibias | input | 100 nA into the diode-connected bias reference, from the chip's bias generator |
| vin | input | non-inverting input, the 0.9 V reference |
| fb | input | inverting input, tied to `out` |
| out | output | `vcm` of the core |

All ports are met2 columns at the cell's left and right edges, labelled in the order above.

## The drawn buffer

`ceral::vbuf` (in `layout/ceral/buffer.tcl`, built by `make` from `layout/vbuf.tcl`) draws every transistor row as a matched strip with end dummies, from the same unit rows that `ceral::diff_pair` and `ceral::mirror` build, as the comparator does. The NMOS rows share one p-tap ring and the PMOS rows one n-well ring, and their lines run to met2 columns in a channel on each side. The nulling resistor lies under the NMOS ring, and the Miller capacitor stands right of the right channel. `xschem/vbuf.sch` is the LVS reference and `xschem/vbuf.sym` its symbol.

| device | fingers | W / L (um) | row |
|---|---|---|---|
| bias reference, nfet, diode on `ibias` | 4 | 1.5 / 1 | one unit in each bias strip, in the middle |
| tail, nfet | 4 | 1.5 / 1 | mirror strip 1:2 |
| second-stage sink, nfet | 48 | 1.5 / 1 | mirror strip 1:24 |
| input pair, nfet | 8 a side | 4 / 2 | ABBA, 2 dummies at each end, `vin` on the output side `y` |
| load mirror, pfet | 4 a side | 2 / 2 | mirror strip 2:2, diode on `x` |
| second stage, pfet | 40 | 2 / 0.5 | one strip, gate on `y` |
| nulling resistor, res_xhigh_po_0p35 | 2 segments in series | 0.35 / 34 each | from `y` to `yz`, about 500 kOhm at tt |
| Miller capacitor, cap_mim_m3_1 | one plate | 24 / 24 | top plate on `yz`, bottom plate on `out`, 1.17 pF at tt |

The two bias strips both hold a reference unit on `ibias`, so the 100 nA splits between 4 reference fingers, the tail takes 100 nA and the sink 1.2 uA. The Miller capacitor is one plate and not an array, so it needs no dummy ring, and its bottom plate, whose parasitic to the substrate is the larger, sits on the low-impedance `out`. Each resistor segment ends in a 2.16 um xpc contact region, the left ends are joined in li, and the right ends reach met1 lines into the right channel. The cell is 3146.3 um2 (`signoff run signoff/vbuf.toml`).

### Sizing against the plan

The hand sizing below gives Cc = 2 pF and 1.1 uA in the second stage. These sizing runs were made on the schematic during the design and are not kept as benches.

| step | what was run | what it gave | what changed |
|---|---|---|---|
| 1 | AC loop of the schematic with an ideal 18.5 pF load, the loop broken by a large inductor | 51 degrees at tt, because the second stage's pfet at 29 nA a finger runs at a g_m/I of 17 per V and not 25 | Cc to 2.3 pF, the second stage to 1.2 uA, the load mirror's L to 2 um, which gave 60 to 62 degrees |
| 2 | the kick bench on the schematics | -1.69, -3.46 and -1.47 LSB at tt, ss and ff | the MSB clear's spike on `out` couples through Cc onto `y`, turns the second stage's pfet fully on for its duration and leaves about 38 mV on `out`, which the loop takes microseconds to return |
| 3 | a nulling resistor in series with Cc, from 300 to 600 kOhm, with Cc from 2.3 down to 1.16 pF | at 450 to 600 kOhm and 1.16 pF, 63 to 79 degrees into 18.5 pF and a kick error of -0.08 to -0.22 LSB, at the same current | the drawn resistor and capacitor above |
| 4 | the resistor as a chain of nfets with their gates on `vdd` | 8 degrees at tt, because `y` sits at 1.0 V at tt and leaves the chain near its threshold | dropped for the p+ poly resistor, whose value moves by about 15 percent over the corners (425, 500 and 575 kOhm at ff, tt and ss) |

The resistor puts a left-half-plane zero near the second pole, so the margin grows and a smaller Cc doubles the unity-gain frequency without more current. It also keeps fast spikes on `out` off `y`.

## DC figures

`benches/vbuf_dc.sp` runs the buffer as a follower at `vin` = 0.9 V, fed with 100 nA into `ibias` from `vdd`, and prints `offset_mv` (`out` less `vin`) and `supply_ua` (the whole current from `vdd`, with the bias). `signoff run signoff/vbuf.toml` runs the 40 mismatch samples at tt, and `signoff sim signoff/vbuf.toml dc --corner tt,ss,ff` runs them at each corner. Figures on the extracted buffer:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| offset_mv, without mismatch | 0.61 | 0.46 | 0.78 | |
| offset_mv, mean minus and plus 3 sigma of 40 samples | -3.80 to 5.43 | -3.82 to 5.14 (signoff sim) | -4.00 to 5.99 (signoff sim) | within 10 |
| supply_ua | 1.507 | 1.495 | 1.519 | recorded |

### Second routes

`tests/test_vbuf.py` checks both figures another way, on the schematic at tt:

| figure | second route | route | dc bench |
|---|---|---|---|
| supply_ua | 100 nA times (1 + (4 + 48) / 4) | 1.400 | 1.507 |
| offset sigma (mV) | Pelgrom's law from the release 0.1 pair and PMOS mirror, each measured with 20 samples in the test, scaled to the buffer's gate areas, the load's part referred to the input by gm_load/gm_pair from the operating point | 1.378 | 1.449 |

The mirror bench gives a current ratio, so the test turns its sigma into a threshold sigma by the reference's g_m/I at 10 uA. The bound is 15 percent for the supply and 35 percent for the sigma, each tight enough to catch a factor of 2.

## Loop gain and phase margin

`benches/vbuf_loop.sp` breaks the loop between `out` and `fb` with Tian's probe: a series source `Vprobe` that sets v(fb) less v(node), a shunt source `Iprobe` into the node, and a zero source `Vsense` that carries the current from the node into the output side. One AC run injects the voltage and a second the current. The control script forms the voltage loop gain Tv = -v(node)/v(fb) and the current loop gain Ti = i(node to out)/i(node to fb), and combines them as T = (Tv Ti - 1)/(Tv + Ti + 2). The bench holds two copies, each buffer with an extracted core on its output at rest, one with s1 high (the top plates on `vcm`, about 16 to 19 pF) and one with s1 low (0.08 pF). It prints `gain_db` at 0.1 Hz, `unity_khz` and `phase_margin_deg`, each the worse of the two, and the margin of each load.

The bench gives every node 1 TOhm to ground (`.option rshunt`), because the core's mid nodes reach capacitors only. Without it, ngspice fell back to a transient operating point that had not settled at ss and ff, 1.3 uA flowed through the probe, and the loop gain bent by 16 dB.

Figures from `signoff run signoff/vbuf.toml` on the extracted buffer and core:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain_db | 77.1 | 76.8 | 74.7 | at least 60, stretch |
| unity_khz | 149.6 | 169.7 | 138.1 | |
| phase_margin_deg, s1 high | 69.7 | 80.9 | 63.0 | at least 60, stretch, and 45, own |
| phase_margin_deg, s1 low | 112.1 | 126.3 | 102.9 | |

The gain at ff is lowest with s1 high, where the core's off devices load `out` with about 100 nS. With s1 low the resistor's zero lifts the phase above 90 degrees before the loop reaches 0 dB. The fault `miller_cap_removed` (`tests/faults/vbuf_miller_cap_removed.patch`, the capacitor taken out of the layout generator and the schematic) drives the margin to -39.1 to -34.3 degrees, and `phase_margin_min` catches it.

### Second routes

`tests/test_vbuf_loop.py` runs the bench on the schematics at tt and checks each figure another way.

| figure | second route | route | probe | bound |
|---|---|---|---|---|
| gain_db | open-loop DC sweep of `fb` by 1 uV each side of the closed-loop point, with the core on `out` | 77.14 | 77.14 | 1 dB |
| phase margin, s1 high (deg) | overshoot of a 1 mV input step, 1.59 percent, through the second-order relation between damping and margin | 69.7 | 72.4 | 7.5 degrees |
| unity_khz | gm1/(2 pi Cc), with gm1 = 1.331 uS from the operating point and Cc = 1.166 pF from the kit's formula | 181.6 | 159.0 | 30 percent |

The test also runs the bench on planted two-pole loops in `tests/cases/vbuf_loop/`, whose margins of 45.69 and 44.75 degrees it computes exactly. The bench gives 45.70 and 44.76 degrees. A loop whose gain never reaches 0 dB, a garbled stand-in and a missing one each stop the bench with an error.

## The buffer on the core

`benches/vbuf_kick.sp` puts the buffer on the core's `vcm` and runs two whole conversions at Cx = 6 pF, each in the power bench's 100 us period (5 us sampling, ten 1 us bit cycles, 84.95 us idle), with the bits decided by the ideal bench logic of `benches/convert.sp`. The first period starts from the operating point with every bit low, so its sampling phase holds no kick, and the second sampling phase returns from the first conversion. The bench prints `error_lsb`, `vcm` at the end of the second sampling phase less its value at the end of the first, in the LSB at 6 pF of the corner (2 (Cu/32) VREF / ((31 + 31/32) Cu + 0.3 pF + 1 pF + 2 Cx) with the kit's unit), `supply_ua`, the mean current from `vdd`, `vref` and `vin` over the second period, and `code`, the second conversion's code.

Figures from `signoff run signoff/vbuf.toml` on the extracted buffer and core:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| error_lsb | -0.075 | -0.022 | -0.221 | within 0.5, stretch (`kick_settling`) |
| supply_ua | 2.125 | 2.079 | 2.551 | at most 3, own (`front_supply`) |
| code at 6 pF | 830 | 735 | 943 | |

`tests/test_vbuf_kick.py` runs the bench at tt on the schematics at 6 and 3 pF against the conversion bench's codes with the ideal source, 869 and 467. Through the buffer it gives 868 and 467, with errors of -0.071 and -0.065 LSB. The 6 pF case is a listed miss, since 6 pF lies about 0.013 LSB above the ideal source's 868 to 869 transition, inside the kick error. It also runs the bench on stand-ins from `tests/cases/vbuf_kick/` that step `out` by 0.51 and -0.49 LSB and draw known currents (2.80 and 3.01 uA in all), and the bench gives those figures and the hand LSB of 1.28674 mV. A stand-in core that keeps every trial gives 1023 and one that drops every trial gives 0, and a garbled or missing stand-in stops the bench.

## Corner crossings

The dc, loop and kick benches were run once outside CI at the four crossings, with `signoff sim` on a copy of the configuration in `build/` that adds them as corners. R and C move no DC figure, so for the dc bench the crossings with low or high R and C repeat ss and ff.

| crossing | offset_mv, mean minus and plus 3 sigma of 40 samples | supply_ua | gain_db | unity_khz | phase_margin_deg | error_lsb | kick supply_ua |
|---|---|---|---|---|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | -4.06 to 5.94 | 1.507 | 76.7 | 117.6 | 74.7 | +0.072 | 2.107 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | -3.93 to 6.07 | 1.519 | 73.6 | 138.0 | 64.1 | -0.327 | 2.253 |
| slow with low R and C (ss, 1.62 V, -40 C) | -3.82 to 5.14 | 1.495 | 76.8 | 193.0 | 70.9 | +0.006 | 2.052 |
| fast with high R and C (ff, 1.98 V, 85 C) | -4.00 to 5.99 | 1.519 | 74.7 | 116.4 | 71.1 | -0.284 | 2.583 |

No crossing missed a row. The kick error is largest fast and hot at the low supply, -0.327 LSB, where the LSB is smallest (1.06 mV).

## The load

`make vcm-load` measures what `vcm` must supply on the extracted core, with the ideal source, at tt, ss and ff. `benches/vcm_load.tcl` writes a variant of the power bench into `build/load/`, with the sensor at 6 pF and `vcm` stepped by 10 mV twice in the second period, once with s1 closed after the return has settled and once in the idle phase with s1 open, and `signoff sim` runs it. Charges and currents are those that the source delivers into the core, so a negative figure is charge that the core pushes into `vcm`.

| figure | what it is | tt | ss | ff |
|---|---|---|---|---|
| return_charge_fc | net charge over the first 2.5 us of the return (the MSB cleared 50 ns after s1 closes, the other bits 1 us later), less the steady current over that time | 24.8 | 160 | -122 |
| sampling_current_na | steady current once the return has settled | -1.36 | 0.34 | -174.5 |
| peak_delivered_ma | largest current out of the source over the same 2.5 us | 0.78 | 0.62 | 0.80 |
| peak_sunk_ma | largest current into the source over the same 2.5 us | -0.17 | -0.069 | -0.29 |
| capacitance_s1_closed_pf | charge of a 10 mV step over 1 us with s1 closed, less that of the microsecond before | 16.25 | 18.28 | 14.27 |
| capacitance_s1_open_pf | the same with s1 open | 0.078 | 0.080 | 0.078 |

These are from `make vcm-load` on the extracted core. The peaks are the two top plates' dipole through the two reset gates, which their own capacitance supplies, and the net charge is what the buffer must return. At ff the off devices push a steady 175 nA into `vcm` through the whole sampling phase, which the output stage must sink with margin. With s1 closed, `vcm` sees both top plates through the reset gates, 2 (31 + 31/32) Cu, which is 16.0, 18.1 and 14.1 pF for the extracted units of 250.97, 283.21 and 220.90 fF. `tests/test_vcm_load.py` compares the schematic's figure at tt, 15.37 pF, with the same sum of the kit's unit (15.33 pF). `make vcm-load` then measures the conductance of the core at rest on `vcm` with `benches/vcm_conductance.sp`, and `doc/vbuf_fc.md` gives those figures, from which the folded-cascode buffer was sized.

## Hand sizing

The plan's two-stage Miller op-amp in unity-gain feedback has an NMOS input pair, a PMOS mirror load, a PMOS common-source second stage, an NMOS bias mirror from `ibias` (100 nA) and a Miller capacitor Cc. With the load C_L of up to 18.5 pF, the unity-gain frequency is gm1/Cc, the second pole gm2/C_L and the right-half-plane zero gm2/Cc. For 60 degrees of phase margin the second pole must sit at tan(60) = 1.73 times the unity-gain frequency, and the zero takes about 3 degrees more.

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

The net return charge at ss, 160 fC, moves 18.3 pF by 8.8 mV. A loop with a unity-gain frequency of 110 kHz has a time constant of 1.45 us, so over the 5 us of sampling the error falls by e^-3.4 to 0.29 mV, 0.23 LSB at 6 pF and ss (1.28 mV), inside the kick row's 0.5 LSB. The 175 nA at ff is 16 percent of the second stage's current. The kick bench later showed that this linear estimate leaves out the spike that reaches `y` through Cc (step 2 of the sizing runs above).
