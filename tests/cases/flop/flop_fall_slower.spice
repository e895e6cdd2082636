* Stand-in flip-flop flop_fall_slower, written by make_cases.py
.subckt ceral_flop clk d q vdd vss
Apins [clk d] [clock data] pin
.model pin adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)
Adata data data_late setup
.model setup d_buffer(rise_delay=1.2n fall_delay=2.1n)
Aflop data_late clock null null output null flop
.model flop d_dff(clk_delay=1e-15 reset_delay=1e-15 rise_delay=0.595n
+ fall_delay=0.895n)
Aq [output] [q] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.01n t_fall=0.01n)
.model charge sw vt={vdd / 2} vh=0 ron=10k roff=1e15
Sclock_high vdd clock_load clk vss charge
Sclock_low clock_load vss vdd clk charge
Cclock clock_load vss 8f
Sdata_high vdd data_load d vss charge
Sdata_low data_load vss vdd d charge
Cdata data_load vss 10f
Istatic vdd vss 0.3n
.ends ceral_flop
