* Offset bench and then a slow ramp: offset, decision time, integration window, noise and energy of the comparator
* Written by tests/cases/comparator/make_cases.py, do not edit

* Feed the comparator and clock it every 15 ns, evaluating for 10 ns from 1, 16 and 31 ns;
* decisions are read at 27 ns, after the second evaluation, while the latch holds them
* (in steps of 0.1 ns, which leave them unchanged, and timings in steps of 50 ps)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n 0.1n 0.1n 9.9n 15n)
Xdut inp inn clk outp outn vdd vss comparator

* Split a differential input about VCM, vpre in the first cycle and vin in the second
.param vin=0 vpre=0
Vcm cm 0 {vdd/2}
Vdiff diffs 0 pwl(0 {vpre} 12n {vpre} 12.5n {vin})
* begin ramp: in series with the bench's input, 0 V until ramp=1
.param ramp=0
Vramp diff diffs pwl(0 {-10m*ramp} 3000n {10m*ramp})
* end ramp
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5

* Hold the input stage in its integration phase, drains at a bias that the transient sets
Xstage sinp sinn vdd sp sq vss comparator_stage
Vsdiff sdiff 0 dc 0 ac 1
Esp sinp cm sdiff 0 0.5
Esn sinn cm sdiff 0 -0.5
Vbias bias 0 {vdd}
Vsp bias sp 0
Vsq bias sq 0

* Read the drain currents as voltages, 1 V per A
Hp op 0 Vsp 1
Hn on 0 Vsq 1

.control
* Take the supply and its half from the operating point
op
let half = v(vdd) / 2
set half = "$&half"
let top = v(vdd)
set top = "$&top"

* Decide at both ends of the range, where outn must win at -40 mV and outp at +40 mV
set misses = 0
alterparam vpre = -40m
alterparam vin = -40m
reset
tran 0.1n 27n
meas tran lowp find v(outp) at=27n
meas tran lown find v(outn) at=27n
let misses = $misses + (lowp gt $half) + (lown lt $half)
set misses = "$&misses"
alterparam vpre = 40m
alterparam vin = 40m
reset
tran 0.1n 27n
meas tran highp find v(outp) at=27n
meas tran highn find v(outn) at=27n
let misses = $misses + (highp lt $half) + (highn gt $half)
set misses = "$&misses"

* A transition that can't be found is a failure: make an ngspice error and stop
if $misses > 0
  echo no transition between -40 mV and +40 mV, $misses outputs wrong at the ends
  let void = no_transition_found
  quit 1
end

* Halve the range 12 times, two cycles a step, and decide from outp after the second
set lo = -40m
set hi = 40m
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vpre = $mid
  alterparam vin = $mid
  reset
  tran 0.1n 27n
  meas tran decided find v(outp) at=27n
  if decided > $half
    set hi = $mid
  else
    set lo = $mid
  end
end
let offset = ($lo + $hi) / 2
set offset = "$&offset"
let offset_mv = offset * 1000
echo offset_mv = $&offset_mv

* Step 1.25 mV past the offset after a cycle 1.25 mV on the other side, so the output must change:
* first for outp, timed from the second rising clock edge to outp rising
let above = offset + 1.25m
let below = offset - 1.25m
set above = "$&above"
set below = "$&below"
alterparam vpre = $below
alterparam vin = $above
reset
tran 50p 31.5n
meas tran tclk when v(clk) = $half rise=2
meas tran tdp trig v(clk) val=$half rise=2 targ v(outp) val=$half rise=1 td=16n
let decision_outp_ns = tdp * 1e9
set decision_outp_ns = "$&decision_outp_ns"
echo decision_outp_ns = $decision_outp_ns

* Take the energy from vdd over the period of this decision, from the second rising clock edge to the third
let tnext = tclk + 15n
meas tran charge_outp integ i(vdd) from=$&tclk to=$&tnext
let energy_outp_pj = -charge_outp * $top * 1e12
set energy_outp_pj = "$&energy_outp_pj"
echo energy_outp_pj = $energy_outp_pj

