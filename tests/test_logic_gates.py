# Tests of the logic gates' truth-table bench

from pathlib import Path

import pytest

import spice
from cases.logic_gates import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_gates.sp"
NETLISTS = ROOT / "build" / "netlist"
CASES = make_cases.HERE
GATES = ("inverter", "nand2", "nor2", "clock_gate")
SCHEMATICS = [NETLISTS / f"{cell}.spice" for cell in
              ("ceral_logic_inverter", "ceral_nand2", "ceral_nor2", "ceral_clock_gate")]
FIGURES = ("wrong_outputs",) + tuple(f"{gate}_wrong_outputs" for gate in GATES)


# Run the bench at tt on the correct stand-ins, with one of them replaced by a case

def stand_ins(case=None):
    chosen = {gate: CASES / f"{gate}.spice" for gate in GATES}
    if case is not None:
        chosen[next(gate for gate in GATES if case.startswith(gate))] = CASES / f"{case}.spice"
    return list(chosen.values())


def run(folder, netlists):
    return spice.run(BENCH, spice.cells(folder, *netlists), "tt", FIGURES)


# Keep the cases equal to their generator

def test_cases_are_current():
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    assert not stale, "run python3 tests/cases/logic_gates/make_cases.py"


# Count the planted wrong samples, each against its own cell

def test_correct_stand_ins(tmp_path, report):
    figures = run(tmp_path, stand_ins())
    report(f"correct stand-ins: {figures['wrong_outputs']:.0f} wrong samples")
    assert all(figures[name] == 0 for name in FIGURES)


@pytest.mark.parametrize("case", sorted(make_cases.WRONG))
def test_planted_wrong_samples(case, tmp_path, report):
    figures = run(tmp_path, stand_ins(case))
    wrong = make_cases.WRONG[case]
    report(f"{case}: {figures['wrong_outputs']:.0f} wrong samples against {wrong} planted, "
           + ", ".join(f"{gate} {figures[f'{gate}_wrong_outputs']:.0f}" for gate in GATES))
    assert figures["wrong_outputs"] == wrong
    for gate in GATES:
        assert figures[f"{gate}_wrong_outputs"] == (wrong if case.startswith(gate) else 0)


@pytest.mark.parametrize("case", ["nand2_garbled", "nand2_missing"])
def test_bench_refuses(case, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refused:
        run(tmp_path, stand_ins(case))
    report(f"{case}: refused, {str(refused.value)[:120]}")


# Check the schematics' truth tables at tt

def test_schematics(tmp_path, report):
    missing = [netlist.name for netlist in SCHEMATICS if not netlist.exists()]
    assert not missing, f"no netlist {', '.join(missing)}: run make schematics"
    figures = run(tmp_path, SCHEMATICS)
    report("schematics at tt: " + ", ".join(f"{gate} {figures[f'{gate}_wrong_outputs']:.0f}" for gate in GATES)
           + " wrong samples")
    assert all(figures[name] == 0 for name in FIGURES)
