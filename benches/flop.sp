* Timing, charge and leakage of the flip-flops and the clock gate

* Supply each cell and the loads from their own sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vflop vdd_flop 0 {vdd}
Vflop_reset vdd_flop_reset 0 {vdd}
Vclock_gate vdd_clock_gate 0 {vdd}
Vload vdd_load 0 {vdd}

* Count each cell's charge on 1 pF, 1 V a pC
* The simulator integrates these capacitors by the same rule as every device's charge. The plain
* integral of a supply's current over the simulator's steps is not charge-conserving, and moved
* by 9 percent with the step size on these cells.
Fflop 0 charge_flop Vflop -1
Ccharge_flop charge_flop 0 1p
Fflop_reset 0 charge_flop_reset Vflop_reset -1
Ccharge_flop_reset charge_flop_reset 0 1p
Fclock_gate 0 charge_clock_gate Vclock_gate -1
Ccharge_clock_gate charge_clock_gate 0 1p
.ic v(charge_flop)=0 v(charge_flop_reset)=0 v(charge_clock_gate)=0

* Give each counter a path at DC
* The operating point would otherwise find the counters' nodes floating. Through 1 TOhm a counter
* loses a millionth of its charge a microsecond.
Rcharge_flop charge_flop 0 1e12
Rcharge_flop_reset charge_flop_reset 0 1e12
Rcharge_clock_gate charge_clock_gate 0 1e12

* Place both flip-flops, each loaded by a logic inverter on the loads' supply
Xflop clk d_flop q_flop vdd_flop vss ceral_flop
Xflop_reset clk d_flop_reset rst_n q_flop_reset vdd_flop_reset vss ceral_flop_reset
Xload_flop q_flop load_flop vdd_load vss ceral_logic_inverter
Xload_flop_reset q_flop_reset load_flop_reset vdd_load vss ceral_logic_inverter

* Start both slave latches low
* Each holds while clk is low, and without a start the operating point settled on the schematic at
* ff with one latch balanced halfway, drawing 43 uA.
.nodeset v(xflop.s)=0 v(xflop_reset.s)=0

* Place the clock gate, loaded the same way
Xclock_gate clk en gclk vdd_clock_gate vss ceral_clock_gate
Xload_clock_gate gclk load_clock_gate vdd_load vss ceral_logic_inverter

* Drive clk and each d as the sum of two sources: a setup sequence in the first 90 ns and a
* clock at 4 MHz after it, edges of 0.1 ns. Every time below is that of a crossing of vdd/2.
.param period=250n edge=0.1n
.csparam period={period}

* Set up on two capture edges at 35 and 76 ns, each after a clock edge that loads the old level
* d rises lead_CELL_rise before the first capture edge and falls lead_CELL_fall before the second.
* The searches run between leads of -2 and 30 ns, and q is sampled 4 ns after each capture edge.
.param first=35n second=76n lead_low=-2n lead_high=30n
.csparam first={first} second={second} lead_low={lead_low} lead_high={lead_high}
.param lead_flop_rise={lead_high} lead_flop_fall={lead_high}
.param lead_flop_reset_rise={lead_high} lead_flop_reset_fall={lead_high}
Vclk clk clk_train pwl(0 0 {1n - edge / 2} 0 {1n + edge / 2} {vdd} {3n - edge / 2} {vdd} {3n + edge / 2} 0
+ {first - edge / 2} 0 {first + edge / 2} {vdd} {first + 5n - edge / 2} {vdd} {first + 5n + edge / 2} 0
+ {first + 7n - edge / 2} 0 {first + 7n + edge / 2} {vdd} {first + 9n - edge / 2} {vdd} {first + 9n + edge / 2} 0
+ {second - edge / 2} 0 {second + edge / 2} {vdd} {second + 9n - edge / 2} {vdd} {second + 9n + edge / 2} 0)
Vd_flop d_flop d_train pwl(0 0 {first - lead_flop_rise - edge / 2} 0 {first - lead_flop_rise + edge / 2} {vdd}
+ {second - lead_flop_fall - edge / 2} {vdd} {second - lead_flop_fall + edge / 2} 0)
Vd_flop_reset d_flop_reset d_train pwl(0 0 {first - lead_flop_reset_rise - edge / 2} 0
+ {first - lead_flop_reset_rise + edge / 2} {vdd}
+ {second - lead_flop_reset_fall - edge / 2} {vdd} {second - lead_flop_reset_fall + edge / 2} 0)

