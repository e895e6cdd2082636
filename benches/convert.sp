* One transistor-level conversion of the converter core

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

* Time the conversion
* It starts from the operating point with s1 on, which is the settled sample. s2 closes and the
* MSB is tried 50 ns after s1 opens, one bit a microsecond. The clock is high from 0.5 to 0.75 us
* of each cycle, and the SR latch holds the decision until it is kept at 0.9 us.
.param opened=10n
.param first={opened + 50n}
Vs1 s1 0 pwl(0 {vdd} {opened} {vdd} {opened + 1n} 0)
Vs2 s2 0 pwl(0 0 {first} 0 {first + 1n} {vdd})
Vclk clk 0 pulse(0 {vdd} {first + 0.5u} 1n 1n {0.25u - 1n} 1u 10)

* Keep each decision
* A bit is high from its trial to 0.95 us into its cycle and then takes the decision that a
* switch sampled from outp onto a held node between 0.8 and 0.9 us. The bench's logic is ideal.
* A buffer stands between outp and the switch, because the held capacitor alone flipped the SR
* latch.
.model keep sw vt={vdd / 2} vh=0.1 ron=1k roff=1e12
.subckt decision bit outp trial after sample vdd vss
Ebuffer buffered vss outp vss 1
S1 buffered held sample vss keep
Cheld held vss 1p
Bbit bit vss v = v(vdd) * v(trial) + v(held) * v(after)
.ends decision
Vsample9 sample9 0 pulse(0 {vdd} {first + 0.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample8 sample8 0 pulse(0 {vdd} {first + 1.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample7 sample7 0 pulse(0 {vdd} {first + 2.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample6 sample6 0 pulse(0 {vdd} {first + 3.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample5 sample5 0 pulse(0 {vdd} {first + 4.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample4 sample4 0 pulse(0 {vdd} {first + 5.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample3 sample3 0 pulse(0 {vdd} {first + 6.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample2 sample2 0 pulse(0 {vdd} {first + 7.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample1 sample1 0 pulse(0 {vdd} {first + 8.8u} 1n 1n {0.1u - 1n} 10u 1)
Vsample0 sample0 0 pulse(0 {vdd} {first + 9.8u} 1n 1n {0.1u - 1n} 10u 1)
Vtrial9 trial9 0 pulse(0 1 {first} 1n 1n {0.95u - 1n} 20u 1)
Vtrial8 trial8 0 pulse(0 1 {first + 1u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial7 trial7 0 pulse(0 1 {first + 2u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial6 trial6 0 pulse(0 1 {first + 3u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial5 trial5 0 pulse(0 1 {first + 4u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial4 trial4 0 pulse(0 1 {first + 5u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial3 trial3 0 pulse(0 1 {first + 6u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial2 trial2 0 pulse(0 1 {first + 7u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial1 trial1 0 pulse(0 1 {first + 8u} 1n 1n {0.95u - 1n} 20u 1)
Vtrial0 trial0 0 pulse(0 1 {first + 9u} 1n 1n {0.95u - 1n} 20u 1)
Vafter9 after9 0 pwl(0 0 {first + 0.95u} 0 {first + 0.95u + 1n} 1)
Vafter8 after8 0 pwl(0 0 {first + 1.95u} 0 {first + 1.95u + 1n} 1)
Vafter7 after7 0 pwl(0 0 {first + 2.95u} 0 {first + 2.95u + 1n} 1)
Vafter6 after6 0 pwl(0 0 {first + 3.95u} 0 {first + 3.95u + 1n} 1)
Vafter5 after5 0 pwl(0 0 {first + 4.95u} 0 {first + 4.95u + 1n} 1)
Vafter4 after4 0 pwl(0 0 {first + 5.95u} 0 {first + 5.95u + 1n} 1)
Vafter3 after3 0 pwl(0 0 {first + 6.95u} 0 {first + 6.95u + 1n} 1)
Vafter2 after2 0 pwl(0 0 {first + 7.95u} 0 {first + 7.95u + 1n} 1)
Vafter1 after1 0 pwl(0 0 {first + 8.95u} 0 {first + 8.95u + 1n} 1)
Vafter0 after0 0 pwl(0 0 {first + 9.95u} 0 {first + 9.95u + 1n} 1)
Xdecision9 b9 outp trial9 after9 sample9 vdd 0 decision
Xdecision8 b8 outp trial8 after8 sample8 vdd 0 decision
Xdecision7 b7 outp trial7 after7 sample7 vdd 0 decision
Xdecision6 b6 outp trial6 after6 sample6 vdd 0 decision
Xdecision5 b5 outp trial5 after5 sample5 vdd 0 decision
Xdecision4 b4 outp trial4 after4 sample4 vdd 0 decision
Xdecision3 b3 outp trial3 after3 sample3 vdd 0 decision
Xdecision2 b2 outp trial2 after2 sample2 vdd 0 decision
Xdecision1 b1 outp trial1 after1 sample1 vdd 0 decision
Xdecision0 b0 outp trial0 after0 sample0 vdd 0 decision

* Resolve the decisions
* The carry bench needs 1e-5 to decide Cx 0.05 LSB apart monotonically, and this bench is held to
* the carry bench's transitions.
.options reltol=1e-5

.control
tran 10n 10.1u
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let held = b{$bit}[length(b{$bit}) - 1]
  let code = code + weight * (held gt vdd[0] / 2)
  let weight = weight / 2
end
echo code = $&code
.endc
.end
