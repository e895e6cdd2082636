# Tests of the flip-flop bench

from pathlib import Path

import pytest

import spice
from cases.flop import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flop.sp"
NETLISTS = ROOT / "build" / "netlist"
CASES = make_cases.HERE
SCHEMATICS = [NETLISTS / f"{cell}.spice"
              for cell in ("ceral_logic_inverter", "ceral_flop", "ceral_flop_reset", "ceral_clock_gate")]

# Name each cell in the bench's figures
PREFIXES = {"ceral_flop": "flop", "ceral_flop_reset": "flop_reset"}
EDGES = ("rise", "fall")
FIGURES = ("clock_to_output_ns", "setup_ns", "reset_wrong_outputs") + tuple(
    figure
    for prefix in PREFIXES.values()
    for figure in (f"{prefix}_clock_to_output_rise_ns", f"{prefix}_clock_to_output_fall_ns",
                   f"{prefix}_rise_setup_ns", f"{prefix}_fall_setup_ns", f"{prefix}_clock_ff", f"{prefix}_data_ff",
                   f"{prefix}_leakage_na")
) + ("clock_gate_off_ff", "clock_gate_on_ff", "clock_gate_leakage_na")

# Hold the searches to a few of their steps of 32 ns / 4096, and the delays to a few ps,
# which is how late the stand-ins read the clock's crossing
SETUP_TOLERANCE_NS = 0.02
DELAY_TOLERANCE_NS = 0.01
CAPACITANCE_TOLERANCE = 1e-3
LEAKAGE_TOLERANCE = 1e-3
SETUP_LIMIT_NS = 25.0
LEAKAGE_LIMIT_NA = 5.0

# Add each stand-in's static current over a clock period to its switched capacitance
PERIOD_NS = 250.0
VDD = spice.CORNERS["tt"]["vdd"]


def static_ff(leakage_na):
    return leakage_na * PERIOD_NS / VDD * 1e-3


# Run the bench at tt on a stand-in case, the other flip-flop's own stand-in and a clock gate
# The garbled and missing cases stand for ceral_flop. Without a clock gate the run leaves it out.

def partner(case):
    cell = make_cases.CASES[case][0] if case in make_cases.CASES else "ceral_flop"
    return "flop_reset" if cell == "ceral_flop" else "flop"


def stand_ins(case="flop", gate="clock_gate"):
    gates = [CASES / f"{gate}.spice"] if gate else []
    return [CASES / f"{case}.spice", CASES / f"{partner(case)}.spice", *gates, CASES / "inverter.spice"]


def planted(case):
    cell, values, _ = make_cases.CASES[case]
    return {PREFIXES[cell]: values, partner(case): make_cases.CASES[partner(case)][1]}


def run(folder, netlists, corner="tt"):
    return spice.run(BENCH, spice.cells(folder, *netlists), corner, FIGURES)


# Keep the cases equal to their generator

def test_cases_are_current():
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    assert not stale, "run python3 tests/cases/flop/make_cases.py"


# Check every figure of the bench on stand-ins

@pytest.mark.parametrize("case", ["flop", "flop_setup_past", "flop_reset_setup_inside", "flop_rise_slower",
                                  "flop_fall_slower"])
