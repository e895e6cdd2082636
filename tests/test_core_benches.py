# Tests of the converter core's settle and power benches

import sys
import time
import tomllib
from pathlib import Path

import pytest

import spice
from cases.core import make_cases

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import sizing  # noqa: E402

SETTLE = ROOT / "benches" / "settle.sp"
POWER = ROOT / "benches" / "power.sp"
CASES = make_cases.FOLDER
CELLS = tuple(ROOT / "build" / "netlist" / f"{cell}.spice" for cell in make_cases.CELLS)
SPECS = (ROOT / "signoff" / "cdc.limits.toml", ROOT / "signoff" / "cdc.toml")
CORNERS = tuple(spice.CORNERS)

POINTS = {"at_3pf": 3e-12, "at_transition": None, "at_6pf": 6e-12}
ERRORS = tuple(f"{bit}_error_{point}_lsb" for point in POINTS for bit in ("msb", "bit4"))
RESIDUES = ("residue_after_1023_lsb", "residue_after_0_lsb")
EXCURSIONS = tuple(f"{node}_{side}_v" for node in ("topx", "topy", "cxp", "cxn") for side in ("above_vdd", "below_vss"))
SETTLE_FIGURES = (
    "transition_pf", *(f"lsb_{point}_mv" for point in POINTS), *ERRORS, *RESIDUES, *EXCURSIONS,
    "rail_excursion_v", "drift_v_per_bit", "error_lsb",
)
POWER_FIGURES = ("code", "vdd_ua", "vref_ua", "vcm_ua", "supply_ua")

# Take the study's pins and unit
PIN = 1e-12
SIDE = 10.8
SENSOR = 3e-12
PERIOD = 100e-6
BITS = 10

# The comparator's energy per decision at tt, from its bench on the extracted cell as the user
# guide's table of comparator figures records it. It was taken at 1.25 mV of input, so it runs high
# for the larger inputs of a conversion.
COMPARATOR_PJ = 1.65

# The drivers' own switching is left out of the hand figure. On the reference case with both arrays
# taken out, in a run outside the tests, the bench drew 0.21 pC a conversion from vref, half a percent
# of the array's charge. The charge balance also lets each step settle before the next, which draws
# 13 percent less from vref than the bench's simultaneous steps.
HAND_TOLERANCE = 0.2

# The study's network, switched as the bench switches, leaves out only the drivers and the parasitics
STEPS_TOLERANCE = 0.02

# The bench's LSB against the study's with 0.3 pF on each top plate, which the reference case lacks
LSB_TOLERANCE = 0.03

# The planted leak against charge on the differential load, with topx at VCM
LEAK_OHMS = make_cases.CASES["topx_leak"][1]["leak"]
LEAK_TOLERANCE = 0.02
LEAKAGE_SHARE_LSB = 0.1
VCM = 0.9


# Read a row's limit

def limit(name):
    rows = [row for path in SPECS for row in tomllib.loads(path.read_text()).get("spec", [])]
    return next(row["max"] for row in rows if row["name"] == name)


SETTLING = limit("settling")
EXCURSION = limit("return_excursion")


# Run each bench once

RUNS = {}


def bench_at(bench, case, corner, folder):
    key = bench.name, case, corner
    if key not in RUNS:
        place = folder / f"{bench.stem}_{case}_{corner}"
        place.mkdir()
        cells = spice.cells(place, CASES / f"{case}.spice", *CELLS)
        start = time.monotonic()
        figures = spice.run(bench, cells, corner, SETTLE_FIGURES if bench == SETTLE else POWER_FIGURES)
        RUNS[key] = figures, time.monotonic() - start
    return RUNS[key]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("core")


def settle(case, folder, corner="tt"):
    return bench_at(SETTLE, case, corner, folder)


def power(case, folder, corner="tt"):
    return bench_at(POWER, case, corner, folder)


def worst(figures):
    return max(figures[name] for name in (*ERRORS, *RESIDUES))


# Check the cases are current

def test_cases_are_current(report):
    made = make_cases.cases()
    stale = [name for name, text in made.items() if not (CASES / name).exists() or (CASES / name).read_text() != text]
    report(f"{len(made)} cases, stale: {', '.join(stale) or 'none'}")
    assert not stale, "run python3 tests/cases/core/make_cases.py"