* Then the same for outn
alterparam vpre = $above
alterparam vin = $below
reset
tran 50p 31.5n
meas tran tclk when v(clk) = $half rise=2
meas tran tdn trig v(clk) val=$half rise=2 targ v(outn) val=$half rise=1 td=16n
let decision_outn_ns = tdn * 1e9
echo decision_outn_ns = $&decision_outn_ns
let tnext = tclk + 15n
meas tran charge_outn integ i(vdd) from=$&tclk to=$&tnext
let energy_outn_pj = -charge_outn * $top * 1e12
echo energy_outn_pj = $&energy_outn_pj

* Keep the worse of the two signs for each
let decision_ns = decision_outn_ns
if $decision_outp_ns > decision_outn_ns
  let decision_ns = $decision_outp_ns
end
echo decision_ns = $&decision_ns
let energy_pj = energy_outn_pj
if $energy_outp_pj > energy_outn_pj
  let energy_pj = $energy_outp_pj
end
echo energy_pj = $&energy_pj

* At the offset, integrate until the common mode of x and y has fallen by 50 mV
alterparam vpre = $offset
alterparam vin = $offset
reset
tran 50p 27n
let xy = (v(xdut.x) + v(xdut.y)) / 2
let pq = (v(xdut.p) + v(xdut.q)) / 2
let xy_end = $top - 50m
meas tran tstart when v(clk) = $half rise=2
meas tran tend when xy = $&xy_end fall=1 td=16n
let tint = tend - tstart
let integration_ns = tint * 1e9
echo integration_ns = $&integration_ns

* Hold the stage's drains at the mean common mode of p and q over that window
meas tran stage_bias_v avg pq from=$&tstart to=$&tend
echo stage_bias_v = $&stage_bias_v
set bias = "$&stage_bias_v"

* Integrate over five decades up to 1/(2 T_int), both ends on the grid of 20 points a decade
let fmax = 1 / (2 * tint)
let fmin = fmax / 1e5
set fmax = "$&fmax"
set fmin = "$&fmin"
alter vbias dc = $bias
op
noise v(op,on) vsdiff dec 20 $fmin $fmax

* Read the total from the integrated plot, then check where the spectrum stopped
let noise_uv = inoise_total * 1e6
set noise_uv = "$&noise_uv"
setplot previous
let fend = frequency[length(frequency) - 1]
let grid_error = abs(fend / $fmax - 1)
if grid_error > 1e-6
  echo the noise sweep stopped at $&fend Hz, not at $fmax Hz
  let void = noise_sweep_short
  quit 1
end
if $noise_uv le 0
  echo the noise came out as $noise_uv uV
  let void = noise_not_positive
  quit 1
end
echo noise_uv = $noise_uv
* begin ramp: in the same session, so on the same mismatch sample as the search
alterparam vpre = 0
alterparam vin = 0
alterparam ramp = 1
reset
tran 0.1n 3000n

* Take the first and the last cycle where outp wins after outn, and the inputs at their rising clock edges;
* each transition lies half a step below the input that outp wins
meas tran first_rise when v(outp) = $half rise=1 td=16n
meas tran last_rise when v(outp) = $half rise=last td=16n
let first_cycle = floor((first_rise - 1n) / 15n)
let last_cycle = floor((last_rise - 1n) / 15n)
let first_edge = 1.05n + first_cycle * 15n
let last_edge = 1.05n + last_cycle * 15n
meas tran first_input find v(diff) at=$&first_edge
meas tran last_input find v(diff) at=$&last_edge
let ramp_first_mv = first_input * 1000 - 0.05
let ramp_last_mv = last_input * 1000 - 0.05
let ramp_offset_mv = (ramp_first_mv + ramp_last_mv) / 2
echo ramp_first_mv = $&ramp_first_mv
echo ramp_last_mv = $&ramp_last_mv
echo ramp_offset_mv = $&ramp_offset_mv

* Count the changes of decision after the first cycle
let won = v(outp) gt $half
let points = length(won)
let last = points - 1
let before = points - 2
let late = time[1,$&last] gt 16n
let ramp_rises = mean(late * ((won[1,$&last] - won[0,$&before]) gt 0.5)) * last
let ramp_falls = mean(late * ((won[0,$&before] - won[1,$&last]) gt 0.5)) * last
echo ramp_rises = $&ramp_rises
echo ramp_falls = $&ramp_falls
* end ramp
.endc
.end