def test_planted_figures(case, tmp_path, report):
    figures = run(tmp_path, stand_ins(case))
    values = planted(case)
    delays = {prefix: {edge: values[prefix][f"delay_{edge}"] for edge in EDGES} for prefix in values}
    setups = {prefix: {edge: values[prefix][f"setup_{edge}"] for edge in EDGES} for prefix in values}
    worst_delay = max(max(edges.values()) for edges in delays.values())
    worst_setup = max(max(edges.values()) for edges in setups.values())
    report(f"{case}: clock to output {figures['clock_to_output_ns']:.4f} ns against {worst_delay}, "
           f"setup {figures['setup_ns']:.4f} ns against {worst_setup}")
    for prefix in values:
        for edge in EDGES:
            assert figures[f"{prefix}_clock_to_output_{edge}_ns"] == pytest.approx(
                delays[prefix][edge], abs=DELAY_TOLERANCE_NS)
            assert figures[f"{prefix}_{edge}_setup_ns"] == pytest.approx(setups[prefix][edge], abs=SETUP_TOLERANCE_NS)
        clock_ff = values[prefix]["clock_ff"] + static_ff(values[prefix]["leakage_na"])
        assert figures[f"{prefix}_clock_ff"] == pytest.approx(clock_ff, rel=CAPACITANCE_TOLERANCE)
        assert figures[f"{prefix}_data_ff"] == pytest.approx(
            clock_ff + values[prefix]["data_rise_ff"] / 2, rel=CAPACITANCE_TOLERANCE)
        assert figures[f"{prefix}_leakage_na"] == pytest.approx(values[prefix]["leakage_na"], rel=LEAKAGE_TOLERANCE)
    assert figures["clock_to_output_ns"] == pytest.approx(worst_delay, abs=DELAY_TOLERANCE_NS)
    assert figures["setup_ns"] == pytest.approx(worst_setup, abs=SETUP_TOLERANCE_NS)
    assert figures["reset_wrong_outputs"] == 0


# Judge the planted setups either side of the limit

@pytest.mark.parametrize("case, past", [("flop_setup_past", True), ("flop_reset_setup_inside", False)])
def test_setup_against_limit(case, past, tmp_path, report):
    figures = run(tmp_path, stand_ins(case))
    report(f"{case}: setup {figures['setup_ns']:.4f} ns against the limit of {SETUP_LIMIT_NS} ns")
    assert (figures["setup_ns"] > SETUP_LIMIT_NS) == past


# Check the clock gate's planted figures
# A stand-in that gates and one that ignores en each draw their capacitor on clk every period, and
# their capacitor on gclk whenever gclk toggles.

@pytest.mark.parametrize("gate", sorted(make_cases.CLOCK_GATES))
def test_clock_gate_planted_figures(gate, tmp_path, report):
    figures = run(tmp_path, stand_ins(gate=gate))
    planted, gates = make_cases.CLOCK_GATES[gate]
    static = static_ff(planted["leakage_na"])
    on_ff = planted["clock_ff"] + planted["output_ff"] + static
    off_ff = planted["clock_ff"] + static if gates else on_ff
    report(f"{gate}: {figures['clock_gate_off_ff']:.4f} fF with en low against {off_ff:.4f}, "
           f"{figures['clock_gate_on_ff']:.4f} fF with en high against {on_ff:.4f}, "
           f"{figures['clock_gate_leakage_na']:.4f} nA against {planted['leakage_na']}")
    assert figures["clock_gate_off_ff"] == pytest.approx(off_ff, rel=CAPACITANCE_TOLERANCE)
    assert figures["clock_gate_on_ff"] == pytest.approx(on_ff, rel=CAPACITANCE_TOLERANCE)
    assert figures["clock_gate_leakage_na"] == pytest.approx(planted["leakage_na"], rel=LEAKAGE_TOLERANCE)


def test_gating_that_does_nothing(tmp_path, report):
    gated = run(tmp_path, stand_ins(gate="clock_gate"))
    ungated = run(tmp_path, stand_ins(gate="clock_gate_ungated"))
    report(f"clock_gate: {gated['clock_gate_off_ff']:.4f} fF off, {gated['clock_gate_on_ff']:.4f} fF on; "
           f"clock_gate_ungated: {ungated['clock_gate_off_ff']:.4f} fF off, {ungated['clock_gate_on_ff']:.4f} fF on")
    assert gated["clock_gate_on_ff"] > gated["clock_gate_off_ff"] * (1 + CAPACITANCE_TOLERANCE)
    assert ungated["clock_gate_on_ff"] == pytest.approx(ungated["clock_gate_off_ff"], rel=CAPACITANCE_TOLERANCE)


def test_reset_that_does_nothing(tmp_path, report):
    figures = run(tmp_path, stand_ins("flop_reset_no_reset"))
    report(f"flop_reset_no_reset: {figures['reset_wrong_outputs']:.0f} wrong samples of q")
    assert figures["reset_wrong_outputs"] > 0


# Refuse a broken netlist and a search whose bounds miss the setup

