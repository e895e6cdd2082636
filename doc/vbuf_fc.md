# Folded-cascode VCM buffer

The buffer `vbuf_fc` does the job of `vbuf` (`doc/vbuf.md`). It drives `vcm` of the core from a 0.9 V reference at `vin`, and you use it as a unity-gain follower with `fb` tied to `out` outside the cell. Its first stage is a folded cascode: an NMOS input pair folded into PMOS cascodes, and an NMOS low-voltage cascode mirror that turns it single-ended. A PMOS common-source stage drives `out`, compensated by a Miller capacitor with a nulling resistor back to the first stage's output `y`. The folded cascode gives the loop 110 dB or more at every corner, where `vbuf` has 75 to 77 dB. It draws 1.70 uA at tt, beside `vbuf`'s 1.51 uA, and with the core 2.32 to 2.76 uA against the 3 uA of `front_supply`. The converter takes `vbuf`, for the reasons in "Which buffer the converter takes" below.

## Ports

| port | direction | what it is |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, the n-well ring and every PMOS source |
| vss | ground | the p-tap ring, the NMOS sources and the resistor's substrate |
| ibias | input | 100 nA into the diode-connected bias reference |
| vin | input | non-inverting input, the 0.9 V reference |
| fb | input | inverting input, tied to `out` |
| out | output | `vcm` of the core |

The ports are met2 columns at the cell's edges, in the order of `vbuf`, and the symbol `xschem/vbuf_fc.sym` has the pins of `xschem/vbuf.sym`.

## The drawn buffer

`ceral::vbuf_fc` (in `layout/ceral/folded.tcl`, built by `make` from `layout/vbuf_fc.tcl`) draws every row from the unit rows of `ceral::diff_pair` and `ceral::mirror`, as `vbuf` does, with its nulling resistor and Miller capacitor. The NMOS rows share one p-tap ring and the PMOS rows one n-well ring. Where a row holds two strips, each cascode's source is its own strip's common net, the left strip's nets run to the left channel and the right strip's to the right, and the gate bar that both strips share sits at the same height in each. `xschem/vbuf_fc.sch` is the LVS reference, drawn apart from the generator. The cell is 6191.2 um2 (`signoff run signoff/vbuf_fc.toml`), against 3146.3 um2 for `vbuf`.

| device | fingers | W / L (um) | row | current |
|---|---|---|---|---|
| bias reference MREF, diode on `ibias` | 4 | 1.5 / 1 | one unit in each of the two bias strips | 100 nA |
| tail MTAIL | 4 | 1.5 / 1 | mirror strip 1:2 | 100 nA |
| second-stage sink MSINK | 48 | 1.5 / 1 | mirror strip 1:24 | 1.2 uA |
| feeds MBP of `vp` and MBQ of `vpc` | 2 each | 1.5 / 1 | one strip beside the tail, gates on `ibias` | 50 nA each |
| input pair MA (`vin`, folds into `fy`), MB (`fb`, into `fx`) | 8 a side | 4 / 2 | ABBA, 2 dummies at each end | 50 nA a side |
| cascode mirror MMX (diode side), MMY | 4 each | 1.5 / 2 | X Y Y X, gates on `x`, 2 dummies at each end | 25 nA each |
| NMOS cascodes MCX, MCY, gates on `vnc` | 4 each | 2 / 0.5 | two strips, sources `cx` and `cy` | 25 nA each |
| `vnc` bias MVN1 and MVN2 | 1 each, in series | 1 / 20 | one diffusion, a dummy at each end | 25 nA |
| PMOS cascodes MKX, MKY, gates on `vpc` | 4 each | 2 / 0.5 | two strips, sources `fx` and `fy` | 25 nA each |
| folding sources MFX, MFY, reference MP, `vnc` feed MPN | 6, 6, 4, 2 | 2.2 / 4 | one strip, units P X Y Y N X X Y P, 1 dummy at each end | 75, 75, 50, 25 nA |
| `vpc` bias MVP, diode | 2 | 1 / 20 | one strip, 1 dummy at each end | 50 nA |
| second stage MOUT, gate on `y` | 40 | 2 / 0.5 | one strip | 1.2 uA |
| nulling resistor, res_xhigh_po_0p35 | 2 segments in series | 0.35 / 34 each | under the NMOS ring, from `y` to `yz` | |
| Miller capacitor, cap_mim_m3_1 | one plate | 28 / 28 | right of the channel, top plate on `yz`, bottom plate on `out`, 1.585 pF at tt | |

