# Tests of the comparator benches

import math
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import minimize
from scipy.stats import norm

import spice
from cases.comparator import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
OFFSET_BENCH = BENCHES / "comparator_offset.sp"
SCURVE_BENCH = BENCHES / "comparator_scurve.sp"
NETLISTS = ROOT / "build" / "netlist"
SCHEMATIC = (NETLISTS / "comparator.spice", NETLISTS / "comparator_stage.spice")
CASES = ROOT / "tests" / "cases" / "comparator"
CORNERS = tuple(spice.CORNERS)
CONFIG = ROOT / "signoff" / "cdc.toml"

FIGURES = (
    "offset_mv", "decision_ns", "decision_outp_ns", "decision_outn_ns", "integration_ns",
    "stage_bias_v", "noise_uv", "energy_pj", "energy_outp_pj", "energy_outn_pj",
)
REPORTED = ("offset_mv", "decision_ns", "integration_ns", "noise_uv", "energy_pj")
RAMP_FIGURES = ("ramp_offset_mv", "ramp_first_mv", "ramp_last_mv", "ramp_rises", "ramp_falls")
LEVELS = 9
SCURVE_FIGURES = ("offset_mv", "sigma_mv", "centre_mv", "decisions") + tuple(
    f"{name}_{level}" for level in range(LEVELS) for name in ("level_mv", "outp_count")
)
PER_LEVEL = 80

# The search halves +/-40 mV 12 times
SEARCH_RESOLUTION_MV = 80 / 2 ** 12

# A mismatch sample whose offset is well away from zero on the schematic (-2.24 mV)
RAMP_SEED = 9
RAMP_AGREEMENT_MV = 0.5
RAMP_SAMPLE_AWAY_MV = 0.5

# The hand formula for the noise, and how far the bench may stray from it
BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
NOISE_FACTOR = 1.5

# The S-curve's planted noise and the recovery the review asks for
PLANTED_SIGMA_MV = 1.0
SCURVE_AGREEMENT = 0.2
FIT_AGREEMENT = 0.05

# A planted offset moves the searched offset by itself, to within a few steps of the search
PLANTED_AGREEMENT_MV = 0.1

# A slow latch side must stand out of the decision times, and its load out of the energies
SLOW_MARGIN_NS = 0.2
SLOW_MARGIN_PJ = 0.1

GM_REFERENCE = """* Transconductance of one input device of comparator_stage, drains held at the bench's bias
Vdd vdd 0 {{vdd}}
Vcm cm 0 {{vdd/2}}
Vdiff diff 0 0
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5
Xstage inp inn vdd p q 0 comparator_stage
Vbias bias 0 {bias}
Vp bias p 0
Vq bias q 0

.control
dc vdiff -0.5m 0.5m 0.5m

* Take d(I_p - I_q)/dV_id at V_id = 0, in mS
let unbalance = i(vp) - i(vq)
let gm_ms = (unbalance[2] - unbalance[0]) / 1m * 1000
echo gm_ms = $&gm_ms
.endc
.end
"""


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return spice.cells(tmp_path_factory.mktemp("comparator"), *SCHEMATIC)


# Run the offset bench on the schematic once at each corner

RUNS = {}


def bench_at(schematic, corner):
    if corner not in RUNS:
        start = time.monotonic()
        figures = spice.run(OFFSET_BENCH, schematic, corner, FIGURES)
        RUNS[corner] = figures, time.monotonic() - start
    return RUNS[corner]


def summary(figures, names=REPORTED):
    return ", ".join(f"{name} {figures[name]:.6g}" for name in names)


# Fit a probit to the counts by maximum likelihood

def probit(levels, counts, totals):
    levels, counts, totals = map(np.asarray, (levels, counts, totals))

    def unlikely(guess):
        chance = np.clip(norm.cdf((levels - guess[0]) / math.exp(guess[1])), 1e-12, 1 - 1e-12)
        return -np.sum(counts * np.log(chance) + (totals - counts) * np.log(1 - chance))

    start = (float(np.mean(levels)), math.log(float(np.ptp(levels)) / 4))
    found = minimize(unlikely, start, method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12})
    assert found.success, found.message
    return math.exp(found.x[1]), found.x[0]


# Keep the cases equal to what the generator makes from the schematic and the benches

def test_cases_are_current(report):
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    report(f"{len(made)} cases, stale: {', '.join(stale) or 'none'}")
    assert not stale, "run python3 tests/cases/comparator/make_cases.py"


# Run the bench at each corner and keep the worse of the two signs

@pytest.mark.parametrize("corner", CORNERS)
def test_bench(corner, schematic, report):
    figures, seconds = bench_at(schematic, corner)
    report(f"schematic at {corner}: {summary(figures)}, in {seconds:.1f} s")
    assert figures["decision_ns"] == max(figures["decision_outp_ns"], figures["decision_outn_ns"])
    assert figures["energy_pj"] == max(figures["energy_outp_pj"], figures["energy_outn_pj"])
    assert figures["integration_ns"] > 0
    assert figures["noise_uv"] > 0
    assert abs(figures["offset_mv"]) < 40


