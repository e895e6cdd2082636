# Tests of the buffer's kick bench

from pathlib import Path

import pytest

import spice
from cases.vbuf_kick import make_cases

ROOT = Path(__file__).resolve().parents[1]
KICK = ROOT / "benches" / "vbuf_kick.sp"
CONVERT = ROOT / "benches" / "convert.sp"
NETLISTS = ROOT / "build" / "netlist"
CASES = make_cases.HERE
FIGURES = ("code", "error_lsb", "supply_ua", "lsb_mv")


# Run a bench at tt, with its sensor set to cx

def run(folder, bench, netlists, figures, cx=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = bench.read_text()
    if cx is not None:
        lines = [line for line in text.splitlines() if line.startswith(".param cx=")]
        assert len(lines) == 1, f"{bench.name} holds {len(lines)} lines .param cx="
        text = text.replace(lines[0], f".param cx={cx}")
    deck = folder / bench.name
    deck.write_text(text)
    return spice.run(deck, spice.cells(folder, *netlists), "tt", figures)


# Keep the cases equal to their generator

def test_cases_are_current():
    made = make_cases.cases()
    stale = [name for name, text in made.items() if (CASES / name).read_text() != text]
    assert not stale, "run python3 tests/cases/vbuf_kick/make_cases.py"


# Check the bench's arithmetic on stand-ins

@pytest.mark.parametrize("case", list(make_cases.BUFFERS))
def test_planted_error_and_supply(case, tmp_path, report):
    planted = make_cases.BUFFERS[case]
    figures = run(tmp_path, KICK, [CASES / f"{case}.spice", CASES / "core_keep.spice"], FIGURES)
    supply = (make_cases.CORE_VDD + make_cases.CORE_VREF + make_cases.BIAS + planted["current"]) * 1e6
    report(f"{case}: error {figures['error_lsb']:.4f} LSB against {planted['step_lsb']}, "
           f"supply {figures['supply_ua']:.4f} uA against {supply:.4f}, LSB {figures['lsb_mv']:.5f} mV "
           f"against {make_cases.LSB * 1e3:.5f} by hand, code {figures['code']:.0f}")
    assert figures["lsb_mv"] == pytest.approx(make_cases.LSB * 1e3, rel=1e-4)
    assert figures["error_lsb"] == pytest.approx(planted["step_lsb"], abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(supply, abs=1e-3)
    assert figures["code"] == 1023


def test_dropped_trials_give_code_zero(tmp_path, report):
    figures = run(tmp_path, KICK, [CASES / "step_inside.spice", CASES / "core_drop.spice"], FIGURES)
    report(f"core_drop: code {figures['code']:.0f}")
    assert figures["code"] == 0


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bench_refuses(case, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refused:
        run(tmp_path, KICK, [CASES / f"{case}.spice", CASES / "core_keep.spice"], FIGURES)
    report(f"{case}: refused, {str(refused.value)[:120]}")


# Compare the code through each buffer with the ideal source's
# The conversion bench does not hold a buffer, so each sensor's ideal code is run once.

DECKS = {"vbuf": KICK, "vbuf_fc": ROOT / "build" / "benches" / "vbuf_fc" / "vbuf_kick.sp"}


@pytest.fixture(scope="module")
def ideal_codes(tmp_path_factory):
    codes = {}

    def code(cx):
        if cx not in codes:
            folder = tmp_path_factory.mktemp(f"convert_{cx}")
            codes[cx] = run(folder, CONVERT, [NETLISTS / "cdc_core.spice"], ("code",), cx)["code"]
        return codes[cx]
    return code


# List the miss at 6 pF
# On the schematics at tt, 6 pF lies about 0.013 LSB above the 868 to 869 transition of the
# conversion bench with the ideal source, and each buffer's kick error of -0.07 to -0.10 LSB
# takes the code to 868.
EDGE = pytest.mark.xfail(strict=True, reason="6 pF lies 0.013 LSB above the ideal source's 868 to 869 transition, "
                         "inside the buffers' kick error of -0.07 to -0.10 LSB, so both give 868 against 869")


@pytest.mark.parametrize("cx", [pytest.param("6p", marks=EDGE), "3p"])
@pytest.mark.parametrize("buffer", sorted(DECKS))
def test_code_against_ideal_source(buffer, cx, ideal_codes, tmp_path, report):
    report(f"running the kick bench of {buffer} and the conversion bench at {cx} on the schematics")
    kick = run(tmp_path, DECKS[buffer], [NETLISTS / f"{buffer}.spice", NETLISTS / "cdc_core.spice"], FIGURES, cx)
    ideal = ideal_codes(cx)
    report(f"{buffer} at {cx}: kick bench code {kick['code']:.0f} with error {kick['error_lsb']:.3f} LSB, "
           f"conversion bench {ideal:.0f}")
    assert kick["code"] == ideal