The folding strip gives `fx` and `fy` one centroid and puts the reference pair at its ends and the `vnc` feed in its middle. The two long bias devices sit inside the rings, each row no wider than the folding strip. `vnc` comes from two 20 um gates in series on one diffusion, so it sits 65 to 90 mV higher than one such gate would give (sizing step 6 below) and the cascode mirror's lower devices keep four times their saturation voltage at ss (see the headroom below).

## The load

`make vcm-load` measures what `vcm` must supply on the extracted core, with the ideal source (`doc/vbuf.md`, "The load"). It now also runs `benches/vcm_conductance.sp`, which holds `vcm` of a core at rest (bits, s2 and clock low) at 0.895 and 0.905 V with s1 high and with s1 low, and prints the change of the current delivered as a conductance. These figures are from `make vcm-load` on the core with Y's reset pfets standard.

| figure | tt | ss | ff |
|---|---|---|---|
| capacitance, s1 closed (pF) | 16.25 | 18.28 | 14.27 |
| capacitance, s1 open (pF) | 0.078 | 0.080 | 0.078 |
| conductance, s1 closed (nS) | 0.73 | 0.099 | 100.1 |
| conductance, s1 open (nS) | 0.033 | 0.033 | 0.033 |
| current at rest, s1 closed (nA, into the core) | -0.81 | 0.05 | -174.4 |
| net return charge (fC) | 24.8 | 160 | -122 |

With s1 open the conductance is the 33 pS of the bench's 1 TOhm shunts on the nodes, so the core's own is smaller. The 174 nA that the core pushes into `vcm` at ff at rest equals the sampling current of the transient bench (174.5 nA). `tests/test_vcm_load.py` compares the conductance at ff on the schematic with the real part of an AC admittance at 10 mHz, and the two agree to 0.1 percent.

## Hand sizing

