* Supply current of the converter core at 10 kS/s

* Supply the core
* vref is tied to vdd in this release, and has its own source only so that its share is printed.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vcm vcm 0 0.9
Xcore vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core

* Start the mid nodes at VCM
* midx and midy reach capacitors only, so the operating point has no DC solution for them and
* ngspice fell back to a transient from zero, which also left the comparator's tail node 0.23 V
* above its DC value at tt. The capacitors are linear, so the start value moves no figure beyond
* the simulator's tolerance. Starting them at 1.5 V and 0.3 V instead changed no carry decision,
* the supply by under 0.5 percent and each settling error by under 0.005 LSB at tt, ss and ff.
.ic v(xcore.midx)=0.9 v(xcore.midy)=0.9

* Load the sensor pins
.param pin=1p
.param cx=3p
Cpp cxp vss {pin}
Cpn cxn vss {pin}
Cx cxp cxn {cx}

* Decide the code in advance
* The ideal converter keeps a bit while C_DAC < Cx + (Cpp + Cpn) / 4, with the kit's unit
* Cu = ca (10.8 um + dw)^2 at the corner.
.param unit={sw_cap_mim_ca * pow(10.8 + sw_cap_mim_dw * 1e6, 2)}
.param code={min(max(ceil((cx + pin / 2) / (unit / 32)) - 1, 0), 1023)}
.func kept(k) {vdd * (floor(code / 2**k) - 2 * floor(code / 2**(k + 1)))}
.csparam code={code}

