# Bisecting variant of the carry bench
#
# Writes a copy of benches/carry.sp whose carry trials are replaced by a bisection of each carry's
# transition, so that the copy prints the residue of each carry in LSB against the corrected
# prediction. Usage: tclsh benches/carry_residue.tcl CARRY_DECK OUTPUT

source [file join [file dirname [info script]] variant.tcl]
set variant::name carry_residue

# Replace the trials with a bisection
# The search starts 2 LSB either side of the corrected prediction, which must bracket the
# transition, and halves that span 11 times, to 0.002 LSB. The residue is the transition less the
# prediction, positive when the transition lies above it.
set bisection {* Bisect each carry
* Cx is read from the straight line through the two reference offsets, as in the trials.
foreach carry $carries
  alterparam code = $carry
  let offset = $offsets[1] + ($offsets[2] - $offsets[1]) * ($carry - 101) / (601 - 101)
  let predicted = ($carry + offset) * $lsb - $shift
  set predicted = "$&predicted"
  let low = $predicted - 2 * $lsb
  let high = $predicted + 2 * $lsb
  if (low lt 0) or (high gt 6e-12)
    echo carry $carry predicted outside 0 to 6 pF
    let void = no_transition_found
    quit 1
  end
  set low = "$&low"
  set high = "$&high"
  alterparam cx = $low
  reset
  tran 10n $span
  let kept = outp[length(outp) - 1] gt vdd[0] / 2
  set kept_low = "$&kept"
  alterparam cx = $high
  reset
  tran 10n $span
  let kept = outp[length(outp) - 1] gt vdd[0] / 2
  if $kept_low + (1 - kept) > 0
    echo no transition of code $carry within 2 LSB of its prediction
    let void = no_transition_found
    quit 1
  end
  repeat 11
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alterparam cx = $middle
    reset
    tran 10n $span
    if outp[length(outp) - 1] > vdd[0] / 2
      set high = $middle
    else
      set low = $middle
    end
  end
  let transition = ($low + $high) / 2
  let residue = (transition - $predicted) / $lsb
  let below = $carry - 1
  echo residue_{$&below}_{$carry}_lsb = $&residue
end
}

# Read the carry bench
lassign [variant::read_source $argv "tclsh benches/carry_residue.tcl CARRY_DECK OUTPUT"] source target text

# Cut the trials out
set title "* Decisions of the converter core at its major carries\n"
set start [string first "* Try each carry\n" $text]
set end [string first ".endc\n.end" $text]
if {![string match "$title*" $text] || $start < 0 || $end < $start
        || [string first "* Try each carry\n" $text [expr {$start + 1}]] >= 0} {
    fail "$source is not the carry bench: its title, one trial section and its end are needed"
}
set deck "* Residues of the converter core at its major carries\n"
append deck "* Written by benches/carry_residue.tcl from the carry bench, do not edit\n"
append deck [string range $text [string length $title] [expr {$start - 1}]]
append deck $bisection [string range $text $end end]

# Write the variant
variant::write $target $deck
