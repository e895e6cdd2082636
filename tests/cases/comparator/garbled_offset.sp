* A comparator deck whose offset line is garbled
* Written by tests/cases/comparator/make_cases.py, do not edit
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 0
Vcm cm 0 {vdd/2}
Xdut cm cm clk outp outn vdd vss comparator
.control
op
echo offset_mv = garbage
.endc
.end
