* cdc_core with cxp and cxn swapped on its .subckt line
.subckt cdc_core vdd vss vref vcm cxn cxp s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
.ends
