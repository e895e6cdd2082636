* Stand-in buffer supply_past, written by make_cases.py
.subckt vbuf vdd vss ibias vin fb out
Vbias ibias vss 0.5
Efollow mid vss vin vss 1
Vstep out mid pwl(0 0 50u 0 50.001u 0)
Idraw vdd vss 1.41e-06
.ends vbuf