# The search and a slow ramp of the same mismatch sample, in one session

def test_offset_against_ramp(tmp_path, report):
    figures = spice.run(
        CASES / "offset_ramp.sp", spice.cells(tmp_path, *SCHEMATIC), "tt", FIGURES + RAMP_FIGURES, seed=RAMP_SEED
    )
    searched = figures["offset_mv"]
    ramp = figures["ramp_offset_mv"]
    report(f"seed {RAMP_SEED} at tt: searched {searched:.4f} mV, ramp {ramp:.4f} mV "
           f"(first rise {figures['ramp_first_mv']:.4f}, last {figures['ramp_last_mv']:.4f}, "
           f"{figures['ramp_rises']:g} rises and {figures['ramp_falls']:g} falls)")
    assert abs(searched) > RAMP_SAMPLE_AWAY_MV
    assert figures["ramp_rises"] >= 1
    assert figures["ramp_falls"] == figures["ramp_rises"] - 1
    assert figures["ramp_last_mv"] - figures["ramp_first_mv"] <= RAMP_AGREEMENT_MV
    assert searched == pytest.approx(ramp, abs=RAMP_AGREEMENT_MV)


# Plant offsets just inside the search range, which the bench must find

@pytest.mark.parametrize("case, planted", [("offset_plus39", 39), ("offset_minus39", -39)])
def test_offset_inside_range(case, planted, report):
    figures = spice.run(OFFSET_BENCH, CASES / f"{case}.spice", "tt", FIGURES)
    report(f"{case} at tt: offset_mv {figures['offset_mv']:.6g} against {planted} planted")
    assert figures["offset_mv"] == pytest.approx(planted, abs=PLANTED_AGREEMENT_MV)


# Judge planted offsets just past and just inside the row systematic_offset, both signs

def systematic_limits():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    row = next(row for row in rows if row["name"] == "systematic_offset")
    assert "samples" not in row
    return row["min"], row["max"]


@pytest.mark.parametrize("case, planted, inside", [
    ("offset_plus_past", 1.29, False), ("offset_plus_inside", 1.21, True),
    ("offset_minus_past", -1.29, False), ("offset_minus_inside", -1.21, True),
])
def test_systematic_offset_limit(case, planted, inside, report):
    low, high = systematic_limits()
    figures = spice.run(OFFSET_BENCH, CASES / f"{case}.spice", "tt", FIGURES)
    held = low <= figures["offset_mv"] <= high
    report(f"{case} at tt: offset_mv {figures['offset_mv']:.6g} against {planted} planted, "
           f"row from {low} to {high} mV {'holds' if held else 'fails'}")
    assert figures["offset_mv"] == pytest.approx(planted, abs=SEARCH_RESOLUTION_MV)
    assert held == inside


# A transition that can't be found voids the run: offsets just past the range, a pair whose gates
# are tied, an output that is stuck

