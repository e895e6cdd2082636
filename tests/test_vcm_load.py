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


# Compare the conductance bench with the real part of an AC admittance at ff
# At 10 mHz the core's 16 pF add under 1 pS, so the real part is the conductance alone.

CONDUCTANCE = ROOT / "benches" / "vcm_conductance.sp"
ADMITTANCE = """* Admittance of the core at rest on vcm, s1 high
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vhigh high 0 {vdd}
Vcm vcm 0 dc 0.9 ac 1
Xcore vdd vss vref vcm cxp cxn high 0 0 0 0 0 0 0 0 0 0 0 0 outp outn cdc_core
Cpp cxp vss 1p
Cpn cxn vss 1p
Cx cxp cxn 6p
.option rshunt=1e12
.control
ac lin 1 0.01 0.01
let admittance_ns = -real(i(vcm)) * 1e9
echo admittance_ns = $&admittance_ns
.endc
.end
"""


def test_conductance_against_admittance(tmp_path, report):
    figures = spice.run(CONDUCTANCE, CORE, "ff", ("conductance_s1_closed_ns", "current_s1_closed_na",
                                                  "conductance_s1_open_ns"))
    deck = tmp_path / "admittance.sp"
    deck.write_text(ADMITTANCE)
    admittance = spice.run(deck, CORE, "ff", ("admittance_ns",))["admittance_ns"]
    report(f"ff: dc bench {figures['conductance_s1_closed_ns']:.3f} nS at {figures['current_s1_closed_na']:.1f} nA, "
           f"AC admittance {admittance:.3f} nS; s1 open {figures['conductance_s1_open_ns']:.4f} nS")
    assert figures["conductance_s1_closed_ns"] == pytest.approx(admittance, rel=0.05)
    assert figures["conductance_s1_closed_ns"] > 10 * figures["conductance_s1_open_ns"]


def test_conductance_missing_netlist(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(CONDUCTANCE, spice.cells(tmp_path, tmp_path / "absent.spice"), "ff", ("conductance_s1_closed_ns",))
    report(f"absent: {str(refusal.value)[:100]}")
