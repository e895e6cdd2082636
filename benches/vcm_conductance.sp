* Conductance of the converter core at rest on vcm

* Supply two copies, one with s1 high and one with s1 low
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vhigh high 0 {vdd}

* Hold each core's vcm from its own source, the bits, s2 and clock low
Vcm_high vcm_high 0 0.9
Xcore_high vdd vss vref vcm_high cxp_high cxn_high high 0 0 0 0 0 0 0 0 0 0 0 0 outp_high outn_high cdc_core
Cpp_high cxp_high vss 1p
Cpn_high cxn_high vss 1p
Cx_high cxp_high cxn_high 6p

Vcm_low vcm_low 0 0.9
Xcore_low vdd vss vref vcm_low cxp_low cxn_low 0 0 0 0 0 0 0 0 0 0 0 0 0 outp_low outn_low cdc_core
Cpp_low cxp_low vss 1p
Cpn_low cxn_low vss 1p
Cx_low cxp_low cxn_low 6p

* Give every node 1 TOhm to ground, as the loop bench does, so that the operating point exists
.option rshunt=1e12

.control

* Step each vcm by 10 mV about 0.9 V and take the change of the current delivered
* The current delivered into the core is -i(source), so a positive conductance draws more as vcm
* rises. Each sweep makes a new plot, so its figures are printed before the next.
dc vcm_high 0.895 0.9051 0.01
let conductance_s1_closed_ns = -(i(vcm_high)[1] - i(vcm_high)[0]) / 0.01 * 1e9
let current_s1_closed_na = -(i(vcm_high)[1] + i(vcm_high)[0]) / 2 * 1e9
echo conductance_s1_closed_ns = $&conductance_s1_closed_ns
echo current_s1_closed_na = $&current_s1_closed_na
dc vcm_low 0.895 0.9051 0.01
let conductance_s1_open_ns = -(i(vcm_low)[1] - i(vcm_low)[0]) / 0.01 * 1e9
let current_s1_open_na = -(i(vcm_low)[1] + i(vcm_low)[0]) / 2 * 1e9
echo conductance_s1_open_ns = $&conductance_s1_open_ns
echo current_s1_open_na = $&current_s1_open_na
.endc
.end
