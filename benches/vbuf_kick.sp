* The VCM buffer under the DAC switching kick, two conversions on the core

* Supply the core and the buffer
* vref is tied to vdd in this release, and has its own source only so that its share is printed.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vin vin 0 0.9
Ibias vdd ibias 100n
Xbuf vdd vss ibias vin vcm vcm vbuf
Xcore vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn cdc_core

* Start the mid nodes at VCM, as the power bench does
* midx and midy reach capacitors only, so the operating point has no DC solution for them.
.ic v(xcore.midx)=0.9 v(xcore.midy)=0.9

* Load the sensor pins
Cpp cxp vss 1p
Cpn cxn vss 1p
.param cx=6p
Cx cxp cxn {cx}

* Take the LSB at the bench's Cx
* The LSB is 2 (Cu / 32) VREF / ((31 + 31/32) Cu + C_p + (Cpp + Cpn) / 2 + 2 Cx) with the kit's
* unit Cu = ca (10.8 um + dw)^2 at the corner and the sizing's top-plate parasitic C_p of 0.3 pF.
.param unit={sw_cap_mim_ca * pow(10.8 + sw_cap_mim_dw * 1e6, 2)}
.param lsb={2 * unit / 32 * vdd / ((31 + 31 / 32) * unit + 0.3p + 1p + 2 * cx)}
.csparam lsb={lsb}

* Repeat the power bench's period of 100 us
* A period starts as s1 closes on the previous code. The MSB is cleared 50 ns later and the other
* bits 1 us after it, s1 opens at 5 us and s2 closes 50 ns later, each bit is tried for 1 us with
* the clock high from 0.5 to 0.75 us, and s2 opens after the tenth bit. The first period starts
* from the operating point with every bit low, so its sampling phase holds no kick.
.param period=100u
.param first=5.05u
.csparam period={period}
Vs1 s1 0 pulse({vdd} 0 5u 1n 1n {period - 5u - 2n} {period})
Vs2 s2 0 pulse(0 {vdd} {first} 1n 1n {10u - 2n} {period})
Vclk clk 0 pwl(0 0
+ {first + 0.5u} 0 {first + 0.5u + 1n} {vdd} {first + 0.75u} {vdd} {first + 0.75u + 1n} 0
+ {first + 1.5u} 0 {first + 1.5u + 1n} {vdd} {first + 1.75u} {vdd} {first + 1.75u + 1n} 0
+ {first + 2.5u} 0 {first + 2.5u + 1n} {vdd} {first + 2.75u} {vdd} {first + 2.75u + 1n} 0
+ {first + 3.5u} 0 {first + 3.5u + 1n} {vdd} {first + 3.75u} {vdd} {first + 3.75u + 1n} 0
+ {first + 4.5u} 0 {first + 4.5u + 1n} {vdd} {first + 4.75u} {vdd} {first + 4.75u + 1n} 0
+ {first + 5.5u} 0 {first + 5.5u + 1n} {vdd} {first + 5.75u} {vdd} {first + 5.75u + 1n} 0
+ {first + 6.5u} 0 {first + 6.5u + 1n} {vdd} {first + 6.75u} {vdd} {first + 6.75u + 1n} 0
+ {first + 7.5u} 0 {first + 7.5u + 1n} {vdd} {first + 7.75u} {vdd} {first + 7.75u + 1n} 0
+ {first + 8.5u} 0 {first + 8.5u + 1n} {vdd} {first + 8.75u} {vdd} {first + 8.75u + 1n} 0
+ {first + 9.5u} 0 {first + 9.5u + 1n} {vdd} {first + 9.75u} {vdd} {first + 9.75u + 1n} 0
+ {period} 0) r=0