* Repeat one period of 100 us
* A period starts as s1 closes on the previous code. The MSB is cleared 50 ns later and the other
* bits 1 us after it, s1 opens at 5 us and s2 closes 50 ns later, each bit is tried for 1 us with
* the clock rising halfway, and s2 opens after the tenth bit.
.param period=100u
.param cleared=50n
.param cleared_rest={cleared + 1u}
.param converting=5.05u
.csparam period={period}
Vs1 s1 0 pulse({vdd} 0 5u 1n 1n {period - 5u - 2n} {period})
Vs2 s2 0 pulse(0 {vdd} {converting} 1n 1n {10u - 2n} {period})
Vb9 b9 0 pwl(0 {kept(9)} {cleared} {kept(9)} {cleared + 1n} 0 {converting} 0 {converting + 1n} {vdd}
+ {converting + 1u} {vdd} {converting + 1u + 1n} {kept(9)} {period} {kept(9)}) r=0
Vb8 b8 0 pwl(0 {kept(8)} {cleared_rest} {kept(8)} {cleared_rest + 1n} 0 {converting + 1u} 0 {converting + 1u + 1n} {vdd}
+ {converting + 2u} {vdd} {converting + 2u + 1n} {kept(8)} {period} {kept(8)}) r=0
Vb7 b7 0 pwl(0 {kept(7)} {cleared_rest} {kept(7)} {cleared_rest + 1n} 0 {converting + 2u} 0 {converting + 2u + 1n} {vdd}
+ {converting + 3u} {vdd} {converting + 3u + 1n} {kept(7)} {period} {kept(7)}) r=0
Vb6 b6 0 pwl(0 {kept(6)} {cleared_rest} {kept(6)} {cleared_rest + 1n} 0 {converting + 3u} 0 {converting + 3u + 1n} {vdd}
+ {converting + 4u} {vdd} {converting + 4u + 1n} {kept(6)} {period} {kept(6)}) r=0
Vb5 b5 0 pwl(0 {kept(5)} {cleared_rest} {kept(5)} {cleared_rest + 1n} 0 {converting + 4u} 0 {converting + 4u + 1n} {vdd}
+ {converting + 5u} {vdd} {converting + 5u + 1n} {kept(5)} {period} {kept(5)}) r=0
Vb4 b4 0 pwl(0 {kept(4)} {cleared_rest} {kept(4)} {cleared_rest + 1n} 0 {converting + 5u} 0 {converting + 5u + 1n} {vdd}
+ {converting + 6u} {vdd} {converting + 6u + 1n} {kept(4)} {period} {kept(4)}) r=0
Vb3 b3 0 pwl(0 {kept(3)} {cleared_rest} {kept(3)} {cleared_rest + 1n} 0 {converting + 6u} 0 {converting + 6u + 1n} {vdd}
+ {converting + 7u} {vdd} {converting + 7u + 1n} {kept(3)} {period} {kept(3)}) r=0
Vb2 b2 0 pwl(0 {kept(2)} {cleared_rest} {kept(2)} {cleared_rest + 1n} 0 {converting + 7u} 0 {converting + 7u + 1n} {vdd}
+ {converting + 8u} {vdd} {converting + 8u + 1n} {kept(2)} {period} {kept(2)}) r=0
Vb1 b1 0 pwl(0 {kept(1)} {cleared_rest} {kept(1)} {cleared_rest + 1n} 0 {converting + 8u} 0 {converting + 8u + 1n} {vdd}
+ {converting + 9u} {vdd} {converting + 9u + 1n} {kept(1)} {period} {kept(1)}) r=0
Vb0 b0 0 pwl(0 {kept(0)} {cleared_rest} {kept(0)} {cleared_rest + 1n} 0 {converting + 9u} 0 {converting + 9u + 1n} {vdd}
+ {converting + 10u} {vdd} {converting + 10u + 1n} {kept(0)} {period} {kept(0)}) r=0
Vclk clk 0 pwl(0 0
+ {converting + 0.5u} 0 {converting + 0.5u + 1n} {vdd} {converting + 0.75u} {vdd} {converting + 0.75u + 1n} 0
+ {converting + 1.5u} 0 {converting + 1.5u + 1n} {vdd} {converting + 1.75u} {vdd} {converting + 1.75u + 1n} 0
+ {converting + 2.5u} 0 {converting + 2.5u + 1n} {vdd} {converting + 2.75u} {vdd} {converting + 2.75u + 1n} 0
+ {converting + 3.5u} 0 {converting + 3.5u + 1n} {vdd} {converting + 3.75u} {vdd} {converting + 3.75u + 1n} 0
+ {converting + 4.5u} 0 {converting + 4.5u + 1n} {vdd} {converting + 4.75u} {vdd} {converting + 4.75u + 1n} 0
+ {converting + 5.5u} 0 {converting + 5.5u + 1n} {vdd} {converting + 5.75u} {vdd} {converting + 5.75u + 1n} 0
+ {converting + 6.5u} 0 {converting + 6.5u + 1n} {vdd} {converting + 6.75u} {vdd} {converting + 6.75u + 1n} 0
+ {converting + 7.5u} 0 {converting + 7.5u + 1n} {vdd} {converting + 7.75u} {vdd} {converting + 7.75u + 1n} 0
+ {converting + 8.5u} 0 {converting + 8.5u + 1n} {vdd} {converting + 8.75u} {vdd} {converting + 8.75u + 1n} 0
+ {converting + 9.5u} 0 {converting + 9.5u + 1n} {vdd} {converting + 9.75u} {vdd} {converting + 9.75u + 1n} 0
+ {period} 0) r=0

.control
echo code = $&code
tran 100n 200u

* Average over the second period
* The first period starts from the operating point, where the sensor and the top plates carry no
* previous conversion, so only the second is steady.
let from = period
let to = 2 * period
meas tran vdd_charge integ i(vdd) from=$&from to=$&to
meas tran vref_charge integ i(vref) from=$&from to=$&to
meas tran vcm_charge integ i(vcm) from=$&from to=$&to
let vdd_ua = -vdd_charge / period * 1e6
let vref_ua = -vref_charge / period * 1e6
let vcm_ua = -vcm_charge / period * 1e6
let supply_ua = vdd_ua + vref_ua + vcm_ua
echo vdd_ua = $&vdd_ua
echo vref_ua = $&vref_ua
echo vcm_ua = $&vcm_ua
echo supply_ua = $&supply_ua
.endc
.end
