* Truth tables of the logic gates

* Supply the gates
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold each input state for one slot of 10 ns, edges of 0.1 ns
.param slot=10n edge=0.1n
.csparam slot={slot}

* Step a and b through 00, 01, 10, 11 and back to 00
Va a 0 pulse(0 {vdd} {2 * slot} {edge} {edge} {2 * slot - edge} {4 * slot})
Vb b 0 pulse(0 {vdd} {slot} {edge} {edge} {slot - edge} {2 * slot})
Xinverter a y_inverter vdd vss ceral_logic_inverter
Xnand2 a b y_nand2 vdd vss ceral_nand2
Xnor2 a b y_nor2 vdd vss ceral_nor2

* Clock the gate with three slots low and three high, and move en away from the clock edges
* en rises and falls while clk is low, and falls at slot 4 and rises at slot 10 while clk is high,
* where gclk must keep the level latched before the rising edge.
Vclk clk 0 pulse(0 {vdd} {3 * slot} {edge} {edge} {3 * slot - edge} {6 * slot})
Ven en 0 pwl(0 0 {slot} 0 {slot + edge} {vdd} {4 * slot} {vdd} {4 * slot + edge} 0
+ {7 * slot} 0 {7 * slot + edge} {vdd} {8 * slot} {vdd} {8 * slot + edge} 0
+ {10 * slot} 0 {10 * slot + edge} {vdd})
Xclock_gate clk en y_clock_gate vdd vss ceral_clock_gate

* Load each output with the input of one logic inverter
Xload_inverter y_inverter load_inverter vdd vss ceral_logic_inverter
Xload_nand2 y_nand2 load_nand2 vdd vss ceral_logic_inverter
Xload_nor2 y_nor2 load_nor2 vdd vss ceral_logic_inverter
Xload_clock_gate y_clock_gate load_clock_gate vdd vss ceral_logic_inverter

.control
tran 0.1n 160n

* Accept a sample only within a tenth of the supply of its expected rail
let top = v(vdd)[0]
let low_band = 0.1 * top
let high_band = 0.9 * top

* List the expected levels, one a slot
compose inverter_expected values 1 1 0 0 1
compose nand2_expected values 1 1 1 0 1
compose nor2_expected values 1 0 0 0 1
compose clock_gate_expected values 0 0 0 1 1 1 0 0 0 0 0 0 0 0 0 1

* Sample each output 9 ns into each slot and count the wrong samples
let wrong_outputs = 0
foreach cell inverter nand2 nor2 clock_gate
  let expected = {$cell}_expected
  let wrong = 0
  let index = 0
  while index < length(expected)
    let at = (index + 0.9) * slot
    meas tran level find v(y_{$cell}) at=$&at
    let wrong = wrong + expected[index] * (level lt high_band) + (1 - expected[index]) * (level gt low_band)
    let index = index + 1
  end
  echo {$cell}_wrong_outputs = $&wrong
  let wrong_outputs = wrong_outputs + wrong
end
echo wrong_outputs = $&wrong_outputs
.endc
.end
