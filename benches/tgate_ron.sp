* On-resistance of ceral_tgate_lvt and ceral_tgate

* Turn both gates on
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Venb enb 0 0

* Hold each side a small step apart
.param step=2m
Xlvt mid mid_step en enb vdd vss ceral_tgate_lvt
Xstd std std_step en enb vdd vss ceral_tgate
Xlow low low_step en enb vdd vss ceral_tgate_lvt
Xhigh high high_step en enb vdd vss ceral_tgate_lvt
Xstdhigh stdhigh stdhigh_step en enb vdd vss ceral_tgate
Vmid mid 0 {vdd/2}
Vmid_step mid_step 0 {vdd/2+step}
Vstd std 0 {vdd/2}
Vstd_step std_step 0 {vdd/2+step}
Vlow low 0 0.2
Vlow_step low_step 0 {0.2+step}
Vhigh high 0 {vdd-0.2}
Vhigh_step high_step 0 {vdd-0.2+step}
Vstdhigh stdhigh 0 {vdd-0.2}
Vstdhigh_step stdhigh_step 0 {vdd-0.2+step}

* Carry the step along a sweep
Xsweep sweep sweep_step en enb vdd vss ceral_tgate_lvt
Vsweep sweep 0 0
Vsweep_step sweep_step sweep {step}

.control
op

* Divide the step by the current
let drop = v(mid_step) - v(mid)
let ron_ohm = drop / i(vmid)
let ron_std_ohm = drop / i(vstd)
let ron_low_ohm = drop / i(vlow)
let ron_high_ohm = drop / i(vhigh)
let ron_std_high_ohm = drop / i(vstdhigh)
let top = v(vdd)
echo ron_ohm = $&ron_ohm
echo ron_std_ohm = $&ron_std_ohm
echo ron_low_ohm = $&ron_low_ohm
echo ron_high_ohm = $&ron_high_ohm
echo ron_std_high_ohm = $&ron_std_high_ohm

* Find the largest resistance over the supply
dc vsweep 0 $&top 10m

* The step source returns the gate's current, so its current is negative
let ron_sweep = (v(sweep) - v(sweep_step)) / i(vsweep_step)
let ron_peak_ohm = vecmax(ron_sweep)
echo ron_peak_ohm = $&ron_peak_ohm
.endc
.end
