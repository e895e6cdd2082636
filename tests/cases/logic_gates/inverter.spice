* Stand-in gate inverter, written by make_cases.py
.subckt ceral_logic_inverter a y vdd vss
Blevel level vss v = v(vdd, vss) * (1 - (v(a, vss) > v(vdd, vss) / 2))
Rout level y 1k
Cout y vss 10f
.ends ceral_logic_inverter
