Design review of the plan
=========================

This table lists the faults found by reading the architecture and working concrete cases through it
before any design work, and the fix taken into the design for each, with no limit eased. Findings R1 to R9
were worked with small ngspice runs on the kit's models and a behavioural SAR model, while cases S1 to S4
come from a second reading, were worked through on paper without simulation, and are held as open items until the
parts they touch are built. The last column names the test or run that covers each finding and says
plainly when that test is not built yet. The study itself turned up the further findings S5 and S6. Findings
T1 to T5 come from the plan's second round, after the specified sensor-pin stray (S2) grew the unit to
10.8 um. Findings U1 to U8 come from the plan's third round, which added release 0.3 (the views of the core,
the VCM buffer) and the comparator's systematic-offset row. Findings V1 to V5 come from the fourth round,
which added release 0.4 (the folded-cascode buffer, the SAR logic and its cells, the converter ``cdc`` laid
out whole, and the primitives on SG13G2), and the logic cells' measurements turned up finding V6. Of release
0.4 the folded-cascode buffer and the logic cells are built, so each other V row names the test or run that
will cover it and says that it is not built. The last column names what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 38 7 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C and 1.62 V a standard-threshold transmission gate at 0.9 V measures about 1 MOhm um, so a
       4/8 um s2 gate in series with Cx made 2 wrong decisions (54 LSB) in a conversion at 3 pF, and a 4 um
       reset gate left 69 LSB of the previous sample after 5 us. A settle bench that switched only the MSB at 6
       pF still passed this design.
     - high
     - Reset and s2 are lvt transmission gates or bootstrapped NMOS, sized from their conductance at VCM at ss,
       -40 C and 1.62 V. The settling budget includes R_s2 in series with Cx.
     - ``benches/settle.sp`` on the extracted core, the MSB and bit 4 at 3 pF, at the 511 to 512 transition and at
       6 pF, and the reset residue after codes 1023 and 0: worst 0.063, 0.073 and 0.079 LSB at tt, ss and ff in
       ``signoff run signoff/cdc.toml``, and at most 0.087 LSB at the four crossings (ss, -40 C, 1.62 V, low R
       and C) in ``signoff sim`` outside CI. ``tests/test_core_benches.py`` plants an s2 switch just past and
       just inside the limit and a slow reset on either side.
   * - R2
     - With a 9.5 um unit the full scale follows the absolute MIM capacitance and is only 5.20 pF at ff (C low),
       so every Cx above 5.2 pF reads 1023. A sine over 0 to 6 pF clips on 23 percent of its samples and gives
       ENOB 3.2.
     - high
     - A 10.4 um unit (222.6 fF at tt, 194.6 fF at C low), which gives a full scale of 6.23 pF at C low. The sar
       stimulus is given in pF over 0 to 6 pF at every corner.
     - The unit grew again to 10.8 um with the pin stray (S2). The sizing study reads 5.9 pF as 976 at ff with 1
       pF on each pin, and the SAR loop takes its stimulus in pF. ``benches/sar.tcl`` on the extracted core gives
       ENOB 9.60 at ff (mean less 3 sigma), with no missing code at any corner.
   * - R3
     - The PMOS from ``cxp`` to ``vref`` is off across ``topx`` during conversion, and at ff, 85 C and 1.98 V a
       1/0.15 um pfet_01v8 leaks 9.5 nA, always into ``topx``, about 0.47 LSB per us. In a SAR model this drift
       gives a DNL of 4.2 LSB at code 511.
     - high
     - Every device that is off across ``topx``, ``topy``, ``cxp`` or ``cxn`` during conversion has L of at
       least 0.5 um, and driver PMOS at least 0.25 um. The leakage budget of 0.1 LSB in 10.05 us covers every
       such device.
     - The SAR tests apply drift bit by bit, and drift 5 percent past the edge fails the DNL row while 5 percent
       inside passes. ``benches/sar.tcl`` measures the drift on the extracted core as the settle bench does
       (-0.17, -0.64 and +1.61 uV a bit cycle at tt, ss and ff) and feeds it to the loop.
   * - R4
     - Sensor-pin parasitics, junction charge of the sensor switches and charge injection (0.29 LSB from a 4/8
       um gate at tt) shift every transition by tenths of an LSB. A carry bench that places its points a quarter
       LSB either side of a prediction from the weights alone then counts a wrong decision at every carry of a
       linear converter.
     - high
     - The carry bench first finds the transistor-level transition at two codes without a major carry (40 to 41
       and 600 to 601) and corrects the prediction by the line through those offsets. The model takes the
       sensor-pin parasitics from the extracted netlist, and the limit stays at 0.
     - ``benches/carry.sp`` reports 0 wrong decisions on the extracted core at tt, ss and ff, with the
       references at 100 to 101 and 600 to 601 (T1). ``tests/test_carry.py`` on the core's schematic: 10 fF
       more on each pin still reports 0 and moves both offsets by -0.672 and -0.671 LSB against -0.667 LSB by
       hand, and bit 7 one LSB heavy reports 2, at 127 to 128 and 191 to 192. The bench found a fault of the
       first core, whose unit drivers on every bit gave 3 wrong decisions, and the upper drivers are now sized
       with their groups.
   * - R5
     - An ngspice transient holds no device noise, so a biased nfet_01v8 or 1 MOhm across 1 fF shows no spread
       where kT/C is 0.64 to 2 mV. A transient-noise run would report zero, and the ENOB row could not see a
       comparator at three times its budget (ENOB 8.79 at 1.05 mV rms against 9.98 at zero in a SAR model).
     - high
     - The noise comes from a .noise run of the input stage at its integration-phase bias, or from trrandom
       sources with those densities, against a budget of 0.31 mV rms. The sar command fails when the noise is
       zero or not a number.
     - The comparator bench prints ``noise_uv`` from a ``.noise`` run of ``comparator_stage`` over the
       integration window (120, 94 and 144 uV at tt, ss and ff after extraction), and its row holds it to 310 uV.
       ``tests/test_comparator.py`` recovers a planted 1 mV rms trrandom source within 20 percent with the
       S-curve deck, and fails when the planted noise is zero. Its comparison with the hand formula is a listed
       miss, at 1.59 times the formula with gamma = 2/3. ``benches/sar.tcl`` takes the noise of the input stage
       copied from the extracted core by the same method (115, 93 and 136 uV) and fails on zero noise.
   * - R6
     - The plan gave the ``midx`` parasitic (0.5 Cu, 0.48 LSB) and the MSB error (0.16 percent, 0.8 LSB) the
       whole 0.8 LSB each, yet both land on code 511 to 512 and add to 1.30 LSB. It also left out the ``midx``
       to ``topx`` coupling, 31 times as sensitive as a parasitic to ground (0.16 LSB per fF), and 0.19 LSB of
       unit mismatch at 3 sigma.
     - high
     - Each cause has its own share in the DNL table of the Budgets section, with p at most 0.15 Cu, the
       ``midx`` to ``topx`` coupling at most 0.6 fF net, the MSB group within 0.05 percent, 0.19 LSB for
       mismatch and 0.1 LSB for leakage. A drawn fringe capacitor of p/31 units between ``midx`` and ``topx``
       can cancel p instead.
     - The SAR test with p = 0.5 Cu and the MSB 0.16 percent heavy gives 1.295 LSB and fails the row, and the
       share cases give each cause alone at its rule (0.157, 0.081, 0.125, 0.139 and 0.094 LSB). The cdac bench
       prints the ``mid`` parasitic and coupling of the extracted array at every corner, and the rows
       ``midx_parasitic`` and ``midx_coupling`` hold them. ``signoff run signoff/cdc.toml`` measures 0.096,
       0.085 and 0.109 units at tt, ss and ff, and 0.028 fF at every corner. No fringe capacitor is drawn.
   * - R7
     - With the old sizing and stimulus, 25 mV of offset is worth 24 LSB at the sine's peak at ss, where only 9
       codes of headroom were left. ENOB at ss fell to 8.67 at +15 mV and 6.83 at +25 mV, while the sar loop
       added no offset at all.
     - medium
     - The sar loop applies plus and minus 25 mV, the bound of the offset row, and keeps the worse result. The
       new full scale leaves room, and 6 pF reads 987 at ff.
     - The SAR test with an offset 5 LSB past the headroom at ff fails ENOB, and one 1 LSB inside passes.
   * - R8
     - Started from the operating point, the X array and the sensor are already charged, so the first period
       draws 12.6 pC from ``vref`` where the steady state draws 23.4 pC (0.126 uA against 0.234 uA). The old
       hand estimate of 29 pJ agreed with the flawed bench.
     - low
     - The power bench runs two periods and takes the mean over the second only, and the hand calculation starts
       from the steady-state charge balance (about 42 pJ per conversion).
     - ``benches/power.sp`` runs two periods and averages the second: 0.645, 0.577 and 0.978 uA on the extracted
       core at tt, ss and ff. ``tests/test_core_benches.py`` compares tt with the charge balance plus the
       comparator's energy within 20 percent (0.555 against 0.528 uA, on a copy of the core's topology).
   * - R9a
     - A DNL routine that treats a code with no transition as a figure it cannot compute would crash on both
       planted array faults (one unit removed from the MSB group of X, one extra unit in Cs of X), and sign-off
       counts a crash as no catch.
     - low
     - A missing code counts as a DNL of -1.
     - The SAR tests plant both array faults and get missing codes with a DNL of -1. The two faults on the
       converter's array are patches to its group table and are caught by ``spec:bit_weights`` and, through the
       sar bench on the whole core, by ``spec:dnl``. Their entries
       on ``spec:dnl`` stay open in the sign-off pending list until the sar bench exists (release 0.2).
   * - R9b
     - A settle bench that prints a signed error lets an error that meets the lone maximum of 0.5 LSB only by
       being negative pass the settling row.
     - medium
     - The settle bench prints every error as a magnitude in LSB under ``error_lsb``.
     - ``benches/settle.sp`` takes the magnitude of each of its eight errors and prints the largest as
       ``error_lsb``. No separate test was written, as planned.
   * - S1
     - At tt with Cx = 6 pF a conversion ends at code 863 with both top plates near 0.9 V. When S2 opens and
       every bit returns to 0 within nanoseconds, far faster than the reset switch discharges 7 pF, ``topx``
       steps by 6.0 pF x 1.8 V / 7.42 pF = 1.46 V to 2.36 V and ``topy`` falls to -0.56 V (2.7 V and -0.9 V at
       ff). Junctions forward-bias, with a risk of latch-up, and the comparator gates are overstressed, yet the
       settling row passes and the power bench at 3 pF peaks at only 1.63 V.
     - high
     - With S1 on, clear the MSB first, let the top plates settle to VCM, then clear the other bits.
       The settle bench checks the top-plate extremes at 6 pF and ff.
     - ``rail_excursion_v`` of the settle bench at 6 pF on the extracted core, 0.198, 0.137 and 0.187 V at tt, ss
       and ff, and at most 0.226 V at the crossings (ff, 1.98 V, 85 C, high R and C), against 0.3 V. With the
       sized drivers ``topy`` falls 1.1 V from VCM at the MSB clear, more than the hand figure, because the
       other Y plates are held by PMOS that give way during the edge (user guide, the core's benches).
       ``tests/test_core_benches.py`` picks the worse side with a slow reset on either side.
   * - S2
     - Cpp and Cpn come only from the extracted core, with no pad, ESD, bond wire or sensor stray. At ff 6 pF
       reads 987 and the 25 mV offset adds 19 codes, which leaves 17 codes (0.10 pF), so the two pins may have
       only 0.41 pF to ground together. With 1 pF on each pin every threshold moves by 0.5 pF (82 codes) and the
       output sticks at 1023 from about 5.7 pF.
     - high
     - Specify a maximum stray per sensor pin, add it to every ``cdc_core`` bench and to the behavioural model,
       and resize Cu so that 6 pF plus the stray and the offset fits at ff.
     - ``analysis/sizing.py`` chooses the unit with 1 pF on each pin, and ``tests/test_sizing.py`` checks that
       10.8 um reads 6 pF with the stray and the offset as 1010 at ff, that 10.7 um clips, and that the old
       10.4 um unit no longer fits. Every ``cdc_core`` bench places 1 pF on each pin, and the sar bench adds 1 pF
       to each pin parasitic that it measures (31 fF). The stray sets the smallest LSB at 1.25 mV (6 pF, ss), and the comparator is held
       to it by the design's own rows on its bench: noise at most 310 uV, 0.25 LSB, and a decision within 100 ns
       for 1.25 mV beyond its offset (8.1 ns at ss after extraction).
   * - S3
     - The DNL budget gives 0.19 LSB to unit mismatch at 3 sigma, but the sar command uses weights measured once
       on the nominal extracted netlist and the DNL row has no Monte Carlo samples. A nominal 0.75 LSB passes
       while a 3-sigma part has about 0.94 LSB.
     - medium
     - The sar command applies unit mismatch from the kit's model with fixed seeds to the X and Y weights
       independently, and reports DNL, INL and the matching ENOB at 3 sigma against the unchanged limits.
     - The SAR loop applies fixed-seed mismatch and reports 3-sigma figures, 0.145 LSB of DNL on nominal weights.
       ``benches/sar.tcl`` feeds it the extracted core's figures with 40 samples: DNL 0.32, 0.30 and 0.38 LSB and
       INL 0.35, 0.30 and 0.35 LSB at tt, ss and ff, mean plus 3 sigma.
   * - S4
     - The planned ring check looks for neighbours only around MIM units, and around transistor groups only for
       a closed tap ring. A pair or mirror generated with zero dummy fingers passes DRC, LVS, the ring check and
       the offset row.
     - medium
     - The ring check requires dummy gates at both ends of every pair and mirror row, and a new fault omits them
       from both the layout and the netlist, so that LVS still passes and only the ring check can catch it.
     - The ring check with ``--matched`` on the pair and the mirrors, and the fault that generates the pair with
       no dummies, which the ring check catches as a missing dummy.
   * - S5
     - The plan's 42 pJ per conversion counts only the final code's bits switching once. Trying every bit and
       switching back the rejected ones draws 39.6 pC from ``vref`` at tt and 3 pF, or 0.40 uA and 71 pJ, above
       the 0.3 uA the plan expects.
     - low
     - No change to the design, since 0.4 uA stays far under the 3 uA limit. The expected figure is corrected in
       the hand analysis.
     - The supply table of the hand analysis, and ``tests/test_core_benches.py``, which compares the power
       bench with it at tt within 20 percent. The extracted core draws 0.645 uA at tt and 0.978 uA at ff.
   * - S6
     - The threshold shift of (Cpp + Cpn)/4 holds only when Cpp equals Cpn or VCM is VREF/2. VCM stays 0.9 V
       while VREF follows vdd, so 100 fF on one pin alone is off the quarter by up to 0.40 LSB at ss and ff.
     - low
     - The behavioural model solves the four floating nodes from charge conservation with both pins, so it takes
       the exact shift, and the carry bench removes a constant shift with its two reference transitions.
     - The sizing tests compare the network's shift with (Cpp (VREF - VCM) + Cpn VCM) / (2 VREF) at each
       corner.
   * - T1
     - With 1 pF on each pin an empty sensor reads 66, 58 and 76 at tt, ss and ff, so the carry bench's
       reference transition 40 to 41 and the carries 31 to 32 and 63 to 64 lie below or near 0 pF. A search
       bounded at 0 pF can't find them, and an unbounded one simulates a sensor that can't exist.
     - high
     - The reference transitions are 100 to 101 and 600 to 601, and the carries of bits 5 and 6 are taken at
       95 to 96 and 191 to 192. The search is bounded to 0 to 6 pF, and a transition outside fails the bench.
     - The carry bench at tt, ss and ff on the extracted core. ``tests/test_carry.py`` stops the bench on 2 pF
       more on each pin (a reference below 0 pF), on 4 pF more on each MSB group (a reference above 6 pF) and on
       0.49 pF more on each pin (the references inside and 95 to 96 below 0 pF).
   * - T2
     - The kit's older ngspice library gives cap_mim_m3_1 a mismatch of 2.8 percent um over the side, 0.26
       percent for the 10.8 um unit, where the continuous models that ``signoff`` simulates give 0.043 percent.
       With the older figure the DNL at 511 to 512 has a 3-sigma value of about 1.0 LSB.
     - high, partly held
     - The specification is judged with the models that ``signoff`` simulates. The sar bench prints the 3-sigma
       DNL under the older figure as a recorded figure, and weight calibration is the remedy of a later release.
     - The stretch row ``dnl_old_mismatch`` records the sar bench's figure, 0.87, 0.87 and 0.90 LSB at tt, ss
       and ff, and ``tests/test_sar.py`` checks that the older figure gives the larger spread by about the
       ratio of the two figures.
   * - T3
     - R_s2 sits between the array (C_T, 9.0 pF at ss) and the sensor side (2 Cx + 1 pF). A switch that just
       settles at 3 pF (19 kOhm) leaves 1.29 LSB at the MSB decision near 3.85 pF, because the series
       capacitance grows from 3.94 pF at 3 pF to 5.32 pF at 6 pF.
     - medium
     - The switch is sized at 6 pF with that series capacitance, and the settle bench adds the MSB at the
       model's 511 to 512 transition and at 6 pF.
     - ``tests/test_sizing.py`` compares the study's series capacitance with 3.94, 4.42 and 5.32 pF at ss, and
       the study bounds R_s2 at 11.77 kOhm at ss. The settle bench's MSB errors at the transition and at 6 pF
       are within its worst figures under R1.
   * - T4
     - A fringe capacitor of p/31 at p = 0.15 Cu is 1.0 to 1.3 fF, which the 0.6 fF coupling row refuses. Cs
       also carries the same 10 fF of met3-to-met4 overlap as every unit, so coupling measured beyond the
       kit's formula for Cs fails every layout.
     - medium
     - No fringe compensation, so ``mid`` is held by layout alone. The coupling is the extracted
       ``mid``-to-``top`` capacitance less the extracted weight of the one-unit upper group.
     - The cdac bench's ``midx_topx_ff`` on the extracted array, 0.028 fF at every corner, against the row's
       0.6 fF. ``tests/test_cdac_weights.py`` compares the bench's weights, parasitic and coupling with a
       charge solution of the extracted netlist's capacitors, and the lower weights with Cu Cs / (Cs + 31 Cu
       + p).
   * - T5
     - The DNL at 511 to 512 is the MSB's error less the errors of the nine lower weights. An equal routing
       capacitance of 0.25 LSB on every upper group passes a row measured against binary values and gives
       -0.79 LSB at 511 to 512.
     - medium
     - The bit-weight row compares each weight with the sum of every lower weight plus one LSB, which is the
       DNL at that bit's major carry, within 0.25 LSB.
     - The row ``bit_weights`` on the extracted array (0.121, 0.107 and 0.137 LSB at tt, ss and ff), and the
       bench's test case with 0.25 LSB on every upper group, which reads about 0.75 LSB and fails the row.
   * - U1
     - The kick bench ran two conversions at 6 pF in the settle bench's 15.1 us timing with forced codes. The
       power bench's deck on the extracted core draws 75.1 pC a conversion at tt, which is 4.97 uA over
       15.1 us, so the 3 uA row of the core and buffer failed before the buffer drew anything, and no code
       could be compared with the ideal source.
     - high
     - The kick bench runs two conversions, each in the power bench's 100 us period, with the bits decided by
       the ideal bench logic of ``benches/convert.sp``, and prints the error, the mean supply over the second
       period and the code.
     - ``benches/vbuf_kick.sp`` in ``signoff/vbuf.toml``, whose rows ``front_supply`` (2.125 to 2.550 uA) and
       ``kick_settling`` (-0.092 to -0.248 LSB) are met at tt, ss and ff, and ``tests/test_vbuf_kick.py``, which
       finds the conversion bench's codes at 6 and 3 pF through the buffer.
   * - U2
     - A ``[[rebuilt]]`` entry for the datasheet in ``signoff/cdc.toml`` compares two outputs of the same
       committed tables, so a layout change that moves ENOB leaves it passing. ``signoff`` runs
       ``[[rebuilt]]`` before the spec check and empties the run folder first, so a configuration can't hold
       the tables that its own run writes.
     - medium
     - ``make datasheet`` builds the datasheet after the sign-off runs of ``primitives``, ``cdc`` and ``vbuf``,
       and a fourth configuration, ``signoff/views.toml``, run last, holds the committed copy equal to it. Its
       binding row is ``model_code``.
     - ``signoff/views.toml`` holds ``doc/datasheet.md`` equal to the one that ``make datasheet`` writes after
       the runs of primitives, cdc and vbuf, and its fault ``datasheet_figure_changed`` fails that item.
   * - U3
     - gnuplot, which draws the datasheet's plots, is not on a new machine, and ``.ci/run`` installed only
       Python packages.
     - low
     - ``.ci/run`` installs gnuplot-nox with apt-get and names gnuplot, Icarus Verilog and Verilator in its
       tool check.
     - ``make setup``, which ``.ci/run`` calls first, installs gnuplot-nox, Icarus Verilog and Verilator with
       apt-get where they are missing, and the tool check of ``.ci/run`` names all three.
   * - U4
     - One weight changed by 1e-18 F moves 1 to 4 of the 48,963 ramp codes at each corner, and 1e-19 F on the
       unit changes the Cx text of most lines, so a byte comparison of the plot tables fails on noise.
     - medium
     - Only the datasheet, with its figures rounded to the printed digits, is held equal. The plot tables and
       SVG files are committed with their generator and not compared, and the datasheet says so.
     - The rebuilt item of ``signoff/views.toml`` compares the committed datasheet, written by a run in the
       work tree, with the one that ``.ci/run`` writes on a clean clone.
   * - U5
     - A commit can't hold its own hash, dates differ between runs, and the GDS carries Magic's write time,
       so a datasheet that names its run by any of these never equals its committed copy.
     - medium
     - The datasheet names its run by the configurations and the version of ``signoff`` only.
     - The same rebuilt item as U4. The datasheet's first line names the configurations and ``signoff``'s
       version only.
   * - U6
     - The sar record holds no offset, and the run's only offsets are the 3-sigma bounds and the loop's
       25 mV. With +2.76 mV the Verilog model's code at 5.3 pF moves by 2 and ``model_code`` fails.
     - medium
     - The views bench runs the model with no offset, since the drawn comparator's offset without mismatch
       is about 0.1 LSB. The row ``systematic_offset`` of ``signoff/cdc.toml`` holds that offset within
       1.25 mV at tt, ss and ff.
     - The row ``systematic_offset`` of ``signoff/cdc.toml``, and ``model_code`` of ``signoff/views.toml`` at
       tt, ss and ff with its fault ``model_bits_swapped``, which fails it.
   * - U7
     - Icarus Verilog's ``vvp`` prints a ``$error`` and exits 0, so no bench or misuse test could fail by
       exit status. The bench logic of ``benches/convert.sp`` also changes ``b`` exactly 0.5 us before the
       clock, on the bound of the model's timing check.
     - medium
     - The model counts its reports and each of the project's test benches ends with ``$fatal`` on a nonzero
       count. The timing check has 1 ns of tolerance.
     - ``tests/test_verilog.py`` runs one misuse case for each check just past its limit, one just inside
       where the check has a limit, and a clean conversion with no report.
   * - U8
     - The tool check of ``.ci/run`` comes before any install, so a tool that CI installs fails the first
       step on a new machine. ``make test`` runs before any sign-off run, so the Verilog tests have no
       weights from ``build/signoff/cdc/spec/sar/``.
     - low
     - ``.ci/run`` installs before it checks. The Verilog tests read the weights of one named run committed
       in ``tests/cases/``.
     - ``.ci/run`` installs its packages, Icarus Verilog and Verilator before the tool check, and runs on a
       clean clone with an empty HOME. The Verilog tests read the records of the 8-core CI run of commit
       81cd18c, committed in ``tests/cases/verilog/``. gnuplot comes with the datasheet (U3).
   * - V1
     - The logic idles with ``s1`` and ``s2`` low and ``b`` holding the code. With an asynchronous reset on
       every flip-flop, ``rst_n`` after a 6 pF conversion (codes 830, 736 and 943 at tt, ss and ff) switches
       every kept X plate to VREF while ``topx`` floats on the array alone, a step of 1.42, 1.14 and 1.76 V,
       which ends 0.52, 0.42 and 0.68 V beyond the rails against the 0.3 V of the return-excursion row.
     - high
     - ``b`` changes only while ``s1`` or ``s2`` is high. ``rst_n`` resets the sequencer and drops both
       switches but never touches ``b``, and its release runs one return before the logic idles. The bit
       flip-flops take the form without reset, and ``s2`` falls 125 ns after the last bit is kept. The
       Verilog model reports a change of ``b`` with both switches open.
     - Not built yet. The rows ``idle_bit_changes`` and ``sequence`` of ``signoff/sar_logic.toml`` with the
       sequence bench's reset cases, the row ``reset_excursion`` of ``signoff/converter.toml`` at tt, ss and
       ff, and a misuse test of the Verilog model just past and just inside, each standing in
       ``signoff/pending`` until it is built.
   * - V2
     - With ``s1`` high at ff the core's off gates load ``vcm`` with about 100 to 180 nS, so a single-stage
       folded cascode's DC gain is at most gm1/G_L, 31 dB at the planned 3.6 uS, and the own 60 dB gain row
       would fail on the clean design. The net charge of the return to sampling is 161 fC at ss and -118 fC
       at ff (6.8 and 6.4 LSB), not the 25 fC at tt that the plan had sized from.
     - high
     - ``vbuf_fc`` is a two-stage op-amp, a folded-cascode first stage and a common-source output stage,
       sized from the measured load at every corner with no current target beyond its rows. Its fault
       removes the compensation capacitor and must fail ``phase_margin_min``, which passes clean.
     - The loop and kick benches on the schematic at ss and ff before layout (``doc/vbuf_fc.md``), and the
       rows ``loop_gain_min`` (110.5 dB or more) and ``phase_margin_min`` (68.9 degrees or more) and the
       fault ``fc_compensation_removed`` of ``signoff/vbuf_fc.toml``, met and caught on the extracted buffer,
       and ``front_supply`` (2.757 uA or less) on the extracted core. The converter takes ``vbuf``, which
       meets every row with 0.18 to 0.21 uA less (``doc/vbuf_fc.md``).
   * - V3
     - One static flip-flop of 0.5 um devices takes 0.067 pJ a clock period at ff, 85 C and 1.98 V. Thirty
       of them clocked through all 61 periods of a conversion take 123 pJ, 0.62 uA at 10 kS/s, and with the
       2.55 uA of core and ``vbuf`` at ff the converter would draw 3.28 uA against its 3 uA row.
     - high
     - Own rows on the logic, at most 50 pJ a conversion and 0.1 uA in idle at every corner, met by gating
       the clock of every flip-flop that can't change. pfets at least 0.25 um, nfets from 0.15 um.
     - The logic cells' generator refuses a pfet under 0.25 um (``tests/test_logic_generators.py``), and
       ``signoff/sar_logic.toml`` records each flip-flop's switched capacitance, 32.7 fF a period at ff with
       d held, 0.128 pJ (``doc/logic.md``). Not built yet: the rows ``logic_energy`` and
       ``logic_idle_current`` of ``signoff/sar_logic.toml`` at tt, ss and ff, a test of the energy against
       a hand count of clocked periods times switched capacitance times VDD squared, and the row
       ``converter_supply`` of ``signoff/converter.toml`` at ff, each standing in ``signoff/pending`` until
       it is built.
   * - V4
     - Thirty flip-flops (844 devices) simulate at 4.2 s of CPU a microsecond with the clock running. Three
       sensor values at three corners over two 100 us periods take at least 99 CPU minutes for the logic
       alone, about 50 minutes on 2 cores beside today's CI.
     - high
     - One run per corner converts 0.7, 3.0 and 5.3 pF back to back. The supply is one period's charge plus
       the measured idle current over the rest of 100 us, compared once outside CI with two whole periods at
       tt, and the logic's cases share one run per corner.
     - Not built yet. The conversion bench of ``signoff/converter.toml`` and the logic benches of
       ``signoff/sar_logic.toml``. Each configuration's time on 2 cores is stated in the README when it lands.
       The README states the time of ``.ci/run`` with all seven configurations declared.
   * - V5
     - ``signoff`` renumbers extracted devices, so a saturation voltage can be read only with
       ``--schematic``, and a deck shared with ``vbuf`` that probed ``vbuf_fc``'s inner devices would error
       on ``vbuf``'s netlist and void ``vbuf``'s signed-off offset row.
     - medium
     - The shared decks probe only the buffer's ports, and the headroom figure is dropped. The buffer's note
       gives each device's V_DS and saturation voltage at the two extreme corners from
       ``signoff sim --schematic``, and a device out of saturation shows in ``loop_gain_min``.
     - ``signoff/vbuf_fc.toml`` runs the dc and loop benches of ``vbuf`` from decks that differ only in the
       buffer's name (``tests/test_buffer_variant.py`` holds them to ``vbuf``'s), and ``signoff/vbuf.toml``
       keeps its own decks and runs. ``make vbuf-fc-headroom`` prints each device's V_DS and saturation
       voltage at ss and ff, which ``doc/vbuf_fc.md`` records. The kick deck is written the same way.
   * - V6
     - The plan lets only the ``start`` input stage see the clock in idle. At ff, 1.98 V and 4 MHz the idle
       row's 0.1 uA is 12.6 fF switched a period, while an extracted ``ceral_flop`` takes 32.74 fF a period
       with d held (0.26 uA) and ``ceral_clock_gate`` with en low 11.81 fF (94 nA), so that stage alone
       fails the row.
     - high
     - In idle no cell switches an inner node with the clock. The clock stops at a gate whose output and
       inner nodes hold while it is disabled, with an enable from ``start`` that can't cut a clock pulse
       short. The idle row is not eased.
     - The figures are recorded rows of ``signoff/sar_logic.toml`` (``flop_clock_capacitance``,
       ``clock_gate_off_capacitance``) and ``doc/logic.md`` gives them. Not built yet: the logic and the
       energy bench's row ``logic_idle_current``, which stand in ``signoff/pending``.
   * - V7
     - At ff, 1.62 V and 85 C with no pin strays, ``topy`` rose above vdd in the MSB trial, and lvt reset
       pfets gated at vdd drained it. INL was 10.6 LSB.
     - high
     - Standard-threshold reset pfets.
     - Row ``small_sensor_inl`` of ``signoff/cdc.toml``.
