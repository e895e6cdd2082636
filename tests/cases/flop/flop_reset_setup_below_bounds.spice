* Stand-in flip-flop flop_reset_setup_below_bounds, written by make_cases.py
.subckt ceral_flop_reset clk d rst_n q vdd vss
Apins [clk d rst_n] [clock data reset_n] pin
.model pin adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15)
Aclock clock clock_late clock_delay
.model clock_delay d_buffer(rise_delay=3.1n fall_delay=3.1n)
Areset reset_n reset invert
.model invert d_inverter(rise_delay=1e-15 fall_delay=1e-15)
Adata data data_late setup
.model setup d_buffer(rise_delay=4.7n fall_delay=0.1n)
Aflop data_late clock_late null reset output null flop
.model flop d_dff(clk_delay=1e-15 reset_delay=1e-15 rise_delay=0.445n
+ fall_delay=0.545n)
Aq [output] [q] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=0.01n t_fall=0.01n)
.model charge sw vt={vdd / 2} vh=0 ron=10k roff=1e15
Sclock_high vdd clock_load clk vss charge
Sclock_low clock_load vss vdd clk charge
Cclock clock_load vss 9f
Sdata_high vdd data_load d vss charge
Sdata_low data_load vss vdd d charge
Cdata data_load vss 12f
Istatic vdd vss 0.4n
.ends ceral_flop_reset
