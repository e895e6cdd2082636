* DAC settling, reset residue, return excursion and leakage drift of the converter core

* Supply the core
* vref is tied to vdd in this release.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Xcore vdd vss vdd vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core

* Start the mid nodes at VCM
* midx and midy reach capacitors only, so the operating point has no DC solution for them and
* ngspice fell back to a transient from zero, which also left the comparator's tail node 0.23 V
* above its DC value at tt. The capacitors are linear, so the start value moves no figure beyond
* the simulator's tolerance. Starting them at 1.5 V and 0.3 V instead changed no carry decision,
* the supply by under 0.5 percent and each settling error by under 0.005 LSB at tt, ss and ff.
.ic v(xcore.midx)=0.9 v(xcore.midy)=0.9

* Load the sensor pins
Cpp cxp vss 1p
Cpn cxn vss 1p
.param cx=3p
Cx cxp cxn {cx}

* Carry the unit over
* The kit's corner parameters give the unit, Cu = ca (10.8 um + dw)^2.
.param unit={sw_cap_mim_ca * pow(10.8 + sw_cap_mim_dw * 1e6, 2)}
.csparam unit={unit}

* Time three conversions
* The first starts from the operating point with s1 on, which is the settled sample. Each
* conversion closes s2 and tries the MSB 50 ns after s1 opens, and tries bit 4 a cycle later.
* The first goes on to 1023, one bit a cycle, the second rejects the MSB and ends at 0, and the
* third is read at its MSB decision only.
.param opened=10n
.param first={opened + 50n}
.param ended={first + 10u}
.param resampled={ended + 50n}
.param cleared={resampled + 50n}
.param second={resampled + 5.05u}
.param ended_second={second + 2u}
.param resampled_second={ended_second + 50n}
.param third={resampled_second + 5.05u}
.csparam first={first}
.csparam ended={ended}
.csparam second={second}
.csparam third={third}

* Drive the phases
Vs1 s1 0 pwl(0 {vdd} {opened} {vdd} {opened + 1n} 0 {resampled} 0 {resampled + 1n} {vdd}
+ {second - 50n} {vdd} {second - 49n} 0 {resampled_second} 0 {resampled_second + 1n} {vdd}
+ {third - 50n} {vdd} {third - 49n} 0)
Vs2 s2 0 pwl(0 0 {first} 0 {first + 1n} {vdd} {ended} {vdd} {ended + 1n} 0
+ {second} 0 {second + 1n} {vdd} {ended_second} {vdd} {ended_second + 1n} 0 {third} 0 {third + 1n} {vdd})

