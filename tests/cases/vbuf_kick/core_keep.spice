* Stand-in core core_keep, written by make_cases.py
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
Idd vdd vss 1e-06
Iref vref vss 5e-07
Eoutp outp vss vdd vss 1
Eoutn outn vss vss vss 1
Rmidx midx vss 1meg
Rmidy midy vss 1meg
Rvcm vcm vss 1e12
.ends cdc_core
