# Tests of the carry bench

import functools
import tempfile
import time
from pathlib import Path

import pytest

import spice
from cases.carry import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "carry.sp"
CORE = ROOT / "build" / "netlist" / "cdc_core.spice"
CASES = make_cases.HERE
CARRIES = ("95_96", "127_128", "191_192", "255_256", "511_512")
FIGURES = (
    "wrong_decisions", "transition_100_101_pf", "transition_600_601_pf", "offset_100_101_lsb", "offset_600_601_lsb",
    *(f"wrong_{carry}" for carry in CARRIES),
)
OFFSETS = ("offset_100_101_lsb", "offset_600_601_lsb")

# Bound a measured shift
# Each search halves 6 pF 16 times, which places a transition to 0.012 LSB at tt.
AGREEMENT_LSB = 0.03

# Predict the pin-stray shift
# More stray on the pins moves every transition down by (10 fF + 10 fF) / 4.
PIN_SHIFT_LSB = -(10 + 10) / 4 / make_cases.LSB_TT


# Plant a case's elements in a copy of the core
# The elements go in before the first .ends after the core's .subckt line.

def planted(folder, case):
    text = CORE.read_text()
    if case is None:
        core = text
    else:
        start = text.index(".subckt cdc_core ")
        end = text.index("\n.ends", start)
        core = text[:end] + "\n" + (CASES / f"{case}.spice").read_text().rstrip("\n") + text[end:]
    path = Path(folder) / "core.spice"
    path.write_text(core)
    return path


# Run each case once on the core's schematic

@functools.cache
def measure(case):
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="ceral-carry-") as folder:
        figures = spice.run(BENCH, planted(folder, case), "tt", FIGURES)
    return figures, time.monotonic() - start


# Summarise one run

def summary(figures):
    carries = " ".join(f"{figures[f'wrong_{carry}']:g}" for carry in CARRIES)
    return (f"transitions {figures['transition_100_101_pf']:.6g} and {figures['transition_600_601_pf']:.6g} pF, "
            f"offsets {figures['offset_100_101_lsb']:.4f} and {figures['offset_600_601_lsb']:.4f} LSB, "
            f"wrong {figures['wrong_decisions']:g} ({carries} at the five carries)")


def shifts(figures, clean):
    return [figures[name] - clean[name] for name in OFFSETS]


# Keep the cases current

def test_cases_are_current(report):
    stale = [name for name in make_cases.NAMES if (CASES / f"{name}.spice").read_text() != make_cases.text(name)]
    report(f"{len(make_cases.NAMES)} cases, stale: {', '.join(stale) or 'none'}")
    assert not stale, "run python3 tests/cases/carry/make_cases.py"


# Pass the core as drawn

def test_core(report):
    figures, seconds = measure(None)
    report(f"cdc_core at tt: {summary(figures)}, in {seconds:.1f} s")
    assert figures["wrong_decisions"] == 0


# Shift against the core as drawn
# Review R4: 10 fF more on each pin moves both references and must still report 0, and bit 7 one
# LSB heavy must show at both carries that hold it and leave the references and the rest alone.

@pytest.mark.parametrize("case, shift, wrong", [
    ("pins_10ff", PIN_SHIFT_LSB, [0, 0, 0, 0, 0]),
    ("bit7_heavy_1lsb", 0.0, [0, 1, 1, 0, 0]),
])
def test_against_core(case, shift, wrong, report):
    clean, _ = measure(None)
    figures, seconds = measure(case)
    moved = shifts(figures, clean)
    report(f"{case} at tt: {summary(figures)}, in {seconds:.1f} s; "
           f"offsets moved {moved[0]:+.4f} and {moved[1]:+.4f} LSB against {shift:+.4f}")
    for value in moved:
        assert value == pytest.approx(shift, abs=AGREEMENT_LSB)
    assert [figures[f"wrong_{carry}"] for carry in CARRIES] == wrong
    assert figures["wrong_decisions"] == sum(wrong)


# Hold the quarter-LSB trials
# The core's own residue at the two carries is 0.007 and 0.025 LSB at tt on the schematic, which
# tests/test_carry_residue.py measures with the bisecting variant, so 0.35 LSB lies past the trials
# and 0.15 LSB inside them.

@pytest.mark.parametrize("case, wrong", [("bit7_heavy_past", 2), ("bit7_heavy_inside", 0)])
def test_trial_edge(case, wrong, report):
    figures, seconds = measure(case)
    report(f"{case} at tt: {summary(figures)}, in {seconds:.1f} s")
    assert figures["wrong_decisions"] == wrong


# Refuse transitions out of range

@pytest.mark.parametrize("case", ["below_range", "carry_below_range", "above_range"])
def test_outside_range(case, report):
    start = time.monotonic()
    with pytest.raises(spice.SpiceError) as refusal:
        measure(case)
    report(f"{case}: {str(refusal.value)[:100]}, in {time.monotonic() - start:.1f} s")
    assert "no_transition_found" in str(refusal.value)


# Refuse a garbled or missing netlist

def test_garbled_netlist(report):
    with pytest.raises(spice.SpiceError) as refusal:
        measure("garbled")
    report(f"garbled: {str(refusal.value)[:100]}")


def test_missing_netlist(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(BENCH, spice.cells(tmp_path, CASES / "absent.spice"), "tt", FIGURES)
    report(f"absent: {str(refusal.value)[:100]}")
