# Tests of the small sensor bench

from pathlib import Path

import pytest

import spice
from cases.small_sensor import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "small_sensor.sp"
FOLDER = make_cases.HERE
FIGURES = ("value_empty_lsb", "value_full_lsb", "codes_per_pf", "deviation_0p3pf_lsb", "deviation_1pf_lsb", "inl_lsb")

# Hold each figure this close to its planted value, in LSB
AGREEMENT = 1e-3

# Name the part of the refusal that each failing case must print
REASONS = {
    "rejected_past": "residue_outside",
    "step_past": "no_bit_step",
    "no_topx": "xcore.topx",
    "garbled": "syntax error",
}


# Run the bench at tt on a stand-in core

def run(folder, case):
    deck = folder / BENCH.name
    deck.write_text(BENCH.read_text())
    return spice.run(deck, FOLDER / f"{case}.spice", "tt", FIGURES)


# Work out the figures by hand

def expected(values):
    empty, small, middle, full = values
    slope = (full - empty) / make_cases.SIZES[3]
    deviation_small = small - (empty + slope * make_cases.SIZES[1])
    deviation_middle = middle - (empty + slope * make_cases.SIZES[2])
    return {
        "value_empty_lsb": empty,
        "value_full_lsb": full,
        "codes_per_pf": slope,
        "deviation_0p3pf_lsb": deviation_small,
        "deviation_1pf_lsb": deviation_middle,
        "inl_lsb": max(abs(deviation_small), abs(deviation_middle)),
    }


# Keep the cases equal to their generator

def test_cases_are_current():
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (FOLDER / name).read_text() != text]
    assert not stale, "run python3 tests/cases/small_sensor/make_cases.py"


# Check the bench's arithmetic on stand-ins

PASSING = [name for name in make_cases.CASES if name not in make_cases.REFUSED]


@pytest.mark.parametrize("case", PASSING)
def test_planted_figures(case, tmp_path, report):
    planted = make_cases.CASES[case]
    figures = run(tmp_path, case)
    hand = expected(planted["values"])
    report(f"{case}: " + ", ".join(f"{name} {figures[name]:.6g} against {hand[name]:.6g}" for name in FIGURES))
    for name in FIGURES:
        assert figures[name] == pytest.approx(hand[name], abs=AGREEMENT), name


# Refuse a lost conversion, a vanishing step and a broken core

@pytest.mark.parametrize("case", make_cases.REFUSED)
def test_bench_refuses(case, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refused:
        run(tmp_path, case)
    report(f"{case}: refused, {str(refused.value)[:160]}")
    assert REASONS[case] in str(refused.value)
