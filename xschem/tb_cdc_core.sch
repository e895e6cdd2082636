v {xschem version=3.4.7 file_version=1.2
* Ceral converter core, one conversion
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Test bench of cdc_core: one conversion at the sensor value cx, with the ideal bench logic of benches/convert.sp} -460 -620 0 0 0.4 0.4 {}
T {Set cx in the parameters block, then netlist and simulate. ngspice prints the code.} -460 -580 0 0 0.3 0.3 {}
C {cdc_core.sym} 0 0 0 0 {name=xcore}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l4 lab=vcm}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l5 lab=cxp}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l6 lab=cxn}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l7 lab=s1}
C {devices/lab_pin.sym} -80 10 0 0 {name=l8 lab=s2}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l9 lab=b9}
C {devices/lab_pin.sym} 80 -110 0 1 {name=l10 lab=b8}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l11 lab=b7}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l12 lab=b6}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l13 lab=b5}
C {devices/lab_pin.sym} 80 -30 0 1 {name=l14 lab=b4}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l15 lab=b3}
C {devices/lab_pin.sym} 80 10 0 1 {name=l16 lab=b2}
C {devices/lab_pin.sym} 80 30 0 1 {name=l17 lab=b1}
C {devices/lab_pin.sym} 80 50 0 1 {name=l18 lab=b0}
C {devices/lab_pin.sym} 80 70 0 1 {name=l19 lab=clk}
C {devices/lab_pin.sym} 80 90 0 1 {name=l20 lab=outp}
C {devices/lab_pin.sym} 80 110 0 1 {name=l21 lab=outn}
C {devices/vsource.sym} -460 -360 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -460 -390 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -460 -330 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -350 -360 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} -350 -390 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -350 -330 0 0 {name=l25 lab=0}
C {devices/vsource.sym} -240 -360 0 0 {name=Vcm value="0.9" savecurrent=false}
C {devices/lab_pin.sym} -240 -390 0 0 {name=l26 lab=vcm}
C {devices/lab_pin.sym} -240 -330 0 0 {name=l27 lab=0}
C {devices/vsource.sym} -130 -360 0 0 {name=Vs1 value="pwl(0 \{vdd\} \{opened\} \{vdd\} \{opened + 1n\} 0)" savecurrent=false}
C {devices/lab_pin.sym} -130 -390 0 0 {name=l28 lab=s1}
C {devices/lab_pin.sym} -130 -330 0 0 {name=l29 lab=0}
C {devices/vsource.sym} -20 -360 0 0 {name=Vs2 value="pwl(0 0 \{first\} 0 \{first + 1n\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -20 -390 0 0 {name=l30 lab=s2}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l31 lab=0}
C {devices/vsource.sym} 90 -360 0 0 {name=Vclk value="pulse(0 \{vdd\} \{first + 0.5u\} 1n 1n \{0.25u - 1n\} 1u 10)" savecurrent=false}
C {devices/lab_pin.sym} 90 -390 0 0 {name=l32 lab=clk}
C {devices/lab_pin.sym} 90 -330 0 0 {name=l33 lab=0}
C {devices/bsource.sym} 300 -360 0 0 {name=Bbit9 VAR=V FUNC="v(vdd) * v(trial9) + v(held9) * v(after9)" m=1}
C {devices/lab_pin.sym} 300 -390 0 0 {name=l34 lab=b9}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l35 lab=0}
C {devices/bsource.sym} 410 -360 0 0 {name=Bbit8 VAR=V FUNC="v(vdd) * v(trial8) + v(held8) * v(after8)" m=1}
C {devices/lab_pin.sym} 410 -390 0 0 {name=l36 lab=b8}
C {devices/lab_pin.sym} 410 -330 0 0 {name=l37 lab=0}
C {devices/bsource.sym} 520 -360 0 0 {name=Bbit7 VAR=V FUNC="v(vdd) * v(trial7) + v(held7) * v(after7)" m=1}
C {devices/lab_pin.sym} 520 -390 0 0 {name=l38 lab=b7}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l39 lab=0}
C {devices/bsource.sym} 630 -360 0 0 {name=Bbit6 VAR=V FUNC="v(vdd) * v(trial6) + v(held6) * v(after6)" m=1}
C {devices/lab_pin.sym} 630 -390 0 0 {name=l40 lab=b6}
C {devices/lab_pin.sym} 630 -330 0 0 {name=l41 lab=0}
C {devices/bsource.sym} 740 -360 0 0 {name=Bbit5 VAR=V FUNC="v(vdd) * v(trial5) + v(held5) * v(after5)" m=1}
C {devices/lab_pin.sym} 740 -390 0 0 {name=l42 lab=b5}
C {devices/lab_pin.sym} 740 -330 0 0 {name=l43 lab=0}
C {devices/bsource.sym} 850 -360 0 0 {name=Bbit4 VAR=V FUNC="v(vdd) * v(trial4) + v(held4) * v(after4)" m=1}
C {devices/lab_pin.sym} 850 -390 0 0 {name=l44 lab=b4}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l45 lab=0}
C {devices/bsource.sym} 960 -360 0 0 {name=Bbit3 VAR=V FUNC="v(vdd) * v(trial3) + v(held3) * v(after3)" m=1}
C {devices/lab_pin.sym} 960 -390 0 0 {name=l46 lab=b3}
C {devices/lab_pin.sym} 960 -330 0 0 {name=l47 lab=0}
C {devices/bsource.sym} 1070 -360 0 0 {name=Bbit2 VAR=V FUNC="v(vdd) * v(trial2) + v(held2) * v(after2)" m=1}
C {devices/lab_pin.sym} 1070 -390 0 0 {name=l48 lab=b2}
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l49 lab=0}
C {devices/bsource.sym} 1180 -360 0 0 {name=Bbit1 VAR=V FUNC="v(vdd) * v(trial1) + v(held1) * v(after1)" m=1}
C {devices/lab_pin.sym} 1180 -390 0 0 {name=l50 lab=b1}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=l51 lab=0}
C {devices/bsource.sym} 1290 -360 0 0 {name=Bbit0 VAR=V FUNC="v(vdd) * v(trial0) + v(held0) * v(after0)" m=1}
C {devices/lab_pin.sym} 1290 -390 0 0 {name=l52 lab=b0}
C {devices/lab_pin.sym} 1290 -330 0 0 {name=l53 lab=0}
C {devices/capa.sym} -460 250 0 0 {name=Cpp m=1 value="1p"}
C {devices/lab_pin.sym} -460 220 0 0 {name=l54 lab=cxp}
C {devices/lab_pin.sym} -460 280 0 0 {name=l55 lab=vss}
C {devices/capa.sym} -350 250 0 0 {name=Cpn m=1 value="1p"}
C {devices/lab_pin.sym} -350 220 0 0 {name=l56 lab=cxn}
C {devices/lab_pin.sym} -350 280 0 0 {name=l57 lab=vss}
C {devices/capa.sym} -240 250 0 0 {name=Cx m=1 value="\{cx\}"}
C {devices/lab_pin.sym} -240 220 0 0 {name=l58 lab=cxp}
C {devices/lab_pin.sym} -240 280 0 0 {name=l59 lab=cxn}
C {devices/code_shown.sym} -460 380 0 0 {name=models only_toplevel=true value="tcleval(.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/cdac.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_tgate_lvt.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_tgate.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_inverter.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_driver2.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_driver4.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_driver8.spice]
.include [file normalize [file dirname [xschem get schname]]/../build/netlist/ceral_driver16.spice])"}
C {devices/code_shown.sym} -460 620 0 0 {name=parameters only_toplevel=true value="* Bench at tt, 1.8 V and 27 C
.param vdd=1.8
.param cx=3p
.temp 27
.ic v(xcore.midx)=0.9 v(xcore.midy)=0.9

* Resolve the decisions as the carry bench does
.options reltol=1e-5"}
C {devices/code_shown.sym} 420 -200 0 0 {name=logic only_toplevel=true value="* Time the conversion
* It starts from the operating point with s1 on, which is the settled sample. s2 closes and the
* MSB is tried 50 ns after s1 opens, one bit a microsecond. The clock is high from 0.5 to 0.75 us
* of each cycle, and the SR latch holds the decision until it is kept at 0.9 us.
.param opened=10n
.param first=\{opened + 50n\}

* Keep each decision
* A bit is high from its trial to 0.95 us into its cycle and then takes the decision that a
* switch sampled from a buffer of outp onto a held node between 0.8 and 0.9 us.
.model keep sw vt=\{vdd / 2\} vh=0.1 ron=1k roff=1e12
Vtrial9 trial9 0 pulse(0 1 \{first + 0u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter9 after9 0 pwl(0 0 \{first + 0.95u\} 0 \{first + 0.95u + 1n\} 1)
Vsample9 sample9 0 pulse(0 \{vdd\} \{first + 0.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer9 buffered9 0 outp 0 1
Ssample9 buffered9 held9 sample9 0 keep
Cheld9 held9 0 1p
Vtrial8 trial8 0 pulse(0 1 \{first + 1u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter8 after8 0 pwl(0 0 \{first + 1.95u\} 0 \{first + 1.95u + 1n\} 1)
Vsample8 sample8 0 pulse(0 \{vdd\} \{first + 1.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer8 buffered8 0 outp 0 1
Ssample8 buffered8 held8 sample8 0 keep
Cheld8 held8 0 1p
Vtrial7 trial7 0 pulse(0 1 \{first + 2u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter7 after7 0 pwl(0 0 \{first + 2.95u\} 0 \{first + 2.95u + 1n\} 1)
Vsample7 sample7 0 pulse(0 \{vdd\} \{first + 2.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer7 buffered7 0 outp 0 1
Ssample7 buffered7 held7 sample7 0 keep
Cheld7 held7 0 1p
Vtrial6 trial6 0 pulse(0 1 \{first + 3u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter6 after6 0 pwl(0 0 \{first + 3.95u\} 0 \{first + 3.95u + 1n\} 1)
Vsample6 sample6 0 pulse(0 \{vdd\} \{first + 3.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer6 buffered6 0 outp 0 1
Ssample6 buffered6 held6 sample6 0 keep
Cheld6 held6 0 1p
Vtrial5 trial5 0 pulse(0 1 \{first + 4u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter5 after5 0 pwl(0 0 \{first + 4.95u\} 0 \{first + 4.95u + 1n\} 1)
Vsample5 sample5 0 pulse(0 \{vdd\} \{first + 4.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer5 buffered5 0 outp 0 1
Ssample5 buffered5 held5 sample5 0 keep
Cheld5 held5 0 1p
Vtrial4 trial4 0 pulse(0 1 \{first + 5u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter4 after4 0 pwl(0 0 \{first + 5.95u\} 0 \{first + 5.95u + 1n\} 1)
Vsample4 sample4 0 pulse(0 \{vdd\} \{first + 5.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer4 buffered4 0 outp 0 1
Ssample4 buffered4 held4 sample4 0 keep
Cheld4 held4 0 1p
Vtrial3 trial3 0 pulse(0 1 \{first + 6u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter3 after3 0 pwl(0 0 \{first + 6.95u\} 0 \{first + 6.95u + 1n\} 1)
Vsample3 sample3 0 pulse(0 \{vdd\} \{first + 6.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer3 buffered3 0 outp 0 1
Ssample3 buffered3 held3 sample3 0 keep
Cheld3 held3 0 1p
Vtrial2 trial2 0 pulse(0 1 \{first + 7u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter2 after2 0 pwl(0 0 \{first + 7.95u\} 0 \{first + 7.95u + 1n\} 1)
Vsample2 sample2 0 pulse(0 \{vdd\} \{first + 7.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer2 buffered2 0 outp 0 1
Ssample2 buffered2 held2 sample2 0 keep
Cheld2 held2 0 1p
Vtrial1 trial1 0 pulse(0 1 \{first + 8u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter1 after1 0 pwl(0 0 \{first + 8.95u\} 0 \{first + 8.95u + 1n\} 1)
Vsample1 sample1 0 pulse(0 \{vdd\} \{first + 8.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer1 buffered1 0 outp 0 1
Ssample1 buffered1 held1 sample1 0 keep
Cheld1 held1 0 1p
Vtrial0 trial0 0 pulse(0 1 \{first + 9u\} 1n 1n \{0.95u - 1n\} 20u 1)
Vafter0 after0 0 pwl(0 0 \{first + 9.95u\} 0 \{first + 9.95u + 1n\} 1)
Vsample0 sample0 0 pulse(0 \{vdd\} \{first + 9.8u\} 1n 1n \{0.1u - 1n\} 10u 1)
Ebuffer0 buffered0 0 outp 0 1
Ssample0 buffered0 held0 sample0 0 keep
Cheld0 held0 0 1p"}
C {devices/code_shown.sym} 1300 -200 0 0 {name=run only_toplevel=true value=".control
tran 10n 10.1u
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let held = b\{$bit\}[length(b\{$bit\}) - 1]
  let code = code + weight * (held gt vdd[0] / 2)
  let weight = weight / 2
end
echo code = $&code
.endc"}