@pytest.mark.parametrize("case", ["offset_plus41", "offset_minus41", "gates_tied", "outp_stuck"])
def test_no_transition(case, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(OFFSET_BENCH, CASES / f"{case}.spice", "tt", FIGURES)
    report(f"{case}: {str(refusal.value)[:100]}")
    assert "no_transition_found" in str(refusal.value)


# Slow one latch side, then the other: the worse sign must be kept in both orders

@pytest.mark.parametrize("case, slow", [("slow_xb", "outp"), ("slow_yb", "outn")])
def test_worse_sign(case, slow, report):
    figures = spice.run(OFFSET_BENCH, CASES / f"{case}.spice", "tt", FIGURES)
    fast = "outn" if slow == "outp" else "outp"
    report(f"{case} at tt: decision {figures['decision_outp_ns']:.4g} ns for outp, "
           f"{figures['decision_outn_ns']:.4g} ns for outn, kept {figures['decision_ns']:.4g} ns; "
           f"energy {figures['energy_outp_pj']:.4g} and {figures['energy_outn_pj']:.4g} pJ, "
           f"kept {figures['energy_pj']:.4g} pJ")
    assert figures[f"decision_{slow}_ns"] > figures[f"decision_{fast}_ns"] + SLOW_MARGIN_NS
    assert figures["decision_ns"] == figures[f"decision_{slow}_ns"]
    assert figures[f"energy_{slow}_pj"] > figures[f"energy_{fast}_pj"] + SLOW_MARGIN_PJ
    assert figures["energy_pj"] == figures[f"energy_{slow}_pj"]


# Compare the noise with the StrongARM hand formula at tt:
# v_n^2 = 4 k T gamma / (g_m T_int), g_m of one input device at the bench's drain bias.
# The kit's noise of the L = 0.5 um input devices in saturation (BSIM4, tnoimod = 1) is about
# 2.5 times 4 k T (2/3) g_m, 92 percent of it thermal, so the bench reads about 1.6 times the formula.
@pytest.mark.xfail(strict=True, reason="listed miss: the kit's noise of the L = 0.5 um input pair is about "
                   "2.5 times 4 k T (2/3) g_m, so noise_uv is 1.59 times the hand formula at tt")
def test_noise_against_hand_formula(schematic, tmp_path, report):
    figures, _ = bench_at(schematic, "tt")
    deck = tmp_path / "gm.sp"
    deck.write_text(GM_REFERENCE.format(bias=figures["stage_bias_v"]))
    gm = spice.run(deck, schematic, "tt", ("gm_ms",))["gm_ms"] * 1e-3
    kelvin = spice.CORNERS["tt"]["temp"] + 273.15
    window = figures["integration_ns"] * 1e-9
    hand_uv = math.sqrt(4 * BOLTZMANN * kelvin * GAMMA / (gm * window)) * 1e6
    ratio = figures["noise_uv"] / hand_uv
    report(f"schematic at tt: noise_uv {figures['noise_uv']:.4g} against {hand_uv:.4g} by hand "
           f"(g_m {gm * 1e3:.4g} mS at {figures['stage_bias_v']:.4g} V, T_int {window * 1e9:.4g} ns), "
           f"ratio {ratio:.3f}, gamma to match {GAMMA * ratio ** 2:.3f}")
    assert 1 / NOISE_FACTOR <= ratio <= NOISE_FACTOR


# Recover the planted 1 mV rms from the S-curve, and the bench's fit from the counts by maximum likelihood

def test_scurve_recovers_planted_sigma(tmp_path, report):
    figures = spice.run(SCURVE_BENCH, spice.cells(tmp_path, *SCHEMATIC), "tt", SCURVE_FIGURES)
    levels = [figures[f"level_mv_{level}"] for level in range(LEVELS)]
    counts = [figures[f"outp_count_{level}"] for level in range(LEVELS)]
    sigma, centre = probit(levels, counts, [PER_LEVEL] * LEVELS)
    report(f"schematic at tt: sigma_mv {figures['sigma_mv']:.4g} against {PLANTED_SIGMA_MV} planted, "
           f"centre_mv {figures['centre_mv']:.4g} about offset_mv {figures['offset_mv']:.4g}; "
           f"maximum likelihood {sigma:.4g} and {centre:.4g}; counts {' '.join(f'{count:g}' for count in counts)}")
    assert figures["decisions"] == LEVELS * PER_LEVEL
    assert figures["sigma_mv"] == pytest.approx(PLANTED_SIGMA_MV, rel=SCURVE_AGREEMENT)
    assert figures["sigma_mv"] == pytest.approx(sigma, rel=FIT_AGREEMENT)
    assert figures["centre_mv"] == pytest.approx(centre, abs=FIT_AGREEMENT * PLANTED_SIGMA_MV)


# With no planted noise there is no spread, and the fit must fail rather than report zero

def test_scurve_zero_sigma(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(CASES / "scurve_zero_sigma.sp", spice.cells(tmp_path, *SCHEMATIC), "tt", ("sigma_mv",))
    report(f"scurve_zero_sigma: {str(refusal.value)[:100]}")
    assert "no_spread_to_fit" in str(refusal.value)


# The fit's rule of two levels between none and all, just inside and just past it

def test_fit_two_levels(tmp_path, report):
    figures = spice.run(CASES / "fit_two_levels.sp", spice.cells(tmp_path), "tt", ("sigma_mv", "centre_mv"))
    # Two points fix the probit: z = (level - centre) / sigma through (-0.5, 20/80) and (0, 60/80)
    low, high = norm.ppf(20 / 80), norm.ppf(60 / 80)
    sigma = 0.5 / (high - low)
    centre = -0.5 - low * sigma
    report(f"fit_two_levels: sigma_mv {figures['sigma_mv']:.6g} against {sigma:.6g}, "
           f"centre_mv {figures['centre_mv']:.6g} against {centre:.6g}")
    assert figures["sigma_mv"] == pytest.approx(sigma, rel=1e-3)
    assert figures["centre_mv"] == pytest.approx(centre, abs=1e-3)


def test_fit_one_level(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(CASES / "fit_one_level.sp", spice.cells(tmp_path), "tt", ("sigma_mv",))
    report(f"fit_one_level: {str(refusal.value)[:100]}")
    assert "no_spread_to_fit" in str(refusal.value)


# Refuse a missing netlist and a garbled figure

@pytest.mark.parametrize("bench", [OFFSET_BENCH, SCURVE_BENCH], ids=["offset", "scurve"])
def test_missing_netlist(bench, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(bench, spice.cells(tmp_path, CASES / "absent.spice"), "tt", ())
    report(f"{bench.name}: {str(refusal.value)[:100]}")


def test_garbled_figure(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(CASES / "garbled_offset.sp", spice.cells(tmp_path, *SCHEMATIC), "tt", ("offset_mv",))
    report(f"garbled_offset: {str(refusal.value)[:100]}")
    assert "not a number" in str(refusal.value)