# Pass the reference core

@pytest.mark.parametrize("corner", CORNERS)
def test_settle_reference(corner, folder, report):
    figures, seconds = settle("reference", folder, corner)
    report(f"reference at {corner}: worst error {worst(figures):.4f} LSB, rail_excursion_v "
           f"{figures['rail_excursion_v']:.4f}, drift_v_per_bit {figures['drift_v_per_bit']:.3g}, in {seconds:.1f} s")
    assert worst(figures) <= SETTLING
    assert figures["rail_excursion_v"] <= EXCURSION

    # Check the printed worst
    assert figures["rail_excursion_v"] == max(figures[name] for name in EXCURSIONS)
    assert figures["error_lsb"] == figures[RESIDUES[-1]]


# Compare with the study

def test_settle_against_study(folder, report):
    figures, _ = settle("reference", folder)
    unit = sizing.unit_capacitance(SIDE, "tt")
    transition = 16 * unit - 2 * PIN / 4
    report(f"reference at tt: transition_pf {figures['transition_pf']:.5f} against {transition * 1e12:.5f}")
    assert figures["transition_pf"] == pytest.approx(transition * 1e12, rel=1e-5)
    for point, sensor in POINTS.items():
        hand = sizing.lsb_voltage(unit, sensor or transition, sizing.CORNERS["tt"].vdd) * 1e3
        measured = figures[f"lsb_{point}_mv"]
        report(f"lsb_{point}_mv {measured:.4f} against {hand:.4f} by the study")
        assert measured == pytest.approx(hand, rel=LSB_TOLERANCE)


# Plant a slow s2

def test_settle_past_limit(folder, report):
    figures, seconds = settle("s2_slow_past_limit", folder)
    report(f"s2_slow_past_limit at tt: worst error {worst(figures):.4f} LSB against {SETTLING}, in {seconds:.1f} s")
    assert worst(figures) > SETTLING


def test_settle_inside_limit(folder, report):
    figures, seconds = settle("s2_slow_inside_limit", folder)
    reference, _ = settle("reference", folder)
    report(f"s2_slow_inside_limit at tt: worst error {worst(figures):.4f} LSB against {SETTLING}, "
           f"reference {worst(reference):.4f}, in {seconds:.1f} s")
    assert worst(reference) < worst(figures) <= SETTLING


# Pick the worse side

@pytest.mark.parametrize("case, worse, better", [
    ("reset_slow_topx", "topx_above_vdd_v", "topy_below_vss_v"),
    ("reset_slow_topy", "topy_below_vss_v", "topx_above_vdd_v"),
])
def test_excursion_worst_side(case, worse, better, folder, report):
    figures, seconds = settle(case, folder)
    report(f"{case} at tt: rail_excursion_v {figures['rail_excursion_v']:.4f}, {worse} {figures[worse]:.4f}, "
           f"{better} {figures[better]:.4f}, in {seconds:.1f} s")
    assert figures[worse] > figures[better]
    assert figures["rail_excursion_v"] == figures[worse]
    assert figures["rail_excursion_v"] > EXCURSION


# Recover a planted leak

def test_drift_against_planted_leak(folder, report):
    figures, seconds = settle("topx_leak", folder)
    vref = sizing.CORNERS["tt"].vdd
    charge_lsb = 2 * sizing.unit_capacitance(SIDE, "tt") / sizing.LSB_PER_UNIT * vref
    lsb = figures["lsb_at_transition_mv"] * 1e-3
    hand = (vref - VCM) / LEAK_OHMS * 1e-6 * lsb / charge_lsb
    share = figures["drift_v_per_bit"] * BITS / lsb
    report(f"topx_leak at tt: drift_v_per_bit {figures['drift_v_per_bit']:.4g} against {hand:.4g} by hand, "
           f"{share:.4f} LSB over ten bits, in {seconds:.1f} s")
    assert figures["drift_v_per_bit"] == pytest.approx(hand, rel=LEAK_TOLERANCE)
    assert share > LEAKAGE_SHARE_LSB


