* Decisions of the converter core at its major carries

* Supply the core
* vref is tied to vdd in this release.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Xdut vdd vss vdd vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core

* Start the mid nodes at VCM
* midx and midy reach capacitors only, so the operating point has no DC solution for them and
* ngspice fell back to a transient from zero, which also left the comparator's tail node 0.23 V
* above its DC value at tt. The capacitors are linear, so the start value moves no figure beyond
* the simulator's tolerance. Starting them at 1.5 V and 0.3 V instead changed no carry decision,
* the supply by under 0.5 percent and each settling error by under 0.005 LSB at tt, ss and ff.
.ic v(xdut.midx)=0.9 v(xdut.midy)=0.9

* Load the sensor pins
Cpp cxp vss 1p
Cpn cxn vss 1p
.param cx=0
Cx cxp cxn {cx}

* Carry the model's LSB
* The kit's corner parameters give the unit, Cu = ca (10.8 um + dw)^2, and the source's value
* carries Cu / 32 to the control section.
.param unit={sw_cap_mim_ca * pow(10.8 + sw_cap_mim_dw * 1e6, 2)}
Vlsb lsb 0 {unit / 32}

* Tighten the tolerance
* With the default reltol of 1e-3 the top-plate difference before the clock was 0.08 mV (0.05 LSB)
* off, and decisions 0.05 LSB apart in Cx were not monotonic. At 1e-5 the reference transitions
* agree with those under a 0.1 ns step bound to 0.003 LSB.
.options reltol=1e-5

* Time one trial
* It starts from the operating point with s1 on, which is the settled sample, so the sampling
* phase only has to outlast the first 10 ns; 5 us gave the same figures. The bits switch as s2
* closes, 50 ns after s1 opens, and the comparator evaluates 0.5 us later.
.param sampled=10n
.param converting={sampled + 51n}
.param evaluating={converting + 500n}
Vs1 s1 0 pwl(0 {vdd} {sampled} {vdd} {sampled + 1n} 0)
Vs2 s2 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd})
Vclk clk 0 pwl(0 0 {evaluating} 0 {evaluating + 1n} {vdd})

* Switch one code's bits
.param code=0
.func bit(k) {floor(code / 2**k) - 2 * floor(code / 2**(k + 1))}
Vb9 b9 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(9)})
Vb8 b8 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(8)})
Vb7 b7 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(7)})
Vb6 b6 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(6)})
Vb5 b5 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(5)})
Vb4 b4 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(4)})
Vb3 b3 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(3)})
Vb2 b2 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(2)})
Vb1 b1 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(1)})
Vb0 b0 0 pwl(0 0 {converting} 0 {converting + 1n} {vdd * bit(0)})

.control
* Read the model
* A transition from code - 1 to code lies where C_DAC(code) = Cx + (Cpp + Cpn) / 4. Each analysis
* starts a plot of its own, so values that outlive one are kept as variables.
let lsb = @vlsb[dc]
let shift = (@cpp[capacitance] + @cpn[capacitance]) / 4
set lsb = "$&lsb"
set shift = "$&shift"
set references = ( 101 601 )
set carries = ( 96 128 192 256 512 )

* End each trial with its bit cycle
* The latch holds the decision there, 0.5 us after the clock edge.
set span = 1061n

* Decide at both ends
foreach reference $references
  alterparam code = $reference
  alterparam cx = 0
  reset
  tran 10n $span
  let kept = outp[length(outp) - 1] gt vdd[0] / 2
  set kept_empty = "$&kept"
  alterparam cx = 6p
  reset
  tran 10n $span
  let kept = outp[length(outp) - 1] gt vdd[0] / 2
  if $kept_empty + (1 - kept) > 0
    echo no transition of code $reference between 0 and 6 pF
    let void = no_transition_found
    quit 1
  end
end

* Halve the range 16 times
set offsets = ( )
foreach reference $references
  alterparam code = $reference
  set low = 0
  set high = 6p
  repeat 16
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam cx = $middle
    reset
    tran 10n $span
    if outp[length(outp) - 1] > vdd[0] / 2
      set high = $middle
    else
      set low = $middle
    end
  end
  let transition = ($low + $high) / 2
  let transition_pf = transition * 1e12
  let offset_lsb = (transition - ($reference * $lsb - $shift)) / $lsb
  let below = $reference - 1
  echo transition_{$&below}_{$reference}_pf = $&transition_pf
  echo offset_{$&below}_{$reference}_lsb = $&offset_lsb
  set offsets = ( $offsets "$&offset_lsb" )
end

* Try each carry
* Cx lies a quarter LSB either side of the model's transition corrected by the offset, which is
* read from the straight line through the two reference offsets.
set wrong_decisions = 0
foreach carry $carries
  alterparam code = $carry
  let offset = $offsets[1] + ($offsets[2] - $offsets[1]) * ($carry - 101) / (601 - 101)
  let predicted = ($carry + offset) * $lsb - $shift
  set predicted = "$&predicted"
  let outside = ($predicted - $lsb / 4 lt 0) or ($predicted + $lsb / 4 gt 6e-12)
  if outside
    echo carry $carry predicted outside 0 to 6 pF
    let void = no_transition_found
    quit 1
  end
  set wrong = 0
  foreach side -1 1
    let trial = $predicted + $side * $lsb / 4
    set trial = "$&trial"
    alterparam cx = $trial
    reset
    tran 10n $span
    let kept = outp[length(outp) - 1] gt vdd[0] / 2
    let wrong = $wrong + (kept ne ($side gt 0))
    set wrong = "$&wrong"
  end
  let below = $carry - 1
  echo wrong_{$&below}_{$carry} = $wrong
  let total = $wrong_decisions + $wrong
  set wrong_decisions = "$&total"
end
echo wrong_decisions = $wrong_decisions
.endc
.end
