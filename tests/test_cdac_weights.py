# Tests of the split array weight bench

import functools
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

import spice
from cases import cdac_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cdac_weights.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "cdac.spice"
CONFIG = ROOT / "signoff" / "cdc.toml"
CASES = cdac_cases.FOLDER
BITS = range(10)
BOTTOMS = tuple(f"bot{bit}" for bit in BITS)
WEIGHTS = tuple(f"weight{bit}_ff" for bit in BITS)
FIGURES = (*WEIGHTS, "unit_ff", "full_scale_pf", "weight_error_lsb", "midx_parasitic_units",
           "midx_topx_signed_ff", "midx_topx_ff")

# The kit's ca in fF/um2 and dw in um come from parameters_cap_nom, _high and _low.spice.
KIT = {"tt": (2.00, 0.150), "ss": (2.23, 0.245), "ff": (1.78, 0.055)}

# Each case is allowed about ten times the bench's integration error, a tenth of its distance from the limit.
AGREEMENT = {
    "weight_error_lsb": 0.001,
    "midx_parasitic_units": 0.001,
    "midx_topx_signed_ff": 0.005,
    "midx_topx_ff": 0.005,
}

# Six printed digits leave the MSB's deviation from binary uncertain by 0.001 LSB.
BINARY_RESOLUTION = 0.002

# The hand value leaves out the coupling of the lower bottom wiring to top, which reaches
# 1.2 percent of bit 2 in the extracted cell. Two percent still catches a missing factor of 32
# or swapped halves.
HAND_TOLERANCE = 0.02

# Bound the other comparisons
SECOND = {"weights": 0.0005, "midx_parasitic_units": 0.002, "midx_topx_signed_ff": 0.01}
SCHEMATIC_UNIT = 0.005
SCHEMATIC_ERROR = 0.001

# Pair edge cases with rows
EDGES = [
    ("carry9_past_limit", "bit_weights", True),
    ("carry9_inside_limit", "bit_weights", False),
    ("parasitic_past_limit", "midx_parasitic", True),
    ("parasitic_inside_limit", "midx_parasitic", False),
    ("coupling_past_limit", "midx_coupling", True),
    ("coupling_inside_limit", "midx_coupling", False),
    ("cs_short_past_limit", "midx_coupling", True),
    ("cs_short_inside_limit", "midx_coupling", False),
]


# Extract the array once