* Keep each decision with the conversion bench's ideal logic
* A bit is high from its trial to 0.95 us into its cycle and then takes the decision that a
* switch sampled from outp onto a held node between 0.8 and 0.9 us, until it is cleared in the
* next period's sampling phase.
.model keep sw vt={vdd / 2} vh=0.1 ron=1k roff=1e12
.subckt decision bit outp trial after sample vdd vss
Ebuffer buffered vss outp vss 1
S1 buffered held sample vss keep
Cheld held vss 1p
Bbit bit vss v = v(vdd) * v(trial) + v(held) * v(after)
.ends decision
Vtrial9 trial9 0 pulse(0 1 {first + 0u} 1n 1n {0.95u - 1n} {period})
Vsample9 sample9 0 pulse(0 {vdd} {first + 0.8u} 1n 1n {0.1u - 1n} {period})
Vafter9 after9 0 pulse(0 1 {first + 0.95u} 1n 1n {period + 50n - first - 0.95u - 2n} {period})
Xdecision9 b9 outp trial9 after9 sample9 vdd 0 decision
Vtrial8 trial8 0 pulse(0 1 {first + 1u} 1n 1n {0.95u - 1n} {period})
Vsample8 sample8 0 pulse(0 {vdd} {first + 1.8u} 1n 1n {0.1u - 1n} {period})
Vafter8 after8 0 pulse(0 1 {first + 1.95u} 1n 1n {period + 1.05u - first - 1.95u - 2n} {period})
Xdecision8 b8 outp trial8 after8 sample8 vdd 0 decision
Vtrial7 trial7 0 pulse(0 1 {first + 2u} 1n 1n {0.95u - 1n} {period})
Vsample7 sample7 0 pulse(0 {vdd} {first + 2.8u} 1n 1n {0.1u - 1n} {period})
Vafter7 after7 0 pulse(0 1 {first + 2.95u} 1n 1n {period + 1.05u - first - 2.95u - 2n} {period})
Xdecision7 b7 outp trial7 after7 sample7 vdd 0 decision
Vtrial6 trial6 0 pulse(0 1 {first + 3u} 1n 1n {0.95u - 1n} {period})
Vsample6 sample6 0 pulse(0 {vdd} {first + 3.8u} 1n 1n {0.1u - 1n} {period})
Vafter6 after6 0 pulse(0 1 {first + 3.95u} 1n 1n {period + 1.05u - first - 3.95u - 2n} {period})
Xdecision6 b6 outp trial6 after6 sample6 vdd 0 decision
Vtrial5 trial5 0 pulse(0 1 {first + 4u} 1n 1n {0.95u - 1n} {period})
Vsample5 sample5 0 pulse(0 {vdd} {first + 4.8u} 1n 1n {0.1u - 1n} {period})
Vafter5 after5 0 pulse(0 1 {first + 4.95u} 1n 1n {period + 1.05u - first - 4.95u - 2n} {period})
Xdecision5 b5 outp trial5 after5 sample5 vdd 0 decision
Vtrial4 trial4 0 pulse(0 1 {first + 5u} 1n 1n {0.95u - 1n} {period})
Vsample4 sample4 0 pulse(0 {vdd} {first + 5.8u} 1n 1n {0.1u - 1n} {period})
Vafter4 after4 0 pulse(0 1 {first + 5.95u} 1n 1n {period + 1.05u - first - 5.95u - 2n} {period})
Xdecision4 b4 outp trial4 after4 sample4 vdd 0 decision
Vtrial3 trial3 0 pulse(0 1 {first + 6u} 1n 1n {0.95u - 1n} {period})
Vsample3 sample3 0 pulse(0 {vdd} {first + 6.8u} 1n 1n {0.1u - 1n} {period})
Vafter3 after3 0 pulse(0 1 {first + 6.95u} 1n 1n {period + 1.05u - first - 6.95u - 2n} {period})
Xdecision3 b3 outp trial3 after3 sample3 vdd 0 decision
Vtrial2 trial2 0 pulse(0 1 {first + 7u} 1n 1n {0.95u - 1n} {period})
Vsample2 sample2 0 pulse(0 {vdd} {first + 7.8u} 1n 1n {0.1u - 1n} {period})
Vafter2 after2 0 pulse(0 1 {first + 7.95u} 1n 1n {period + 1.05u - first - 7.95u - 2n} {period})
Xdecision2 b2 outp trial2 after2 sample2 vdd 0 decision
Vtrial1 trial1 0 pulse(0 1 {first + 8u} 1n 1n {0.95u - 1n} {period})
Vsample1 sample1 0 pulse(0 {vdd} {first + 8.8u} 1n 1n {0.1u - 1n} {period})
Vafter1 after1 0 pulse(0 1 {first + 8.95u} 1n 1n {period + 1.05u - first - 8.95u - 2n} {period})
Xdecision1 b1 outp trial1 after1 sample1 vdd 0 decision
Vtrial0 trial0 0 pulse(0 1 {first + 9u} 1n 1n {0.95u - 1n} {period})
Vsample0 sample0 0 pulse(0 {vdd} {first + 9.8u} 1n 1n {0.1u - 1n} {period})
Vafter0 after0 0 pulse(0 1 {first + 9.95u} 1n 1n {period + 1.05u - first - 9.95u - 2n} {period})
Xdecision0 b0 outp trial0 after0 sample0 vdd 0 decision

* Resolve the decisions as the conversion bench does
.options reltol=1e-5

.control
tran 100n 200u

* Take the second conversion's code, held through its idle phase
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran held{$bit} find v(b{$bit}) at=199u
  let code = code + weight * (held{$bit} gt vdd[0] / 2)
  let weight = weight / 2
end
echo code = $&code

* Compare vcm at the end of each sampling phase, in LSB at the bench's Cx
meas tran quiet find v(vcm) at=4.99u
meas tran kicked find v(vcm) at=104.99u
let error_lsb = (kicked - quiet) / lsb
let lsb_mv = lsb * 1000
echo lsb_mv = $&lsb_mv
echo error_lsb = $&error_lsb

* Average the current of core, buffer and bias over the second period
let from = period
let to = 2 * period
meas tran vdd_charge integ i(vdd) from=$&from to=$&to
meas tran vref_charge integ i(vref) from=$&from to=$&to
meas tran vin_charge integ i(vin) from=$&from to=$&to
let supply_ua = -(vdd_charge + vref_charge + vin_charge) / period * 1e6
echo supply_ua = $&supply_ua
.endc
.end
