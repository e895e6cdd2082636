* S-curve of the comparator, with no noise planted, under a planted Gaussian input noise
* Written by tests/cases/comparator/make_cases.py, do not edit

* Feed the comparator and clock it every 10 ns, evaluating for 6 ns from 2 ns into each period
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 2n 0.1n 0.1n 5.9n 10n)
Xdut inp inn clk outp outn vdd vss comparator

* Plant the noise in series with the differential input, one Gaussian sample a period,
* because a transient holds no device noise
.param planted=0 noisy=0
Vnoise diff stairs dc 0 trrandom(2 10n 0 {planted*noisy})

* Step 9 levels 0.5 mV apart about the centre, 80 periods (800 ns) a level,
* changing in the reset phase; with stair=0 the input is the centre alone
.param centre=0 stair=0 spacing=0.5m
Vstairs stairs 0 pwl(
+ 0 {centre-4*stair*spacing} 800n {centre-4*stair*spacing}
+ 800.5n {centre-3*stair*spacing} 1600n {centre-3*stair*spacing}
+ 1600.5n {centre-2*stair*spacing} 2400n {centre-2*stair*spacing}
+ 2400.5n {centre-stair*spacing} 3200n {centre-stair*spacing}
+ 3200.5n {centre} 4000n {centre}
+ 4000.5n {centre+stair*spacing} 4800n {centre+stair*spacing}
+ 4800.5n {centre+2*stair*spacing} 5600n {centre+2*stair*spacing}
+ 5600.5n {centre+3*stair*spacing} 6400n {centre+3*stair*spacing}
+ 6400.5n {centre+4*stair*spacing} 7200n {centre+4*stair*spacing})

* Split the input about VCM
Vcm cm 0 {vdd/2}
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5

.control
* Take the supply's half from the operating point
op
let half = v(vdd) / 2
set half = "$&half"

* Without the noise, find the offset as the offset bench does: 12 halvings of +/-40 mV,
* two cycles a step, deciding from outp after the second
set lo = -40m
set hi = 40m
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam centre = $mid
  reset
  tran 0.1n 20n
  meas tran decided find v(outp) at=19.5n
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

* Step the staircase about the offset with the noise planted
alterparam centre = $offset
alterparam stair = 1
alterparam noisy = 1
reset
tran 0.1n 7200n

* Read outp once a period, 9.5 ns into it, while the latch holds the decision
* (linearize keeps the transient's step of 0.1 ns, so one point a period falls in the window)
linearize v(outp)
let ns = time * 1e9
let phase = ns - 10 * floor(ns / 10 + 1e-6)
let read = (phase gt 9.45) * (phase lt 9.55)
let rung = floor(ns / 800 + 1e-6)
let high = v(outp) gt $half

* Count the decisions for outp at each level, the levels spaced as in the staircase
let levels = vector(9)
let counts = vector(9)
let totals = vector(9)
let j = 0
while j < 9
  let here = read * (rung eq j)
  let totals[j] = mean(here) * length(here)
  let counts[j] = mean(here * high) * length(here)
  let levels[j] = ($offset + (j - 4) * 0.5m) * 1000
  let level_mv = levels[j]
  let count = counts[j]
  let total = totals[j]
  echo level_mv_$&j = $&level_mv
  echo outp_count_$&j = $&count
  let j = j + 1
end

* Every level must hold its 80 decisions
let decisions = mean(totals) * length(totals)
echo decisions = $&decisions
if decisions ne 720
  echo read $&decisions decisions, not 720
  let void = decisions_missing
  quit 1
end

* Fit the probit by weighted least squares on the levels strictly between none and all
let n = totals
let p = counts / n
let inner = (counts gt 0.5) * (counts lt (n - 0.5))
let usable = mean(inner) * length(inner)
if usable < 2
  echo only $&usable levels lie between none and all: the S-curve has no spread to fit
  let void = no_spread_to_fit
  quit 1
end

* Invert the normal distribution (Abramowitz and Stegun 26.2.23, within 4.5e-4)
let q = inner * (p * (p le 0.5) + (1 - p) * (p gt 0.5)) + 0.5 * (1 - inner)
let sgn = 2 * (p gt 0.5) - 1
let t = sqrt(-2 * ln(q))
let z = sgn * (t - (2.515517 + 0.802853 * t + 0.010328 * t * t) / (1 + 1.432788 * t + 0.189269 * t * t + 0.001308 * t * t * t))
let w = inner * n * exp(-z * z) / (2 * pi * q * (1 - q))

* Regress z on the level: z = (level - centre) / sigma
let sw = mean(w) * length(w)
let xbar = mean(w * levels) * length(w) / sw
let zbar = mean(w * z) * length(w) / sw
let sxz = mean(w * (levels - xbar) * (z - zbar)) * length(w)
let sxx = mean(w * (levels - xbar) * (levels - xbar)) * length(w)
let slope = sxz / sxx
if slope le 0
  echo the S-curve does not rise with the input
  let void = no_rising_fit
  quit 1
end
let sigma_mv = 1 / slope
let centre_mv = xbar - zbar / slope
echo sigma_mv = $&sigma_mv
echo centre_mv = $&centre_mv
.endc
.end