* Drive bits and clock
* The drift run sets switching to 0, which leaves the MSB alone on and the clock low.
.param switching=1
.param high={vdd * switching}
Vb9 b9 0 pwl(0 0 {first} 0 {first + 1n} {vdd} {cleared} {vdd} {cleared + 1n} 0
+ {second} 0 {second + 1n} {vdd} {second + 1u} {vdd} {second + 1u + 1n} 0 {third} 0 {third + 1n} {vdd})
Vb4 b4 0 pwl(0 0 {first + 1u} 0 {first + 1u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb8 b8 0 pwl(0 0 {first + 2u} 0 {first + 2u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb7 b7 0 pwl(0 0 {first + 3u} 0 {first + 3u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb6 b6 0 pwl(0 0 {first + 4u} 0 {first + 4u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb5 b5 0 pwl(0 0 {first + 5u} 0 {first + 5u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb3 b3 0 pwl(0 0 {first + 6u} 0 {first + 6u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb2 b2 0 pwl(0 0 {first + 7u} 0 {first + 7u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb1 b1 0 pwl(0 0 {first + 8u} 0 {first + 8u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vb0 b0 0 pwl(0 0 {first + 9u} 0 {first + 9u + 1n} {high} {cleared + 1u} {high} {cleared + 1u + 1n} 0)
Vclk clk 0 pwl(0 0 {first + 0.5u} 0 {first + 0.5u + 1n} {high} {first + 0.75u} {high} {first + 0.75u + 1n} 0
+ {first + 1.5u} 0 {first + 1.5u + 1n} {high} {first + 1.75u} {high} {first + 1.75u + 1n} 0
+ {second + 0.5u} 0 {second + 0.5u + 1n} {high} {second + 0.75u} {high} {second + 0.75u + 1n} 0
+ {third + 0.5u} 0 {third + 0.5u + 1n} {high} {third + 0.75u} {high} {third + 0.75u + 1n} 0)

* Resolve the edges
* With one unit inverter on every bit, the default reltol of 1e-3 passed over the fastest step of
* the return, and topy's dip below vss read 0.02 V instead of 0.08 V at tt. With the sized drivers
* both tolerances give 0.20 V on the extracted core.
.option reltol=1e-4

.control
* Find the model's transition
* The 511 to 512 transition is taken from the kit's unit. A transition from code - 1 to code lies
* where C_DAC(code) = Cx + (Cpp + Cpn) / 4. Each analysis starts a plot of its own, so values that
* outlive one are kept as variables.
let shift = (@cpp[capacitance] + @cpn[capacitance]) / 4
let transition = 16 * unit - shift
let transition_pf = transition * 1e12
echo transition_pf = $&transition_pf
set transition = "$&transition"

* Settle MSB and bit 4
* Each value is settled at the end of its bit cycle, 0.5 us after its decision, when the slowest
* step that still meets 0.5 LSB has decayed a further 7 time constants. The 6 pF run goes on through
* the return and two more conversions.
set labels = ( at_3pf at_transition at_6pf )
set errors = ( )
let index = 0
foreach value 3p $transition 6p
  let index = index + 1
  set label = $labels[$&index]
  alterparam cx = $value
  reset
  let stop = first + 2.01u
  if index = 3
    let stop = third + 0.51u
  end
  tran 10n $&stop
  let difference = v(xcore.topx) - v(xcore.topy)
  let decided = first + 0.5u
  let tried = first + 1u
  let decided_bit4 = first + 1.5u
  let tried_next = first + 2u
  meas tran msb_decided find difference at=$&decided
  meas tran msb_settled find difference at=$&tried
  meas tran bit4_decided find difference at=$&decided_bit4
  meas tran bit4_settled find difference at=$&tried_next

  * Scale by bit 4
  * Bit 4 weighs 16 LSB. An LSB more than a factor of 2 from the model's stops the bench, since a
  * DAC that does not move would otherwise divide a small error by a small step.
  let lsb = abs(bit4_settled - msb_settled) / 16
  let model_lsb = 2 * unit / 32 * vdd[0] / ((31 + 31 / 32) * unit + 2 * $value + 2 * shift)
  if (lsb lt model_lsb / 2) or (lsb gt 2 * model_lsb)
    echo the LSB at $label reads $&lsb V against $&model_lsb V from the model
    let void = lsb_out_of_range
    quit 1
  end
  let lsb_mv = lsb * 1000
  let msb_error = abs(msb_decided - msb_settled) / lsb
  let bit4_error = abs(bit4_decided - bit4_settled) / lsb
  echo lsb_{$label}_mv = $&lsb_mv
  echo msb_error_{$label}_lsb = $&msb_error
  echo bit4_error_{$label}_lsb = $&bit4_error
  set errors = ( $errors "$&msb_error" "$&bit4_error" )
end

* Measure the return excursion
* The 6 pF run is watched from s2 opening after 1023 to s2 closing again. cxn ends the window
* precharged to vss, so the figure is at least 0 to within that precharge.
set probes = ( xcore.topx xcore.topy cxp cxn )
set places = ( topx topy cxp cxn )
let beyond = vector(8)
let index = 0
foreach probe $probes
  let position = index / 2 + 1
  set place = $places[$&position]
  meas tran highest max v($probe) from=$&ended to=$&second
  meas tran lowest min v($probe) from=$&ended to=$&second
  let above = highest - vdd[0]
  let below = vss[0] - lowest
  echo {$place}_above_vdd_v = $&above
  echo {$place}_below_vss_v = $&below
  let beyond[index] = above
  let beyond[index + 1] = below
  let index = index + 2
end
let rail_excursion_v = vecmax(beyond)
echo rail_excursion_v = $&rail_excursion_v

* Read the reset residue
* The MSB decisions after 1023 and after 0 are compared with the first, which followed the settled
* sample of the operating point.
let after_full = second + 0.5u
let after_empty = third + 0.5u
meas tran full_decided find difference at=$&after_full
meas tran empty_decided find difference at=$&after_empty
let residue_after_1023_lsb = abs(full_decided - msb_decided) / lsb
let residue_after_0_lsb = abs(empty_decided - msb_decided) / lsb
echo residue_after_1023_lsb = $&residue_after_1023_lsb
echo residue_after_0_lsb = $&residue_after_0_lsb
set errors = ( $errors "$&residue_after_1023_lsb" "$&residue_after_0_lsb" )

* Float the top plates
* At the transition with only the MSB on, the top plates sit at VCM, and nothing switches for nine
* bit cycles.
alterparam cx = $transition
alterparam switching = 0
reset
tran 10n $&ended
let difference = v(xcore.topx) - v(xcore.topy)
let floated = first + 1u
meas tran drift_start find difference at=$&floated
meas tran drift_end find difference at=$&ended
let drift_v_per_bit = (drift_end - drift_start) / 9
echo drift_v_per_bit = $&drift_v_per_bit

* Report every settling error
foreach error $errors
  echo error_lsb = $error
end
.endc
.end
