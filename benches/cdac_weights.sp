* Bit weights of the split array cdac

* Hold top at VCM and step one bottom plate at a time, with mid floating
Xarray top mid bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vss cdac
Vtop top 0 {vdd/2}
Vss vss 0 0

* Give mid a DC path for the operating point only, 1e15 Ohm against its 8 pF
Rmid mid 0 1e15

* Step each bottom plate by 1 V in turn
V9 bot9 0 pwl(0 0 10n 0 11n 1)
V8 bot8 0 pwl(0 0 20n 0 21n 1)
V7 bot7 0 pwl(0 0 30n 0 31n 1)
V6 bot6 0 pwl(0 0 40n 0 41n 1)
V5 bot5 0 pwl(0 0 50n 0 51n 1)
V4 bot4 0 pwl(0 0 60n 0 61n 1)
V3 bot3 0 pwl(0 0 70n 0 71n 1)
V2 bot2 0 pwl(0 0 80n 0 81n 1)
V1 bot1 0 pwl(0 0 90n 0 91n 1)
V0 bot0 0 pwl(0 0 100n 0 101n 1)

* Step mid in a second copy with every port held
Xprobe ptop pmid p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 pvss cdac
Vptop ptop 0 {vdd/2}
Vpvss pvss 0 0
Vpmid pmid 0 pwl(0 0 10n 0 11n 1)
Vp9 p9 0 0
Vp8 p8 0 0
Vp7 p7 0 0
Vp6 p6 0 0
Vp5 p5 0 0
Vp4 p4 0 0
Vp3 p3 0 0
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0

.control
tran 0.1n 110n 0 0.01n

* Take the charge into top for each 1 V step
meas tran q9 integ i(vtop) from=8n to=15n
meas tran q8 integ i(vtop) from=18n to=25n
meas tran q7 integ i(vtop) from=28n to=35n
meas tran q6 integ i(vtop) from=38n to=45n
meas tran q5 integ i(vtop) from=48n to=55n
meas tran q4 integ i(vtop) from=58n to=65n
meas tran q3 integ i(vtop) from=68n to=75n
meas tran q2 integ i(vtop) from=78n to=85n
meas tran q1 integ i(vtop) from=88n to=95n
meas tran q0 integ i(vtop) from=98n to=105n

* Take the charge of the mid step into each held port
meas tran mid_total integ i(vpmid) from=8n to=15n
meas tran mid_top integ i(vptop) from=8n to=15n
meas tran mid_b4 integ i(vp4) from=8n to=15n
meas tran mid_b3 integ i(vp3) from=8n to=15n
meas tran mid_b2 integ i(vp2) from=8n to=15n
meas tran mid_b1 integ i(vp1) from=8n to=15n
meas tran mid_b0 integ i(vp0) from=8n to=15n

* Scale the converter from its full scale of 1024 LSB
let weights = vector(10)
let weights[0] = q0
let weights[1] = q1
let weights[2] = q2
let weights[3] = q3
let weights[4] = q4
let weights[5] = q5
let weights[6] = q6
let weights[7] = q7
let weights[8] = q8
let weights[9] = q9
let full_scale = q9 + q8 + q7 + q6 + q5 + q4 + q3 + q2 + q1 + q0 + q0
let unit = full_scale / 32
let lsb = full_scale / 1024

* Compare each weight with every lower weight plus one LSB
let errors = vector(10)
let lower = 0
let bit = 0
while bit < 10
  let errors[bit] = abs(weights[bit] - lower - lsb) / lsb
  let lower = lower + weights[bit]
  let bit = bit + 1
end
let worst = vecmax(errors)

* Split the mid charge into Cs, the lower groups and the rest
let mid_cs = mid_top
let mid_lower = mid_b4 + mid_b3 + mid_b2 + mid_b1 + mid_b0
let parasitic = -mid_total - mid_cs - mid_lower

* Report the weights in fF and the figures
let weight9_ff = q9 * 1e15
let weight8_ff = q8 * 1e15
let weight7_ff = q7 * 1e15
let weight6_ff = q6 * 1e15
let weight5_ff = q5 * 1e15
let weight4_ff = q4 * 1e15
let weight3_ff = q3 * 1e15
let weight2_ff = q2 * 1e15
let weight1_ff = q1 * 1e15
let weight0_ff = q0 * 1e15
let unit_ff = unit * 1e15
let full_scale_pf = full_scale * 1e12
let midx_parasitic_units = parasitic / unit
let midx_topx_signed_ff = (mid_cs - q5) * 1e15
let midx_topx_ff = abs(midx_topx_signed_ff)
echo weight9_ff = $&weight9_ff
echo weight8_ff = $&weight8_ff
echo weight7_ff = $&weight7_ff
echo weight6_ff = $&weight6_ff
echo weight5_ff = $&weight5_ff
echo weight4_ff = $&weight4_ff
echo weight3_ff = $&weight3_ff
echo weight2_ff = $&weight2_ff
echo weight1_ff = $&weight1_ff
echo weight0_ff = $&weight0_ff
echo unit_ff = $&unit_ff
echo full_scale_pf = $&full_scale_pf
echo weight_error_lsb = $&worst
echo midx_parasitic_units = $&midx_parasitic_units
echo midx_topx_signed_ff = $&midx_topx_signed_ff
echo midx_topx_ff = $&midx_topx_ff
.endc
.end
