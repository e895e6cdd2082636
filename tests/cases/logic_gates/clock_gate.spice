* Stand-in clock gate clock_gate, written by make_cases.py
.subckt ceral_clock_gate clk en gclk vdd vss
* Hold en while clk is high
.model closed sw vt={vdd / 2} vh=0 ron=1k roff=1e12
Shold en held vdd clk closed
Cheld held vss 10f
Blevel level vss v = v(vdd, vss) * (v(clk, vss) > v(vdd, vss) / 2) * (v(held, vss) > v(vdd, vss) / 2)
Rout level gclk 1k
Cout gclk vss 10f
.ends ceral_clock_gate