@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(
        ["signoff", "extract", "signoff/cdc.toml", "cdac", "--to", str(folder),
         "--out", str(folder / "log")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "cdac.spice"


# Cache one run per netlist

@functools.cache
def measure(netlist, corner="tt"):
    return spice.run(BENCH, netlist, corner, figures=FIGURES)


# Read a specification row

def row(name):
    spec = next(spec for spec in tomllib.loads(CONFIG.read_text())["spec"] if spec["name"] == name)
    return spec["figure"].split(".", 1)[1], spec["max"]


# Size a kit unit

def kit_unit(width, length, corner="tt"):
    area, widening = KIT[corner]
    return area * (width + widening) * (length + widening)


# Draw a case's capacitance

def drawn(planted):
    unit = kit_unit(cdac_cases.SIDE, cdac_cases.SIDE)
    capacitance = Counter({("mid", "top"): unit})
    for plate, groups in (("top", cdac_cases.UPPER), ("mid", cdac_cases.LOWER)):
        for port, units in groups.items():
            capacitance[plate, port] += units * unit
    capacitance.update(planted)
    return capacitance


# Solve charge on mid

def solve(capacitance):
    def between(first, second):
        return capacitance.get((first, second), 0) + capacitance.get((second, first), 0)

    around_mid = sum(value for pair, value in capacitance.items() if "mid" in pair and pair[0] != pair[1])
    scaling = between("mid", "top")
    weights = [between("top", bottom) + scaling * between("mid", bottom) / around_mid for bottom in BOTTOMS]
    lower = sum(between("mid", port) for port in cdac_cases.LOWER)

    # Find each major carry
    full_scale = sum(weights) + weights[0]
    unit = full_scale / 32
    lsb = full_scale / 1024

    def level(code):
        return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)

    carries = [(level(1 << bit) - level((1 << bit) - 1)) / lsb - 1 for bit in BITS]
    return {
        "weights": weights,
        "unit_ff": unit,
        "carries": carries,
        "weight_error_lsb": max(map(abs, carries)),
        "midx_parasitic_units": (around_mid - scaling - lower) / unit,
        "midx_topx_signed_ff": scaling - weights[5],
        "midx_topx_ff": abs(scaling - weights[5]),
    }


# Read a SPICE number

SUFFIX = re.compile(r"^([-+0-9.eE]+)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    digits, suffix = SUFFIX.match(text).groups()
    return float(digits) * SCALE.get((suffix or "").lower(), 1)


# Read extracted capacitance

def capacitance_of(netlist):
    capacitance = Counter()
    shorted = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XCRxcr":
            continue
        first, second = fields[1:3]
        if fields[0][0] in "Xx":
            assert fields[3] == cdac_cases.DEVICE, line
            sizes = dict(field.lower().split("=") for field in fields[4:] if "=" in field)
            value = kit_unit(number(sizes["w"]), number(sizes["l"]))
        elif fields[0][0] in "Cc":
            value = number(fields[3]) * 1e15
        else:
            # A resistor under 1 Ohm is a short and any other is open on the bench's 1 ns steps.
            if number(fields[3]) < 1:
                shorted[first] = second
            continue
        if first != second:
            capacitance[first, second] += value
    return Counter({(shorted.get(first, first), shorted.get(second, second)): value
                    for (first, second), value in capacitance.items()})


# Keep case files current

@pytest.mark.parametrize("case", [*cdac_cases.CASES, *cdac_cases.GARBLED])
def test_case_is_current(case):
    assert (CASES / f"{case}.spice").read_text() == cdac_cases.text(case)


# Measure each planted error

@pytest.mark.parametrize("case", cdac_cases.CASES)
def test_planted_figures(case, report):
    expected = solve(drawn(cdac_cases.CASES[case]))
    figures = measure(CASES / f"{case}.spice")
    report(f"{case} at tt: " + ", ".join(
        f"{name} {figures[name]:.6g} against {expected[name]:.6g}" for name in AGREEMENT))
    for name, tolerance in AGREEMENT.items():
        assert figures[name] == pytest.approx(expected[name], abs=tolerance), name


# Place cases beside limits

@pytest.mark.parametrize("case, name, beyond", EDGES)
def test_limit_edge(case, name, beyond, report):
    figure, limit = row(name)
    expected = solve(drawn(cdac_cases.CASES[case]))
    measured = measure(CASES / f"{case}.spice")[figure]
    report(f"{case} at tt: {figure} {measured:.6g}, by hand {expected[figure]:.6g}, against {limit}")
    assert (expected[figure] > limit) == beyond
    assert (measured > limit) == beyond


# Pick the worse carry

@pytest.mark.parametrize("case, worst, other", [("worst_carry9", 9, 8), ("worst_carry8", 8, 9)])
def test_worst_carry(case, worst, other, report):
    carries = solve(drawn(cdac_cases.CASES[case]))["carries"]
    figure = measure(CASES / f"{case}.spice")["weight_error_lsb"]
    report(f"{case} at tt: weight_error_lsb {figure:.6g}, carries by hand {carries[worst]:.6g} at bit {worst}"
           f" and {carries[other]:.6g} at bit {other}")
    assert carries[worst] == pytest.approx(0.30, abs=0.001)
    assert carries[other] == pytest.approx(0.10, abs=0.001)
    assert figure == pytest.approx(carries[worst], abs=AGREEMENT["weight_error_lsb"])


# Fail heavy upper groups

def test_upper_groups_heavy(report):
    figure, limit = row("bit_weights")
    expected = solve(drawn(cdac_cases.CASES["upper_groups_heavy"]))
    figures = measure(CASES / "upper_groups_heavy.spice")

    # Compare with binary multiples
    # A row against binary values would take multiples of the lowest weight.
    def binary(weights, unit):
        return max(abs(weight - 2**bit * weights[0]) / (unit / 32) for bit, weight in enumerate(weights))

    measured_binary = binary([figures[name] for name in WEIGHTS], figures["unit_ff"])
    expected_binary = binary(expected["weights"], expected["unit_ff"])
    report(f"upper_groups_heavy at tt: {figure} {figures[figure]:.6g} against {expected[figure]:.6g}"
           f" (carry at bit 9 {expected['carries'][9]:+.6g} by hand), binary deviation {measured_binary:.6g}"
           f" against {expected_binary:.6g}, limit {limit}")
    assert measured_binary == pytest.approx(expected_binary, abs=BINARY_RESOLUTION)
    assert expected_binary <= limit
    assert figures[figure] == pytest.approx(expected[figure], abs=AGREEMENT[figure])
    assert figures[figure] > limit


# Refuse broken netlists

@pytest.mark.parametrize("case", ["absent", *cdac_cases.GARBLED])
def test_refused(case, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(BENCH, CASES / f"{case}.spice", figures=FIGURES)
    report(f"{case}: {str(refusal.value)[:100]}")


# Check extracted lower weights

def test_extracted_lower_weights(extracted, report):
    figures = measure(extracted)
    unit = figures["unit_ff"]
    parasitic = figures["midx_parasitic_units"] * unit
    least = unit * unit / (unit + 31 * unit + parasitic)
    report(f"extracted at tt: unit_ff {unit:.6g}, midx_parasitic_units {figures['midx_parasitic_units']:.6g},"
           f" weight_error_lsb {figures['weight_error_lsb']:.6g},"
           f" midx_topx_signed_ff {figures['midx_topx_signed_ff']:.6g}")
    hands = {WEIGHTS[bit]: 2**bit * least for bit in range(5)}
    for name, hand in hands.items():
        report(f"{name} {figures[name]:.6g} against {hand:.6g} ({figures[name] / hand - 1:+.2%})")
    for name, hand in hands.items():
        assert figures[name] == pytest.approx(hand, rel=HAND_TOLERANCE), name


# Solve the extracted netlist

def test_extracted_second_calculation(extracted, report):
    capacitance = capacitance_of(extracted)
    nodes = {node for pair in capacitance for node in pair}
    assert nodes <= {*cdac_cases.PORTS, "0"}, f"floating nodes besides mid: {nodes - {*cdac_cases.PORTS, '0'}}"
    expected = solve(capacitance)
    figures = measure(extracted)
    for bit in reversed(BITS):
        report(f"weight{bit}_ff {figures[WEIGHTS[bit]]:.6g} against {expected['weights'][bit]:.6g}")
    report(f"midx_parasitic_units {figures['midx_parasitic_units']:.6g} against {expected['midx_parasitic_units']:.6g},"
           f" midx_topx_signed_ff {figures['midx_topx_signed_ff']:.6g} against {expected['midx_topx_signed_ff']:.6g},"
           f" weight_error_lsb {figures['weight_error_lsb']:.6g} against {expected['weight_error_lsb']:.6g}")
    for bit in BITS:
        assert figures[WEIGHTS[bit]] == pytest.approx(expected["weights"][bit], rel=SECOND["weights"]), WEIGHTS[bit]
    for name in ("midx_parasitic_units", "midx_topx_signed_ff"):
        assert figures[name] == pytest.approx(expected[name], abs=SECOND[name]), name


# Check the schematic unit

@pytest.mark.parametrize("corner", KIT)
def test_schematic(corner, report):
    width, length = map(float, re.search(r"W=(\S+) L=(\S+)", SCHEMATIC.read_text()).groups())
    formula = kit_unit(width, length, corner)
    figures = measure(SCHEMATIC, corner)
    report(f"schematic at {corner}: unit_ff {figures['unit_ff']:.6g} against {formula:.6g}"
           f" ({figures['unit_ff'] / formula - 1:+.3%}), weight_error_lsb {figures['weight_error_lsb']:.3g}")
    assert figures["unit_ff"] == pytest.approx(formula, rel=SCHEMATIC_UNIT)
    assert figures["weight_error_lsb"] < SCHEMATIC_ERROR
