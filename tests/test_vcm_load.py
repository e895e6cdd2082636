# Tests of the vcm load bench

import subprocess
from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "benches" / "vcm_load.tcl"
POWER = ROOT / "benches" / "power.sp"
CORE = ROOT / "build" / "netlist" / "cdc_core.spice"
FIGURES = ("return_charge_fc", "sampling_current_na", "peak_delivered_ma", "peak_sunk_ma",
           "capacitance_s1_closed_pf", "capacitance_s1_open_pf")

# Take the kit's tt unit, ca (10.8 um + dw)^2 with 2.00 fF/um2 and 0.150 um
UNIT_TT_PF = 2.00e-3 * (10.8 + 0.150) ** 2

# Bound the agreement of the closed capacitance with the arrays alone
# Each top plate carries 31 units and Cs in series with the lower 31; the reset gates, the comparator
# and the wiring add a little on the schematic.
CLOSED_AGREEMENT = 0.03
OPEN_MAX_PF = 0.1


def generate(source, target):
    return subprocess.run(["tclsh", str(GENERATOR), str(source), str(target)], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def variant(tmp_path_factory):
    path = tmp_path_factory.mktemp("load") / "vcm_load.sp"
    done = generate(POWER, path)
    assert done.returncode == 0, done.stderr
    return path


# Keep the power bench's circuit, at full scale, with the stepped vcm

def test_variant_follows_bench(variant, report):
    text = variant.read_text()
    timing = POWER.read_text().split("* Decide the code in advance\n")[1].split(".control\n")[0]
    report(f"{len(text.splitlines())} lines")
    assert timing in text
    assert ".param cx=6p\n" in text and "Vcm vcm 0 0.9\n" not in text
    assert text.count("Vcm vcm 0 pwl(") == 1


# Measure the schematic at tt against the arrays' capacitance by hand

def test_schematic_at_tt(variant, tmp_path, report):
    figures = spice.run(variant, CORE, "tt", FIGURES)
    hand = 2 * (31 + 31 / 32) * UNIT_TT_PF
    report(", ".join(f"{name} {figures[name]:.4g}" for name in FIGURES) + f"; closed by hand {hand:.4g} pF")
    assert figures["capacitance_s1_closed_pf"] == pytest.approx(hand, rel=CLOSED_AGREEMENT)
    assert 0 <= figures["capacitance_s1_open_pf"] < OPEN_MAX_PF
    assert figures["peak_delivered_ma"] > 0 > figures["peak_sunk_ma"]


# Refuse another deck, a missing deck and a wrong call

@pytest.mark.parametrize("source", [ROOT / "benches" / "carry.sp", ROOT / "benches" / "absent.sp"],
                         ids=["carry", "absent"])
def test_generator_refuses(source, tmp_path, report):
    done = generate(source, tmp_path / "out.sp")
    report(f"{source.name}: {done.stderr.strip()[:100]}")
    assert done.returncode != 0
    assert "vcm_load: error:" in done.stderr
    assert not (tmp_path / "out.sp").exists()


def test_generator_needs_two_paths(report):
    done = subprocess.run(["tclsh", str(GENERATOR), str(POWER)], cwd=ROOT, capture_output=True, text=True)
    report(done.stderr.strip()[:100])
    assert done.returncode != 0 and "usage" in done.stderr


def test_missing_netlist(variant, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(variant, spice.cells(tmp_path, tmp_path / "absent.spice"), "tt", FIGURES)
    report(f"absent: {str(refusal.value)[:100]}")
