# Load variant of the power bench
#
# Writes a copy of benches/power.sp that measures what vcm must supply: the sensor at full scale,
# vcm stepped by 10 mV with s1 closed and open, and a control section that prints the return's
# charge and peaks, the current during sampling and the two capacitances. Usage:
#     tclsh benches/vcm_load.tcl POWER_DECK OUTPUT

source [file join [file dirname [info script]] variant.tcl]
set variant::name vcm_load

# Replace one text that must stand exactly once
proc replace_once {text old new source} {
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        fail "$source is not the power bench: it must hold '[string trim $old]' once"
    }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

set steps {* Step vcm by 10 mV twice in the second period
* Once with s1 closed, after the return has settled, and once in the idle phase with s1 open. Each
* step's charge over 1 us, less the charge of the microsecond before it, gives the capacitance
* that vcm sees, free of the steady current.
.param step=10m
.param closed_step={period + 3.5u}
.param open_step={period + 60u}
.csparam step={step}
.csparam closed_step={closed_step}
.csparam open_step={open_step}
Vcm vcm 0 pwl(0 0.9 {closed_step} 0.9 {closed_step + 1n} {0.9 + step} {closed_step + 1u} {0.9 + step}
+ {closed_step + 1u + 1n} 0.9 {open_step} 0.9 {open_step + 1n} {0.9 + step} {open_step + 1u} {0.9 + step}
+ {open_step + 1u + 1n} 0.9) r=0
}

set measurements {.control
tran 10n 200u

* Read the second period, which starts as s1 closes on the first conversion's code
* Charges and currents are those that the vcm source delivers into the core, so a negative figure
* is charge that the core pushes into vcm.
let start = period
let settled = period + 2.5u
let quiet_end = period + 3.5u
meas tran return_charge integ i(vcm) from=$&start to=$&settled
meas tran quiet_charge integ i(vcm) from=$&settled to=$&quiet_end
let sampling_current_na = -quiet_charge / 1u * 1e9
let return_charge_fc = -(return_charge - quiet_charge * 2.5) * 1e15
echo return_charge_fc = $&return_charge_fc
echo sampling_current_na = $&sampling_current_na

* Take the peaks of the return, before the first step
let delivered = -i(vcm)
meas tran peak_delivered max delivered from=$&start to=$&settled
meas tran peak_sunk min delivered from=$&start to=$&settled
let peak_delivered_ma = peak_delivered * 1e3
let peak_sunk_ma = peak_sunk * 1e3
echo peak_delivered_ma = $&peak_delivered_ma
echo peak_sunk_ma = $&peak_sunk_ma

* Take the capacitance with s1 closed and open
let before_closed = closed_step - 1u
let after_closed = closed_step + 1u - 2n
let before_open = open_step - 1u
let after_open = open_step + 1u - 2n
meas tran closed_before integ i(vcm) from=$&before_closed to=$&closed_step
meas tran closed_after integ i(vcm) from=$&closed_step to=$&after_closed
meas tran open_before integ i(vcm) from=$&before_open to=$&open_step
meas tran open_after integ i(vcm) from=$&open_step to=$&after_open
let capacitance_s1_closed_pf = -(closed_after - closed_before) / step * 1e12
let capacitance_s1_open_pf = -(open_after - open_before) / step * 1e12
echo capacitance_s1_closed_pf = $&capacitance_s1_closed_pf
echo capacitance_s1_open_pf = $&capacitance_s1_open_pf
.endc
.end
}

lassign [variant::read_source $argv "tclsh benches/vcm_load.tcl POWER_DECK OUTPUT"] source target text

# Take the power bench's circuit and timing, with the sensor at 6 pF and vcm stepped
set title "* Supply current of the converter core at 10 kS/s\n"
if {![string match "$title*" $text]} {
    fail "$source is not the power bench: its title differs"
}
set deck "* Load on vcm of the converter core: return kick, sampling current and capacitance\n"
append deck "* Written by benches/vcm_load.tcl from the power bench, do not edit\n"
append deck [string range $text [string length $title] end]
set deck [replace_once $deck "Vcm vcm 0 0.9\n" "" $source]
set deck [replace_once $deck ".param cx=3p\n" ".param cx=6p\n" $source]
set control [string first ".control\n" $deck]
if {$control < 0} {
    fail "$source is not the power bench: it has no control section"
}
set deck "[string range $deck 0 [expr {$control - 1}]]$steps\n$measurements"

variant::write $target $deck
