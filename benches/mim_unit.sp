* Capacitance of ceral_mim_unit

* Hold the top plate at VCM and step the bottom plate by 1 V
Xunit top bot ceral_mim_unit
Vtop top 0 {vdd/2}
Vbot bot 0 pwl(0 0 10n 0 11n 1)

.control
tran 0.1n 20n 0 0.01n

* Take the charge into the top plate
meas tran charge integ i(vtop) from=8n to=15n
let cap_ff = charge * 1e15
echo cap_ff = $&cap_ff
.endc
.end
