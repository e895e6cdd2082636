# Tests of the carry residue bench

import functools
import subprocess
import tempfile
import time
from pathlib import Path

import pytest

import spice
import test_carry

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "benches" / "carry_residue.tcl"
CARRY_BENCH = ROOT / "benches" / "carry.sp"
CARRIES = test_carry.CARRIES
RESIDUES = tuple(f"residue_{carry}_lsb" for carry in CARRIES)
FIGURES = (*RESIDUES, *test_carry.OFFSETS)

# Bound a residue's agreement with a planted shift
# The references place the offset line to 0.012 LSB at tt and the bisection each carry to 0.002 LSB.
AGREEMENT_LSB = 0.03

# Hold the carry bench's quarter-LSB trials
TRIAL_LSB = 0.25


def generate(source, target):
    return subprocess.run(["tclsh", str(GENERATOR), str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


# Write the variant once

@pytest.fixture(scope="module")
def variant(tmp_path_factory):
    path = tmp_path_factory.mktemp("residue") / "carry_residue.sp"
    done = generate(CARRY_BENCH, path)
    assert done.returncode == 0, done.stderr
    return path


# Run each case once on the core's schematic

@functools.cache
def measure(bench, case):
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="ceral-residue-") as folder:
        figures = spice.run(bench, test_carry.planted(folder, case), "tt", FIGURES)
    return figures, time.monotonic() - start


def summary(figures):
    return " ".join(f"{figures[name]:+.4f}" for name in RESIDUES) + " LSB at the five carries"


# Keep the carry bench's circuit and searches, and change only the trials

def test_variant_follows_bench(variant, report):
    bench = CARRY_BENCH.read_text()
    text = variant.read_text()
    head = bench.split("\n", 1)[1].split("* Try each carry\n")[0]
    report(f"{len(text.splitlines())} lines, {len(head.splitlines())} taken from the carry bench")
    assert text.startswith("* Residues of the converter core")
    assert head in text
    assert "* Bisect each carry\n" in text and "* Try each carry" not in text
    assert text.endswith(".endc\n.end\n")


# Refuse a deck that is not the carry bench, a missing deck and a wrong call

@pytest.mark.parametrize("source", [ROOT / "benches" / "power.sp", ROOT / "tests" / "cases" / "carry" / "absent.sp"],
                         ids=["power", "absent"])
def test_generator_refuses(source, tmp_path, report):
    done = generate(source, tmp_path / "out.sp")
    report(f"{source.name}: {done.stderr.strip()[:100]}")
    assert done.returncode != 0
    assert "carry_residue: error:" in done.stderr
    assert not (tmp_path / "out.sp").exists()


def test_generator_needs_two_paths(tmp_path, report):
    done = subprocess.run(["tclsh", str(GENERATOR), str(CARRY_BENCH)], cwd=ROOT, capture_output=True, text=True)
    report(done.stderr.strip()[:100])
    assert done.returncode != 0
    assert "usage" in done.stderr


# Place the core's residues inside the carry bench's trials, as its 0 wrong decisions say

def test_core(variant, report):
    figures, seconds = measure(variant, None)
    report(f"cdc_core at tt: {summary(figures)}, in {seconds:.1f} s")
    for name in RESIDUES:
        assert abs(figures[name]) < TRIAL_LSB


# Move bit 7's two carries by the planted LSB, upwards, and leave the others

def test_planted_shift(variant, report):
    clean, _ = measure(variant, None)
    figures, seconds = measure(variant, "bit7_heavy_1lsb")
    moved = {carry: figures[f"residue_{carry}_lsb"] - clean[f"residue_{carry}_lsb"] for carry in CARRIES}
    report(f"bit7_heavy_1lsb at tt: {summary(figures)}, in {seconds:.1f} s; moved "
           + " ".join(f"{value:+.4f}" for value in moved.values()))
    for carry, value in moved.items():
        expected = 1.0 if carry in ("127_128", "191_192") else 0.0
        assert value == pytest.approx(expected, abs=AGREEMENT_LSB)


# Refuse a transition outside the bracket

def test_outside_bracket(variant, report):
    start = time.monotonic()
    with pytest.raises(spice.SpiceError) as refusal:
        measure(variant, "bit7_heavy_3lsb")
    report(f"bit7_heavy_3lsb: {str(refusal.value)[:100]}, in {time.monotonic() - start:.1f} s")
    assert "no_transition_found" in str(refusal.value)


# Refuse a garbled or missing netlist

def test_garbled_netlist(variant, report):
    with pytest.raises(spice.SpiceError) as refusal:
        measure(variant, "garbled")
    report(f"garbled: {str(refusal.value)[:100]}")


def test_missing_netlist(variant, tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(variant, spice.cells(tmp_path, tmp_path / "absent.spice"), "tt", FIGURES)
    report(f"absent: {str(refusal.value)[:100]}")
