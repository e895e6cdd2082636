* Stand-in gate nand2_one_wrong, written by make_cases.py
.subckt ceral_nand2 a b y vdd vss
Blevel level vss v = v(vdd, vss) * (1 - (v(a, vss) > v(vdd, vss) / 2))
Rout level y 1k
Cout y vss 10f
.ends ceral_nand2
