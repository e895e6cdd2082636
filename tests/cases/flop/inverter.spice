* Stand-in load inverter, written by make_cases.py
.subckt ceral_logic_inverter a y vdd vss
By y vss v = v(vdd, vss) * (v(a, vss) < v(vdd, vss) / 2)
Ca a vss 2f
Idraw vdd vss 1u
.ends ceral_logic_inverter
