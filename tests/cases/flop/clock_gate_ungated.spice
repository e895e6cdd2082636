* Stand-in clock gate clock_gate_ungated, written by make_cases.py
.subckt ceral_clock_gate clk en gclk vdd vss
Blevel level vss v = v(vdd, vss) * (v(clk, vss) > v(vdd, vss) / 2)
Rout level gclk 1k
Cout gclk vss 10f
.model charge sw vt={vdd / 2} vh=0 ron=10k roff=1e15
Sclock_high vdd clock_load clk vss charge
Sclock_low clock_load vss vdd clk charge
Cclock clock_load vss 3f
Soutput_high vdd output_load gclk vss charge
Soutput_low output_load vss vdd gclk charge
Coutput output_load vss 4f
Istatic vdd vss 0.25n
.ends ceral_clock_gate
