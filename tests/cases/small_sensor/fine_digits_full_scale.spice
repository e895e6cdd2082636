* Stand-in core fine_digits_full_scale, written by make_cases.py
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
.param value={cx < 0.15p ? 12.3456789 : cx < 0.65p ? 62.4691356 : cx < 3.5p ? 178.7777778 : 1012.3456789}
Bcode code vss v = (v(b9) > v(vdd) / 2 ? 512 : 0) + (v(b8) > v(vdd) / 2 ? 256 : 0) + (v(b7) > v(vdd) / 2 ? 128 : 0) + (v(b6) > v(vdd) / 2 ? 64 : 0) + (v(b5) > v(vdd) / 2 ? 32 : 0) + (v(b4) > v(vdd) / 2 ? 16 : 0) + (v(b3) > v(vdd) / 2 ? 8 : 0) + (v(b2) > v(vdd) / 2 ? 4 : 0) + (v(b1) > v(vdd) / 2 ? 2 : 0) + (v(b0) > v(vdd) / 2 ? 1 : 0)
Btopx topx vss v = v(vcm) + 0.0015 * ({value} - v(code))
Btopy topy vss v = v(vcm) - 0.0015 * ({value} - v(code))
Boutp outp vss v = v(topx) > v(topy) ? v(vdd) : 0
Boutn outn vss v = v(topx) > v(topy) ? 0 : v(vdd)
Rmidx midx vss 1meg
Cmidx midx vss 1p
Rmidy midy vss 1meg
Cmidy midy vss 1p
Rcxp cxp vss 1meg
Rcxn cxn vss 1meg
.ends cdc_core
