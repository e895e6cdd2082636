* Stand-in clock gate clock_gate_unlatched, written by make_cases.py
.subckt ceral_clock_gate clk en gclk vdd vss
Blevel level vss v = v(vdd, vss) * (v(clk, vss) > v(vdd, vss) / 2) * (v(en, vss) > v(vdd, vss) / 2)
Rout level gclk 1k
Cout gclk vss 10f
.ends ceral_clock_gate
