* Input offset of ceral_pair_n

* Feed the pair from a tail source
Vdd vdd 0 {vdd}
Vss vss 0 0
Xpair d1 d2 g1 g2 tail vss ceral_pair_n
Itail tail vss 20u

* Hold both drains at half the supply
Vd1 vdd d1 {vdd/2}
Vd2 vdd d2 {vdd/2}

* Split a differential input about half the supply
Vcm cm 0 {vdd/2}
Vdiff diff 0 0
Eg1 g1 cm diff 0 0.5
Eg2 g2 cm diff 0 -0.5

.control
dc vdiff -100m 100m 0.5m

* Find the input that balances the drain currents
let unbalance = i(vd1) - i(vd2)
meas dc offset_v find v(diff) when unbalance = 0
let offset_mv = offset_v * 1000
echo offset_mv = $&offset_mv
.endc
.end