| quantity | value | from |
|---|---|---|
| pair current | 50 nA a side | the tail, a 1:1 copy of `ibias` |
| gm1 | 1.335 uS at tt | weak inversion, 8 fingers at 0.167 uS |
| folding sources | 75 nA each | 1.5 times the pair side, so 25 nA stays in each cascode branch at balance |
| resistance at `y` | 6.2 GOhm at tt | gm r_o r_o of each side in parallel, 0.59 uS x 202 MOhm x 88 MOhm for the PMOS cascode on the folding node, 0.81 uS x 180 MOhm x 104 MOhm for the NMOS cascode on the mirror |
| first-stage gain | 78.4 dB at tt, 78.1 dB at ff | gm1 times the resistance at `y` |
| gm2 | 22.6 uS at tt, 21.7 uS at ff | 40 fingers of MOUT at 1.2 uA, as in `vbuf` |
| second-stage gain, s1 high | 35.0 dB at tt, 33.3 dB at ff | gm2 / (g_ds of MOUT and MSINK plus the core's conductance), 22.6 / 0.40 uS at tt and 21.7 / 0.47 uS at ff |
| loop gain | 113.4 dB at tt, 111.4 dB at ff | the two stages, against 60 dB required |
| Cc | 1.585 pF | the kit's formula at tt for 28 x 28 um |
| unity-gain frequency | 134 kHz | gm1 / (2 pi Cc) |
| second pole and nulling zero at tt | 223 and 220 kHz | gm2 / (2 pi 16.1 pF), and 1 / (2 pi (Rz - 1/gm2) Cc) with Rz = 500 kOhm |
| supply | 1.575 uA | 100 nA x (1 + (2 + 2 + 48) / 4) + 50 nA x (6 + 6 + 2) / 4 |

Each gm and g_ds is one finger's from the operating point at tt and ff (`signoff sim --schematic` on a copy of the headroom deck below that prints gm and g_ds), times the fingers. The two gains add to within 1 dB of the loop bench's figures on the same schematic.

The folding sources set the offset more than the pair does. In weak inversion a source's threshold mismatch refers to the input by its current over the pair side's, so sources of twice the pair's current doubled their share, and the sizing runs below moved them to 1.5 times. The return charge of 161 fC at ss moves 18.5 pF by 8.7 mV, and the loop returns it as `vbuf`'s does, since gm2 and the resistor are the same.

### Sizing runs on the schematic

These runs were made with `signoff sim --schematic` on netlists written by hand during the design, before `xschem/vbuf_fc.sch` was drawn, and are not kept.

| step | what changed | offset, 3 sigma of 40 samples at tt (mV) | other figures |
|---|---|---|---|
| 1 | first sizes, folding sources at 100 nA, mirrors at L = 4 to 6 um | -6.7 to 7.9 | loop gain 108 dB, margin 63 to 79 degrees, kick -0.08, -0.18 and -0.15 LSB, 1.78 uA |
| 2 | cascode mirror at L = 8 um | -6.3 to 7.5 | margin 58.8 degrees at ff, the mirror's gate capacitance at `x` puts its doublet near the unity-gain frequency, so it was undone |
| 3 | folding sources at 75 nA and the `vnc` feed at 25 nA | -3.5 to 3.8 | margin 59.9 degrees at ff, 1.70 uA |
| 4 | cascode mirror at L = 2 um | -4.0 to 4.3 | margin 63.7 degrees at ff |
| 5 | folding strip at L = 4 um, 96 um wide in place of 140 | -4.3 to 4.8 | |
| 6 | `vnc` from two gates in series | -4.6 to 5.7 | MMX at ss from 85 to 138 mV of V_DS, MCX at ff 149 mV, loop gain 110.6 dB and margin 63.9 degrees at ff, kick -0.08, -0.17 and -0.15 LSB |
| 7 | after the first layout run, the folding strip at W = 2.2 um for met1 spacing, and Cc from 24 to 28 um | | extracted margin at ff from 57.8 to 68.9 degrees, kick at ss from -0.18 to -0.24 LSB on the schematic |

### The final schematic

The loop and kick runs of steps 1 to 6 came before any layout, and step 6 met every row at tt, ss and ff. After step 7, the loop bench and a kick deck written by `benches/buffer_variant.tcl` into `build/`, on `xschem/vbuf_fc.sch` and the core's schematic, with `signoff sim --schematic`, gave these:

| figure | tt | ss | ff |
|---|---|---|---|
| gain_db | 113.2 | 113.9 | 110.5 |
| unity_khz | 129.4 | 151.3 | 119.1 |
| phase_margin_deg, s1 high | 81.3 | 91.5 | 73.9 |
| phase_margin_deg, s1 low | 115.8 | 130.5 | 106.1 |
| kick error_lsb | -0.099 | -0.035 | -0.171 |
| kick supply_ua | 2.315 | 2.196 | 2.679 |
| kick code at 6 pF | 868 | 765 | 993 |

The kick figures on the extracted buffer and core are in "Kick on the core" below.

### Headroom

`make vbuf-fc-headroom` runs `benches/vbuf_fc_headroom.sp` with `signoff sim --schematic` at ss (-40 C, 1.62 V) and ff (85 C, 1.98 V), the buffer as a follower at 0.9 V, and prints one finger of each device. PMOS figures are source to drain. These are from that run on commit 30eadb0.

| device | V_DS at ss (V) | V_DS,sat at ss (V) | V_DS at ff (V) | V_DS,sat at ff (V) |
|---|---|---|---|---|
| MA, MB, input pair | 1.044 | 0.032 | 1.163 | 0.050 |
| MTAIL | 0.338 | 0.036 | 0.495 | 0.054 |
| MFX, MFY, folding sources | 0.238 | 0.040 | 0.317 | 0.058 |
| MKX, PMOS cascode, diode side | 0.854 | 0.035 | 1.304 | 0.054 |
| MKY, PMOS cascode, output side | 0.729 | 0.035 | 0.320 | 0.054 |
| MCX, NMOS cascode, diode side | 0.390 | 0.032 | 0.149 | 0.050 |
| MCY, NMOS cascode, output side | 0.515 | 0.032 | 1.130 | 0.050 |
| MMX, MMY, cascode mirror | 0.138 | 0.032 | 0.205 | 0.048 |
| MOUT, second stage | 0.720 | 0.037 | 1.080 | 0.055 |
| MSINK | 0.900 | 0.036 | 0.900 | 0.054 |

Every device keeps at least three times its saturation voltage. The narrowest are MCX at ff (0.149 V, 3.0 times) and MMX at ss (0.138 V, 4.3 times). `y` sits at 0.653 V at ss and 1.343 V at ff, where the second stage needs it. MVN1, the lower of the two `vnc` gates in series, runs in its linear region by design.

## DC figures

The dc bench of `vbuf`, written for `vbuf_fc` by `benches/buffer_variant.tcl` into `build/benches/vbuf_fc/vbuf_dc.sp`. Figures from `signoff run signoff/vbuf_fc.toml` on the extracted buffer:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| offset_mv, without mismatch | 0.060 | 0.013 | 0.102 | |
| offset_mv, mean minus and plus 3 sigma of 40 samples | -5.02 to 5.21 | | | within 10 |
| supply_ua | 1.704 | 1.672 | 1.729 | recorded |

## Loop gain and phase margin

The loop bench of `vbuf`, written for `vbuf_fc` into `build/benches/vbuf_fc/vbuf_loop.sp`. Figures from `signoff run signoff/vbuf_fc.toml` on the extracted buffer and core:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain_db | 113.1 | 113.8 | 110.5 | at least 60, own (`loop_gain_min`) and stretch |
| unity_khz | 122.2 | 143.1 | 111.6 | |
| phase_margin_deg, s1 high | 75.6 | 84.5 | 69.0 | at least 45, own, and 60, stretch |
| phase_margin_deg, s1 low | 109.1 | 119.9 | 100.7 | |

The fault `fc_compensation_removed` (`tests/faults/vbuf_fc_compensation_removed.patch`) drives the margin to -101.5 to -91.6 degrees, and `phase_margin_min` catches it.

### Second routes

The tests run the benches on the schematics at tt and check each figure another way.

| figure | second route | route | bench | bound |
|---|---|---|---|---|
| gain_db | open-loop DC sweep of `fb` by 10 nV each side of the closed-loop point, with the core on `out` | 113.77 | 113.20 | 1 dB |
| phase margin, s1 high (deg) | damping of a second-order fit to the whole 1 mV step, through the relation between damping and margin | 81.5 | 81.3 | 7.5 degrees |
| unity_khz | gm1 / (2 pi Cc), gm1 = 1.335 uS from the operating point | 134.0 | 129.4 | 30 percent |
| supply_ua | 100 nA times the finger ratios of both mirrors, as in the hand sizing | 1.575 | 1.704 | 15 percent |

The step of `vbuf_fc` does not overshoot at tt, since its margin there is about 80 degrees, so the overshoot route of `vbuf` has no damping to read. That case stays in `tests/test_vbuf_loop.py` as a listed miss, and the fit reads the damping above 1 as well. The fit gives `vbuf` 73.3 degrees against the probe's 72.4, and it finds the damping of planted second-order steps at 0.5 and 1.5 exactly. `tests/test_buffer_variant.py` holds each written deck to its `vbuf` deck, line for line but the renamed instances.

## Kick on the core

The kick bench of `vbuf` (`doc/vbuf.md`, "The buffer on the core"), written for `vbuf_fc` into `build/benches/vbuf_fc/vbuf_kick.sp`, runs two conversions at Cx = 6 pF with the buffer on the core's `vcm`. Figures from `signoff run signoff/vbuf_fc.toml` on the extracted buffer and core:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| error_lsb | -0.162 | -0.073 | -0.345 | within 0.5, stretch (`kick_settling`) |
| supply_ua | 2.322 | 2.257 | 2.760 | at most 3, own (`front_supply`) |

The extracted buffer leaves 0.04 to 0.17 LSB more error than its schematic (the final schematic above), most at ff. There the error rests on the resistor corner. The nulling resistor is the only resistor in the buffer and the core, and the extraction adds no wire resistance. The kick bench at ff (1.98 V, 85 C) with the R and C corners taken apart, from `signoff sim` on the extracted cells and the copy of the configuration that the crossings below use, gave these:

| R | C | code at 6 pF | error_lsb |
|---|---|---|---|
| low | low (the ff corner) | 943 | -0.345 |
| low | high | 735 | -0.285 |
| high | low | 943 | -0.163 |
| high | high | 735 | -0.065 |

The high resistor takes 0.18 to 0.22 LSB off the error, and the high capacitor 0.06 to 0.10 LSB. The worst, -0.345 LSB, uses 69 percent of the stretch row.

### Second route

`tests/test_vbuf_kick.py` runs the kick deck of each buffer at tt on the schematics at 6 and 3 pF, and holds its code to the conversion bench's with the ideal source. The ideal codes are 869 and 467, and `vbuf_fc` gives 868 and 467, with errors of -0.099 and -0.068 LSB. The 6 pF case is a listed miss for both buffers, since 6 pF lies about 0.013 LSB above the ideal source's 868 to 869 transition, inside the kick error. The bench's own arithmetic is tested on the stand-ins of `vbuf` (`doc/vbuf.md`), since the deck differs from `vbuf`'s only in the buffer's name.

## Corner crossings

The dc, loop and kick benches were run once outside CI at the four crossings, with `signoff sim` on the extracted buffer and core and a copy of the configuration in `build/` that adds them as corners. The figures are in `doc/crossings.csv`.

| crossing | offset_mv, mean minus and plus 3 sigma of 40 samples | supply_ua | gain_db | unity_khz | phase_margin_deg | error_lsb | kick supply_ua |
|---|---|---|---|---|---|---|---|
| slow and hot (ss, 1.62 V, 85 C, high R and C) | -4.94 to 5.17 | 1.698 | 112.1 | 95.5 | 80.0 | +0.117 | 2.297 |
| fast, hot, low supply (ff, 1.62 V, 85 C, low R and C) | -4.91 to 5.15 | 1.712 | 110.3 | 111.2 | 68.8 | +0.019 | 2.442 |
| slow with low R and C (ss, 1.62 V, -40 C) | -4.73 to 4.83 | 1.672 | 114.1 | 158.2 | 73.6 | -0.079 | 2.229 |
| fast with high R and C (ff, 1.98 V, 85 C) | -5.32 to 5.62 | 1.729 | 110.3 | 95.3 | 77.9 | -0.065 | 2.793 |

No crossing missed a row. The highest current is 2.793 uA, fast and hot at the high supply, 0.207 uA under `front_supply`.

## Which buffer the converter takes

By the plan's rule ("Release 0.4", "The converter"), the converter takes the buffer that meets every binding and own row with the lower current. The locked rows of both buffers are stretch rows, so the rows that decide are each buffer's own: `offset`, `phase_margin_min` and `front_supply`, and `loop_gain_min` for `vbuf_fc`. Both buffers meet all of them, and drc, lvs and pex pass on both. These figures are from `signoff run signoff/vbuf.toml` and `signoff run signoff/vbuf_fc.toml` on the extracted cells:

| figure | vbuf tt | vbuf ss | vbuf ff | vbuf_fc tt | vbuf_fc ss | vbuf_fc ff |
|---|---|---|---|---|---|---|
| buffer and bias (uA) | 1.507 | 1.495 | 1.519 | 1.704 | 1.672 | 1.729 |
| core, buffer and bias, `front_supply` (uA) | 2.125 | 2.079 | 2.551 | 2.322 | 2.257 | 2.760 |
| loop gain (dB) | 77.1 | 76.8 | 74.7 | 113.1 | 113.8 | 110.5 |
| phase margin, s1 high (deg) | 69.7 | 80.9 | 63.0 | 75.6 | 84.5 | 69.0 |
| kick error (LSB) | -0.075 | -0.022 | -0.221 | -0.162 | -0.073 | -0.345 |

The converter takes `vbuf`. With the core it draws 0.20 uA less at tt, 0.18 uA less at ss and 0.21 uA less at ff. `vbuf` also meets the stretch rows, with 74.7 dB of loop gain and 63.0 degrees of margin at its worst, so the folded cascode's 36 dB more gain buys no row. Both keep the offset within 5.5 mV at 3 sigma, against the row's 10 mV. At ff the converter's 3 uA row leaves the SAR logic 0.45 uA beside `vbuf` and the core, against 0.24 uA beside `vbuf_fc`, and the design review's finding V3 puts thirty flip-flops clocked without gating at 0.62 uA. `vbuf` is also half the area, and its kick error is smaller at every corner.

`vbuf_fc` stays in the library, signed off by its own configuration, for a use whose load needs more gain than the core's.
