* A settle deck whose figure is garbled
* Written by tests/cases/core/make_cases.py, do not edit
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.9
Xcore vdd vss vdd vcm cxp cxn vss vss vss vss vss vss vss vss vss vss vss vss vss outp outn cdc_core
Cpp cxp vss 1p
Cpn cxn vss 1p
.control
op
echo error_lsb = garbage
.endc
.end
