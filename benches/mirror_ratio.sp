* Ratio error of ceral_mirror_n and ceral_mirror_p

* Feed both mirrors
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive each reference through an ammeter
Irefn vdd feedn 10u
Vsensen feedn refn 0
Irefp feedp 0 10u
Vsensep refp feedp 0

* Hold each output at half the supply
Xn refn outn vss vss ceral_mirror_n
Xp refp outp vdd vdd ceral_mirror_p
Voutn outn 0 {vdd/2}
Voutp outp 0 {vdd/2}

.control
op

* Compare each output with four references
let ratio_error_pct = 100 * (-i(voutn) / (4 * i(vsensen)) - 1)
let ratio_error_p_pct = 100 * (i(voutp) / (4 * i(vsensep)) - 1)
echo ratio_error_pct = $&ratio_error_pct
echo ratio_error_p_pct = $&ratio_error_p_pct
.endc
.end