@pytest.mark.parametrize("case, gate", [("flop_garbled", "clock_gate"), ("missing", "clock_gate"),
                                        ("flop_setup_above_bounds", "clock_gate"),
                                        ("flop_reset_setup_below_bounds", "clock_gate"),
                                        ("flop", "clock_gate_garbled"), ("flop", None)])
def test_bench_refuses(case, gate, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refused:
        run(tmp_path, stand_ins(case, gate))
    report(f"{case} with {gate or 'no clock gate'}: refused, {str(refused.value)[:120]}")


# Run the bench once on the schematics at tt

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    missing = [netlist.name for netlist in SCHEMATICS if not netlist.exists()]
    assert not missing, f"no netlist {', '.join(missing)}: run make schematics"
    return run(tmp_path_factory.mktemp("schematic"), SCHEMATICS)


def test_schematic_reset_and_setup(schematic, report):
    report(f"schematics at tt: setup {schematic['setup_ns']:.4f} ns, "
           f"{schematic['reset_wrong_outputs']:.0f} wrong samples of q through the resets")
    assert schematic["reset_wrong_outputs"] == 0

    # A negative setup would meet the row's lone maximum only by its sign, which signoff fails
    assert 0 < schematic["setup_ns"] < SETUP_LIMIT_NS / 10


def test_schematic_clock_gate_and_leakage(schematic, report):
    leakages = {cell: schematic[f"{cell}_leakage_na"] for cell in ("flop", "flop_reset", "clock_gate")}
    report(f"schematics at tt: clock gate {schematic['clock_gate_off_ff']:.4f} fF with en low, "
           f"{schematic['clock_gate_on_ff']:.4f} fF with en high; leakage "
           + ", ".join(f"{cell} {value:.5f} nA" for cell, value in leakages.items()))
    assert schematic["clock_gate_on_ff"] > schematic["clock_gate_off_ff"] > 0
    for value in leakages.values():
        assert 0 < value < LEAKAGE_LIMIT_NA


# Estimate q's rising delay from the clock's rising edge, stage by stage
# A stage brings its node halfway in t = C (VDD / 2) / I. C is the gate capacitance of every
# device that the node drives and the drain capacitance of every device with a drain or source on
# it, from an operating point of single devices on with no voltage across them. I is the driving
# device's effective current (I_H + I_L) / 2 (Na et al., IEDM 2002), the mean of its current at
# full gate drive with half the supply across it and at half gate drive with the full supply
# across it, halved for two devices in series. The on-current alone would treat each input as a
# step, while the pfet of 0.6/0.25 um draws 1 uA at half gate drive against 54 uA at full drive
# at tt, so that each stage waits on its input's ramp: an estimate from the on-current reads
# about half the delay.

DEVICES = """* Single devices of the logic cells at their operating points

* Hold each device at full or half gate drive, with half, full or no supply across it
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd / 2}
Xn_high half vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
Xn_low vdd half 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
Xn_on 0 vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
Xp_high half 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.25
Xp_low 0 half vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.25
Xp_on vdd 0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=0.25

.control
op

* Print currents in uA and capacitances in fF
foreach kind n p
  let high_ua = abs(@m.x{$kind}_high.msky130_fd_pr__{$kind}fet_01v8[id]) * 1e6
  let low_ua = abs(@m.x{$kind}_low.msky130_fd_pr__{$kind}fet_01v8[id]) * 1e6
  let gate_ff = @m.x{$kind}_on.msky130_fd_pr__{$kind}fet_01v8[cgg] * 1e15
  let drain_ff = @m.x{$kind}_on.msky130_fd_pr__{$kind}fet_01v8[cdd] * 1e15
  echo {$kind}_high_ua = $&high_ua
  echo {$kind}_low_ua = $&low_ua
  echo {$kind}_gate_ff = $&gate_ff
  echo {$kind}_drain_ff = $&drain_ff
end
.endc
.end
"""

# Follow q rising: clkb falls on one nfet, s rises on the slave's two pfets, qb falls on one nfet
# and q rises on one pfet into the load inverter's gates
RISE_PATH = (("clkb", "n", 1), ("s", "p", 2), ("qb", "n", 1), ("q", "p", 1))
LOAD = {"n": 1, "p": 1}

# Allow the estimate 1.6 either way, so that a factor of 2 fails
ESTIMATE_AGREEMENT = 1.6


# Count the gates and drains of each kind on each node of the flop's netlist

def node_terminals(netlist):
    gates = {}
    drains = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("XM"):
            continue
        drain, gate, source = fields[1:4]
        kind = "n" if "nfet" in fields[5] else "p"
        gates.setdefault(gate, {"n": 0, "p": 0})[kind] += 1
        for node in {drain, source}:
            drains.setdefault(node, {"n": 0, "p": 0})[kind] += 1
    return gates, drains


@pytest.fixture(scope="module")
def device(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    deck = folder / "devices.sp"
    deck.write_text(DEVICES)
    names = tuple(f"{kind}_{name}" for kind in "np" for name in ("high_ua", "low_ua", "gate_ff", "drain_ff"))
    return spice.run(deck, spice.cells(folder, NETLISTS / "ceral_flop.spice"), "tt", names)


def test_schematic_delay_against_hand_estimate(schematic, device, report):
    gates, drains = node_terminals(NETLISTS / "ceral_flop.spice")

    # Sum the stages along the path
    vdd = spice.CORNERS["tt"]["vdd"]
    estimate_ns = 0.0
    for node, kind, series in RISE_PATH:
        load = {side: gates.get(node, {}).get(side, 0) + (LOAD[side] if node == "q" else 0) for side in "np"}
        capacitance_ff = sum(load[side] * device[f"{side}_gate_ff"] + drains[node][side] * device[f"{side}_drain_ff"]
                             for side in "np")
        current_ua = (device[f"{kind}_high_ua"] + device[f"{kind}_low_ua"]) / 2 / series
        stage_ns = capacitance_ff * 1e-15 * vdd / 2 / (current_ua * 1e-6) * 1e9
        report(f"{node}: {capacitance_ff:.3f} fF on {current_ua:.2f} uA, {stage_ns * 1e3:.1f} ps")
        estimate_ns += stage_ns
    measured_ns = schematic["flop_clock_to_output_rise_ns"]
    report(f"ceral_flop at tt: q rises {measured_ns:.4f} ns after clk, {estimate_ns:.4f} ns by hand, "
           f"ratio {measured_ns / estimate_ns:.3f}")
    assert 1 / ESTIMATE_AGREEMENT < measured_ns / estimate_ns < ESTIMATE_AGREEMENT


# Count the clock gate's charge by hand
# With en low only clkb swings from rail to rail, and each capacitor on it takes VDD times its value
# from vdd once a period, on clkb's rise or fall as its other end sits on vdd or vss. The count is
# the gate capacitance of the four devices that clkb drives and the drain capacitance of the clock
# inverter's two, from the single devices above. It takes every gate fully inverted, which
# overstates the gates that spend part of the swing in depletion and the pfet whose source floats
# below half the supply. It leaves out the doubled swing across the clock inverter's overlap with
# clk, the latch's inner nodes, which move only by coupling and by less than half a volt at tt, and
# the current through both devices of the clock inverter while clk moves.

# Allow the count 1.5 either way, so that a factor of 2 fails either way
COUNT_AGREEMENT = 1.5


def test_schematic_clock_gate_against_hand_count(schematic, device, report):
    gates, drains = node_terminals(NETLISTS / "ceral_clock_gate.spice")
    count_ff = sum(gates["clkb"][side] * device[f"{side}_gate_ff"] + drains["clkb"][side] * device[f"{side}_drain_ff"]
                   for side in "np")
    measured_ff = schematic["clock_gate_off_ff"]
    report(f"ceral_clock_gate at tt with en low: clkb drives {gates['clkb']['n']} nfet and {gates['clkb']['p']} pfet "
           f"gates and carries {drains['clkb']['n']} nfet and {drains['clkb']['p']} pfet drains, {count_ff:.3f} fF "
           f"by hand against {measured_ff:.3f} fF, ratio {measured_ff / count_ff:.3f}")
    assert 1 / COUNT_AGREEMENT < measured_ff / count_ff < COUNT_AGREEMENT
