* Stand-in core, a light leak on vcm
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
Rleak vcm vss 1e15
.ends cdc_core