* Clock at 4 MHz, rising at the middle of each period
Vclk_train clk_train 0 pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})

* Hold d low for five periods, toggle it for four, and leave it high from the tenth
* Each edge of d is a quarter period before a rising clock edge.
Vd_train d_train 0 pwl(0 0 {5.25 * period} 0 {5.25 * period + edge} {vdd} {6.25 * period} {vdd}
+ {6.25 * period + edge} 0 {7.25 * period} 0 {7.25 * period + edge} {vdd} {8.25 * period} {vdd}
+ {8.25 * period + edge} 0 {9.25 * period} 0 {9.25 * period + edge} {vdd})

* Hold en low for five periods and high from a quarter into the sixth, while clk is low
Ven en 0 pwl(0 0 {5.25 * period} 0 {5.25 * period + edge} {vdd})

* Pull rst_n low for a fifth of a period, first while clk is low and then while it is high
Vrst_n rst_n 0 pwl(0 {vdd} {10.1 * period} {vdd} {10.1 * period + edge} 0 {10.3 * period} 0
+ {10.3 * period + edge} {vdd} {10.6 * period} {vdd} {10.6 * period + edge} 0 {10.8 * period} 0
+ {10.8 * period + edge} {vdd})

* Integrate with Gear's method, whose steps do not ring after each edge as the trapezoidal rule's do
.options method=gear

.control
* Keep the searches' state in the constant plot, which later plots read and index into
let half = 0
let clock_to_output_ns = 0
let setup_ns = 0
let unbracketed = 0
compose new_rise values 1
compose new_fall values 0
compose taken_at_low values 0
compose taken_at_high values 1
let sample_rise = first + 4n
let sample_fall = second + 4n
let stop = sample_fall + 1n
foreach case flop_rise flop_fall flop_reset_rise flop_reset_fall
  let low_{$case} = lead_low
  let high_{$case} = lead_high
end

* Run 11.6 clock periods
let train_stop = 11.6 * period
tran 5n $&train_stop
let half[0] = v(vdd)[0] / 2

* Time q from the rising clock edges after the first rise and the first fall of d
let rise_from = 5.4 * period
let fall_from = 6.4 * period
foreach cell flop flop_reset
  meas tran rise trig v(clk) val=$&half td=$&rise_from rise=1 targ v(q_{$cell}) val=$&half td=$&rise_from rise=1
  meas tran fall trig v(clk) val=$&half td=$&fall_from rise=1 targ v(q_{$cell}) val=$&half td=$&fall_from fall=1
  let rise_ns = rise * 1e9
  let fall_ns = fall * 1e9
  echo {$cell}_clock_to_output_rise_ns = $&rise_ns
  echo {$cell}_clock_to_output_fall_ns = $&fall_ns
  if rise_ns > clock_to_output_ns
    let clock_to_output_ns[0] = rise_ns
  end
  if fall_ns > clock_to_output_ns
    let clock_to_output_ns[0] = fall_ns
  end
end
echo clock_to_output_ns = $&clock_to_output_ns

* Take each supply's charge over four periods with d low and four with d toggling
* C = Q / (VDD periods); the sources of clk and d, which drive the pins, are not counted.
let top = 2 * half
let clock_from = period
let clock_to = 5 * period
let data_to = 9 * period
foreach cell flop flop_reset
  meas tran clock_start find v(charge_{$cell}) at=$&clock_from
  meas tran data_start find v(charge_{$cell}) at=$&clock_to
  meas tran data_end find v(charge_{$cell}) at=$&data_to
  let clock_ff = (data_start - clock_start) * 1p / (top * 4) * 1e15
  let data_ff = (data_end - data_start) * 1p / (top * 4) * 1e15
  echo {$cell}_clock_ff = $&clock_ff
  echo {$cell}_data_ff = $&data_ff
end

