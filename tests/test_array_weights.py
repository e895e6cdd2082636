# Tests of the array weight bench

import functools
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

import spice
from cases import array_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "array_weights.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "ceral_cap_array5.spice"
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
CASES = array_cases.FOLDER
FIGURE = "array.weight_error_units"

# Take ca in fF/um2 and dw in um from parameters_cap_nom, _high and _low.spice
KIT = {"tt": (2.00, 0.150), "ss": (2.23, 0.245), "ff": (1.78, 0.055)}

# Allow the extracted unit 10 percent for its wiring, which still catches a factor of 2.
TOLERANCE = {"schematic": 0.005, "extracted": 0.10}
AGREEMENT = 0.03


# Extract the array once per session

@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(
        ["signoff", "extract", "signoff/primitives.toml", "ceral_cap_array5", "--to", str(folder),
         "--out", str(folder / "log")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "ceral_cap_array5.spice"


# Run the bench once per netlist and corner

@functools.cache
def measure(netlist, corner="tt"):
    return spice.run(BENCH, netlist, corner)


# Read the limit of the specification row

def limit():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["figure"] == FIGURE)


# Expect the worst group of a heavy array

def expected_error(heavy):
    # One heavy group of n units gives n h (32 - n) / (32 + h n), any other group n_j h n / (32 + h n)
    units = sum(array_cases.GROUPS)
    weights = [count * (1 + heavy.get(group, 0)) for group, count in enumerate(array_cases.GROUPS)]
    return max(abs(units * weight / sum(weights) - count) for weight, count in zip(weights, array_cases.GROUPS))


# Keep the case files equal to their generator

@pytest.mark.parametrize("case", [*array_cases.CASES, *array_cases.GARBLED])
def test_case_is_current(case):
    assert (CASES / f"{case}.spice").read_text() == array_cases.text(case)


# Measure each planted error

@pytest.mark.parametrize("case", array_cases.CASES)
def test_weight_error(case, report):
    expected = expected_error(array_cases.CASES[case])
    figure = measure(CASES / f"{case}.spice")["weight_error_units"]
    report(f"{case} at tt: weight_error_units {figure:.6g}, expected {expected:.6g}")
    assert figure == pytest.approx(expected, rel=AGREEMENT)


# Place the cases either side of the limit

@pytest.mark.parametrize("case, beyond", [("group0_past_limit", True), ("group0_inside_limit", False)])
def test_limit_edge(case, beyond, report):
    figure = measure(CASES / f"{case}.spice")["weight_error_units"]
    report(f"{case} at tt: weight_error_units {figure:.6g} against {limit()}")
    assert (figure > limit()) == beyond


# Refuse a missing or garbled netlist

@pytest.mark.parametrize("case", ["absent", *array_cases.GARBLED])
def test_refused(case, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(BENCH, CASES / f"{case}.spice")
    report(f"{case}: {str(refusal.value)[:100]}")


# Refuse a missing or unreadable figure

@pytest.mark.parametrize(
    "echo",
    ["", "echo weight_error_units = nan", "echo weight_error_units = none"],
    ids=["missing", "nan", "word"],
)
def test_refused_figure(echo, tmp_path, report):
    bench = tmp_path / "figures.sp"
    bench.write_text(f"* Figures\nV1 a 0 1\nR1 a 0 1\n.control\nop\necho unit_ff = 1\n{echo}\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(bench, SCHEMATIC)
    report(f"{echo or 'no echo'}: {refusal.value}")


# Compare the unit weight with the kit formula

@pytest.mark.parametrize("source", TOLERANCE)
@pytest.mark.parametrize("corner", KIT)
def test_unit_weight(corner, source, request, report):
    netlist = SCHEMATIC if source == "schematic" else request.getfixturevalue("extracted")
    width, length = map(float, re.search(r"W=(\S+) L=(\S+)", SCHEMATIC.read_text()).groups())
    area, widening = KIT[corner]
    formula = area * (width + widening) * (length + widening)
    figures = measure(netlist, corner)
    report(
        f"{source} at {corner}: unit_ff {figures['unit_ff']:.6g} against {formula:.6g}"
        f" ({figures['unit_ff'] / formula - 1:+.2%}), weight_error_units {figures['weight_error_units']:.6g}"
    )
    assert figures["unit_ff"] == pytest.approx(formula, rel=TOLERANCE[source])
