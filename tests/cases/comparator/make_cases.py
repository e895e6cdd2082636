# Comparator case generator
#
# Writes the cases of tests/test_comparator.py into this folder from the schematic netlist
# (build/netlist/comparator.spice, which holds comparator_stage too) and from the two benches.
# Run it again whenever either changes: tests/test_comparator.py checks that the cases are current.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
SCHEMATIC = ROOT / "build" / "netlist" / "comparator.spice"
OFFSET_BENCH = ROOT / "benches" / "comparator_offset.sp"
SCURVE_BENCH = ROOT / "benches" / "comparator_scurve.sp"

# xschem writes the absolute path of each schematic, which differs between checkouts
MACHINE_LINES = ("** sch_path:", "** sym_path:")

# Plant an offset just inside and just past each end of the search range of +/-40 mV
PLANTED_OFFSETS_MV = {"plus39": 39, "plus41": 41, "minus39": -39, "minus41": -41}

# Plant an offset two search steps past and inside each end of the row systematic_offset (1.25 mV)
SYSTEMATIC_OFFSETS_MV = {"plus_past": 1.29, "plus_inside": 1.21, "minus_past": -1.29, "minus_inside": -1.21}

# Slow one side of the latch behind the x and y buffers
SLOW_LOAD = "100f"

# Ramp the same mismatch sample from -10 mV to +10 mV over 200 cycles of 15 ns, 0.1 mV a cycle
RAMP_SPAN = "10m"
RAMP_CYCLES = 200
RAMP_STEP_MV = 0.1

RAMP_SOURCE = """Vdiff diffs 0 pwl(0 {vpre} 12n {vpre} 12.5n {vin})
* begin ramp: in series with the bench's input, 0 V until ramp=1
.param ramp=0
Vramp diff diffs pwl(0 {-%(span)s*ramp} %(stop)dn {%(span)s*ramp})
* end ramp
""" % {"span": RAMP_SPAN, "stop": 15 * RAMP_CYCLES}

RAMP_CONTROL = """* begin ramp: in the same session, so on the same mismatch sample as the search
alterparam vpre = 0
alterparam vin = 0
alterparam ramp = 1
reset
tran 0.1n %(stop)dn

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
let ramp_first_mv = first_input * 1000 - %(half_step)g
let ramp_last_mv = last_input * 1000 - %(half_step)g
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
""" % {"stop": 15 * RAMP_CYCLES, "half_step": RAMP_STEP_MV / 2}

GARBLED = """* A comparator deck whose offset line is garbled
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 0
Vcm cm 0 {vdd/2}
Xdut cm cm clk outp outn vdd vss comparator
.control
op
echo offset_mv = garbage
.endc
.end
"""

FIT_DECK = """* The S-curve bench's probit fit on planted counts: %(about)s
Vdd vdd 0 {vdd}
Rload vdd 0 1k
.control
op
compose levels values (-2) (-1.5) (-1) (-0.5) 0 0.5 1 1.5 2
compose counts values %(counts)s
compose totals values 80 80 80 80 80 80 80 80 80
%(fit)s.endc
.end
"""

# Two levels between none and all, just inside the fit's rule, and one, just past it
FIT_COUNTS = {
    "fit_two_levels": ("two levels between none and all", "0 0 0 20 60 80 80 80 80"),
    "fit_one_level": ("one level between none and all", "0 0 0 0 40 80 80 80 80"),
}


# Replace each listed text exactly as often as expected

def edit(text, changes):
    for old, new, count in changes:
        found = text.count(old)
        if found != count:
            raise SystemExit(f"make_cases: expected {count} of {old!r}, found {found}")
        text = text.replace(old, new)
    return text


# Keep the schematic less its title and its machine-specific lines

def schematic():
    lines = SCHEMATIC.read_text().split("\n", 1)[1].splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith(MACHINE_LINES))


def netlist(title, changes):
    return f"* {title}\n" + edit(schematic(), changes)


# Insert a line after the subcircuit line of the stage or of the comparator

def in_stage(line):
    head = ".subckt comparator_stage inp inn clk p q vss\n"
    return (head, head + line, 1)


def in_comparator(line):
    head = ".subckt comparator inp inn clk outp outn vdd vss\n"
    return (head, head + line, 1)


def cases():
    made = {}
    made["gates_tied.spice"] = netlist(
        "comparator with both input gates of the pair on inp, so its decision never follows the input",
        [(" q inn tail vss ", " q inp tail vss ", 16)],
    )
    made["outp_stuck.spice"] = netlist(
        "comparator whose outp pull-down is always on and pull-up never, so outp stays low",
        [("XMLPN1 outp yb vss vss ", "XMLPN1 outp vdd vss vss ", 1), ("XMLPP1 outp yb n1 vdd ", "XMLPP1 outp vdd n1 vdd ", 1)],
    )
    for name, millivolts in {**PLANTED_OFFSETS_MV, **SYSTEMATIC_OFFSETS_MV}.items():
        made[f"offset_{name}.spice"] = netlist(
            f"comparator with {millivolts} mV planted in series with the gates on inp",
            [(" p inp tail vss ", " p ginp tail vss ", 16), in_stage(f"Vplant inp ginp {millivolts}m\n")],
        )
    for side in ("xb", "yb"):
        made[f"slow_{side}.spice"] = netlist(
            f"comparator with {SLOW_LOAD} on {side}, which slows the decision for "
            + ("outp" if side == "xb" else "outn"),
            [in_comparator(f"Cslow {side} vss {SLOW_LOAD}\n")],
        )

    offset = OFFSET_BENCH.read_text()
    made["offset_ramp.sp"] = edit(offset, [
        ("* Offset, decision time", "* Offset bench and then a slow ramp: offset, decision time", 1),
        ("Vdiff diff 0 pwl(0 {vpre} 12n {vpre} 12.5n {vin})\n", RAMP_SOURCE, 1),
        (".endc\n.end\n", RAMP_CONTROL + ".endc\n.end\n", 1),
    ])

    scurve = SCURVE_BENCH.read_text()
    made["scurve_zero_sigma.sp"] = edit(scurve, [
        ("* S-curve of the comparator", "* S-curve of the comparator, with no noise planted,", 1),
        (".param planted=1m noisy=0", ".param planted=0 noisy=0", 1),
    ])
    control = scurve.split("* Fit the probit", 1)[1].split(".endc", 1)[0]
    for name, (about, counts) in FIT_COUNTS.items():
        made[f"{name}.sp"] = FIT_DECK % {"about": about, "counts": counts, "fit": "* Fit the probit" + control}

    made["garbled_offset.sp"] = GARBLED
    return {name: mark(text) for name, text in made.items()}


# Say below each title that the file is generated

def mark(text):
    title, rest = text.split("\n", 1)
    return f"{title}\n* Written by tests/cases/comparator/make_cases.py, do not edit\n{rest}"


if __name__ == "__main__":
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"make_cases: wrote {HERE / name}", file=sys.stderr)