* Take the clock gate's charge over the same windows, with en low in the first and high in the second
* The second also takes the latch's one change as en rises, which adds 0.7 fF a period on the
* schematic at tt.
meas tran off_start find v(charge_clock_gate) at=$&clock_from
meas tran on_start find v(charge_clock_gate) at=$&clock_to
meas tran on_end find v(charge_clock_gate) at=$&data_to
let clock_gate_off_ff = (on_start - off_start) * 1p / (top * 4) * 1e15
let clock_gate_on_ff = (on_end - on_start) * 1p / (top * 4) * 1e15
echo clock_gate_off_ff = $&clock_gate_off_ff
echo clock_gate_on_ff = $&clock_gate_on_ff

* Sample q of the reset flip-flop before each reset, 3 ns into it, through it, after its release
* and after the next rising edge, where it takes d high again
compose reset_periods values 10.05 10.1 10.2 10.45 10.55 10.6 10.7 10.95 11.25 11.45 11.55
compose reset_within values 0 1 0 0 0 1 0 0 0 0 0
compose reset_expected values 1 0 0 0 1 0 0 0 0 0 1
let reset_wrong_outputs = 0
let index = 0
while index < length(reset_periods)
  let at = reset_periods[index] * period + reset_within[index] * 3n
  meas tran level find v(q_flop_reset) at=$&at
  let reset_wrong_outputs = reset_wrong_outputs + (reset_expected[index] ne (level gt half))
  let index = index + 1
end
echo reset_wrong_outputs = $&reset_wrong_outputs

* Check that the bounds bracket each search: q keeps its old level at the lower and takes the new at the upper
foreach bound low high
  let lead = lead_{$bound}
  foreach cell flop flop_reset
    alterparam lead_{$cell}_rise = $&lead
    alterparam lead_{$cell}_fall = $&lead
  end
  reset
  tran 0.5n $&stop
  foreach cell flop flop_reset
    foreach edge rise fall
      let at = sample_{$edge}
      meas tran level find v(q_{$cell}) at=$&at
      let taken = new_{$edge} eq (level gt half)
      let unbracketed[0] = unbracketed + (taken ne taken_at_{$bound})
    end
  end
end
if unbracketed > 0
  echo the bounds of the setup search do not bracket $&unbracketed of its ends
  let void = setup_not_bracketed
  quit 1
end

* Halve each lead's range 12 times, all four searches in each run
repeat 12
  foreach case flop_rise flop_fall flop_reset_rise flop_reset_fall
    let middle = (low_{$case} + high_{$case}) / 2
    alterparam lead_{$case} = $&middle
  end
  reset
  tran 0.5n $&stop
  foreach cell flop flop_reset
    foreach edge rise fall
      let middle = (low_{$cell}_{$edge} + high_{$cell}_{$edge}) / 2
      let at = sample_{$edge}
      meas tran level find v(q_{$cell}) at=$&at
      let taken = new_{$edge} eq (level gt half)
      if taken
        let high_{$cell}_{$edge}[0] = middle
      else
        let low_{$cell}_{$edge}[0] = middle
      end
    end
  end
end

* Keep the smallest lead that was seen to capture, and the worst of the four
foreach case flop_rise flop_fall flop_reset_rise flop_reset_fall
  let setup = high_{$case} * 1e9
  echo {$case}_setup_ns = $&setup
  if setup > setup_ns
    let setup_ns[0] = setup
  end
end
echo setup_ns = $&setup_ns

* Solve the operating point with every source at its value at time zero: clk, d and en low, rst_n high
* The simulator's gmin of 1 pS across each junction would add 9 to 18 pA at tt to cells that leak
* 2 to 5 pA, so the operating point takes a thousandth of it.
option gmin=1e-15
op

* Refuse an operating point that left q or gclk off the low rail
let off_rail = (v(q_flop) gt half / 5) + (v(q_flop_reset) gt half / 5) + (v(gclk) gt half / 5)
if off_rail > 0
  echo the operating point left $&off_rail of q and gclk off the low rail
  let void = operating_point_off_rail
  quit 1
end

* Take each cell's static current from its own supply, in nA
foreach cell flop flop_reset clock_gate
  let leakage_na = -i(v{$cell}) * 1e9
  echo {$cell}_leakage_na = $&leakage_na
end
.endc
.end