# Refuse broken inputs

def test_dac_that_does_not_move(folder, report):
    with pytest.raises(spice.SpiceError) as refusal:
        settle("bit4_open", folder)
    report(f"bit4_open: {str(refusal.value)[:100]}")
    assert "lsb_out_of_range" in str(refusal.value)


@pytest.mark.parametrize("bench", [SETTLE, POWER], ids=["settle", "power"])
def test_missing_netlist(bench, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(bench, spice.cells(tmp_path, CASES / "absent.spice", *CELLS), "tt", ())
    report(f"{bench.name}: {str(refusal.value)[:100]}")


def test_garbled_figure(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(CASES / "garbled_settle.sp", spice.cells(tmp_path, CASES / "reference.spice", *CELLS), "tt",
                  ("error_lsb",))
    report(f"garbled_settle: {str(refusal.value)[:100]}")
    assert "not a number" in str(refusal.value)


# Match the study's codes

@pytest.mark.parametrize("corner", CORNERS)
def test_power_reference(corner, folder, report):
    figures, seconds = power("reference", folder, corner)
    unit = sizing.unit_capacitance(SIDE, corner)
    code = sizing.ideal_code(SENSOR, 1.0, unit, PIN, PIN)
    report(f"reference at {corner}: code {figures['code']:.0f} against {code}, supply_ua {figures['supply_ua']:.4f} "
           f"(vdd {figures['vdd_ua']:.4f}, vref {figures['vref_ua']:.4f}, vcm {figures['vcm_ua']:.4f}), "
           f"in {seconds:.1f} s")
    assert figures["code"] == code
    total = figures["vdd_ua"] + figures["vref_ua"] + figures["vcm_ua"]
    assert figures["supply_ua"] == pytest.approx(total, rel=1e-5)


# Compare with the charge balance

def test_power_against_charge_balance(folder, report):
    figures, _ = power("reference", folder)
    vdd = sizing.CORNERS["tt"].vdd
    _, from_vref, from_vcm = sizing.charge_balance(SENSOR, "tt")
    comparator = BITS * COMPARATOR_PJ * 1e-12 / vdd
    hand = (from_vref + from_vcm + comparator) / PERIOD * 1e6
    report(f"reference at tt: supply_ua {figures['supply_ua']:.4f} against {hand:.4f} by hand "
           f"({from_vref * 1e12:.2f} pC from vref, {comparator * 1e12:.2f} pC for the comparator)")
    assert figures["supply_ua"] == pytest.approx(hand, rel=HAND_TOLERANCE)


# Switch the network alike

def simultaneous_charge(corner, periods=3):
    """Charge from vref in the last period, with s2 and the MSB switched together and each rejected
    bit switched back as the next is tried."""
    unit = sizing.unit_capacitance(SIDE, corner)
    core = sizing.Core(unit, SENSOR, sizing.CORNERS[corner].vdd)
    groups = sizing.bit_groups()
    code = sizing.ideal_code(SENSOR, 1.0, unit, PIN, PIN)

    def drive(bit, on):
        group = groups[BITS - 1 - bit]
        core.bottoms |= {f"bx{group}": "vss" if on else "vref", f"by{group}": "vref" if on else "vss"}

    for _ in range(periods):
        core.sample()
        core.shorts = core.SENSOR
        rejected = None
        for bit in range(BITS - 1, -1, -1):
            if rejected is not None:
                drive(rejected, False)
            drive(bit, True)
            core.step()
            rejected = None if code >> bit & 1 else bit
    return core.totals["vref"]


def test_vref_against_simultaneous_steps(folder, report):
    figures, _ = power("reference", folder)
    hand = simultaneous_charge("tt") / PERIOD * 1e6
    _, sequential, _ = sizing.charge_balance(SENSOR, "tt")
    report(f"reference at tt: vref_ua {figures['vref_ua']:.4f} against {hand:.4f} with simultaneous steps, "
           f"{sequential / PERIOD * 1e6:.4f} with each step settled first")
    assert figures["vref_ua"] == pytest.approx(hand, rel=STEPS_TOLERANCE)
