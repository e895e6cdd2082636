* Linearity of a small sensor without strays

* Supply the core
* vref is tied to vdd in this release.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Xcore vdd vss vdd vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core

* Start the mid nodes at VCM
* midx and midy reach capacitors only, so the operating point has no DC solution for them.
.ic v(xcore.midx)=0.9 v(xcore.midy)=0.9

* Leave the sensor pins bare
* The datasheet allows 0 to 1 pF from each pin to vss. With none and a small sensor the MSB trial
* swings the top plates furthest, topy above vdd at low supply.
.param cx=0
Cx cxp cxn {cx}

* Time the conversion
* It starts from the operating point with s1 on. s2 closes and the MSB is tried 50 ns after s1
* opens, one bit a microsecond, with the clock high from 0.5 to 0.75 us of each cycle.
.param opened=10n
.param first={opened + 50n}
Vs1 s1 0 pwl(0 {vdd} {opened} {vdd} {opened + 1n} 0)
Vs2 s2 0 pwl(0 0 {first} 0 {first + 1n} {vdd})
Vclk clk 0 pulse(0 {vdd} {first + 0.5u} 1n 1n {0.25u - 1n} 1u 10)

* Keep each decision
* A bit is high from its trial to 0.95 us into its cycle and then takes the decision that a
* switch sampled from outp between 0.8 and 0.9 us. The bench's logic is ideal, and a buffer
* stands between outp and the switch so that the held capacitor does not load the latch.
.model keep sw vt={vdd / 2} vh=0.1 ron=1k roff=1e12
.subckt decision bit outp vdd vss cycle=0
Vtrial trial vss pulse(0 1 {cycle} 1n 1n {0.95u - 1n} 20u 1)
Vafter after vss pwl(0 0 {cycle + 0.95u} 0 {cycle + 0.95u + 1n} 1)
Vsample sample vss pulse(0 {vdd} {cycle + 0.8u} 1n 1n {0.1u - 1n} 20u 1)
Ebuffer buffered vss outp vss 1
S1 buffered held sample vss keep
Cheld held vss 1p
Bbit bit vss v = v(vdd) * v(trial) + v(held) * v(after)
.ends decision
Xdecision9 b9 outp vdd 0 decision cycle={first}
Xdecision8 b8 outp vdd 0 decision cycle={first + 1u}
Xdecision7 b7 outp vdd 0 decision cycle={first + 2u}
Xdecision6 b6 outp vdd 0 decision cycle={first + 3u}
Xdecision5 b5 outp vdd 0 decision cycle={first + 4u}
Xdecision4 b4 outp vdd 0 decision cycle={first + 5u}
Xdecision3 b3 outp vdd 0 decision cycle={first + 6u}
Xdecision2 b2 outp vdd 0 decision cycle={first + 7u}
Xdecision1 b1 outp vdd 0 decision cycle={first + 8u}
Xdecision0 b0 outp vdd 0 decision cycle={first + 9u}

* Resolve the residue
* The value is read to a fraction of an LSB, and the carry bench needed 1e-5 for 0.05 LSB.
.options reltol=1e-5

.control
* Convert each sensor
* Each value is the code of bits 9 to 1 plus a fraction from the last trial. The top plates'
* difference moves by one bit-0 step from the kept bit 1 at 9.05 us to 9.5 us, before the clock
* of bit 0, and the value lies where that difference, carried on linearly in the code, would cross
* zero. Each analysis starts a plot of its own, so the codes and fractions are kept as variables,
* apart because a variable holds 6 digits.
set sizes = ( 0 0.3p 1p 6p )
set uppers = ( )
set fractions = ( )
foreach size $sizes
  alterparam cx = $size
  reset
  tran 10n 10.1u
  let upper = 0
  let weight = 512
  foreach bit 9 8 7 6 5 4 3 2 1
    let held = b{$bit}[length(b{$bit}) - 1]
    let upper = upper + weight * (held gt vdd[0] / 2)
    let weight = weight / 2
  end

  * Read the last trial
  * A measure that fails leaves its zero, and the step test stops the run.
  let before = 0
  let tried = 0
  let difference = v(xcore.topx) - v(xcore.topy)
  meas tran before find difference at=9.05u
  meas tran tried find difference at=9.5u
  let step = tried - before
  if abs(step) < 1e-6
    echo the last trial moved the top plates by under 1 uV, or was not read, at Cx = $size
    let void = no_bit_step
    quit 1
  end
  let fraction = -before / step

  * Stop on a lost conversion
  * Bits 9 to 1 leave a range of 2 LSB, and the clock's kick has moved a decision by 0.6 LSB. A
  * residue more than 2 LSB outside that range means that the conversion lost track.
  if (fraction lt -2) or (fraction gt 4)
    echo residue of $&fraction LSB lies outside the last trial at Cx = $size
    let void = residue_outside
    quit 1
  end

  let value = upper + fraction
  echo value at Cx = $size: $&value
  set uppers = ( $uppers "$&upper" )
  set fractions = ( $fractions "$&fraction" )
end

* Compare with the end-point line
* The line runs through the values at 0 and 6 pF, and the worse of 0.3 and 1 pF is the INL.
let value_empty_lsb = $uppers[1] + $fractions[1]
let value_small = $uppers[2] + $fractions[2]
let value_middle = $uppers[3] + $fractions[3]
let value_full_lsb = $uppers[4] + $fractions[4]
let codes_per_pf = (value_full_lsb - value_empty_lsb) / 6
let deviation_0p3pf_lsb = value_small - (value_empty_lsb + codes_per_pf * 0.3)
let deviation_1pf_lsb = value_middle - (value_empty_lsb + codes_per_pf * 1)
let inl_lsb = abs(deviation_0p3pf_lsb)
if abs(deviation_1pf_lsb) > inl_lsb
  let inl_lsb = abs(deviation_1pf_lsb)
end
print value_empty_lsb value_full_lsb codes_per_pf deviation_0p3pf_lsb deviation_1pf_lsb inl_lsb
.endc
.end
