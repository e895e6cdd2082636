* The S-curve bench's probit fit on planted counts: one level between none and all
* Written by tests/cases/comparator/make_cases.py, do not edit
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
compose levels values (-2) (-1.5) (-1) (-0.5) 0 0.5 1 1.5 2
compose counts values 0 0 0 0 40 80 80 80 80
compose totals values 80 80 80 80 80 80 80 80 80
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
