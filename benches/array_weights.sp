* Array weights of ceral_cap_array5

* Hold the top plate at VCM and step one group at a time
Xarray top bot0 bot1 bot2 bot3 bot4 bot5 vss ceral_cap_array5
Vtop top 0 {vdd/2}
Vss vss 0 0
V0 bot0 0 pwl(0 0 10n 0 11n 1)
V1 bot1 0 pwl(0 0 20n 0 21n 1)
V2 bot2 0 pwl(0 0 30n 0 31n 1)
V3 bot3 0 pwl(0 0 40n 0 41n 1)
V4 bot4 0 pwl(0 0 50n 0 51n 1)
V5 bot5 0 pwl(0 0 60n 0 61n 1)

.control
tran 0.1n 70n 0 0.01n

* Take the charge into the top plate for each 1 V step
meas tran q0 integ i(vtop) from=8n to=15n
meas tran q1 integ i(vtop) from=18n to=25n
meas tran q2 integ i(vtop) from=28n to=35n
meas tran q3 integ i(vtop) from=38n to=45n
meas tran q4 integ i(vtop) from=48n to=55n
meas tran q5 integ i(vtop) from=58n to=65n

* Compare each group with its binary share of the total
let units = 32
let unit = (q0 + q1 + q2 + q3 + q4 + q5) / units
let deviation = vector(6)
let deviation[0] = abs(q0 / unit - 1)
let deviation[1] = abs(q1 / unit - 1)
let deviation[2] = abs(q2 / unit - 2)
let deviation[3] = abs(q3 / unit - 4)
let deviation[4] = abs(q4 / unit - 8)
let deviation[5] = abs(q5 / unit - 16)
let worst = vecmax(deviation)
let unit_ff = unit * 1e15
echo unit_ff = $&unit_ff
echo weight_error_units = $&worst
.endc
.end
