# Tests of the ring check

import subprocess
import sys
from pathlib import Path

import pytest

from cases.rings import make_cases

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "rings.py"
FINDING_STARTS = ("missing dummy:", "missing guard ring:")


# Build every case once per session

@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_cases.build(tmp_path_factory.mktemp("rings"))


def run_check(case):
    command = [sys.executable, str(CHECK), str(case["path"]), case["cell"], *case["flags"]]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def findings_of(done):
    return [line for line in done.stdout.splitlines() if line.startswith(FINDING_STARTS)]


# Run each case and compare its exit code and findings

@pytest.mark.parametrize("name", list(make_cases.RUNS))
def test_case(name, cases, report):
    case = cases[name]
    done = run_check(case)
    found = findings_of(done)
    report(f"rings {name}: exit {done.returncode}, {len(found)} findings")
    for line in found:
        report(f"  {line}")
    assert done.returncode == case["code"], done.stdout + done.stderr
    assert sorted(found) == sorted(case["findings"]), done.stdout
    if case["message"]:
        assert case["message"] in done.stderr, done.stderr
        assert "Traceback" not in done.stderr, done.stderr


# Keep every fault case able to fail

def test_fault_cases_expect_findings(cases, report):
    silent = [name for name, case in cases.items() if case["code"] == 1 and not case["findings"]]
    report(f"rings: {sum(case['code'] == 1 for case in cases.values())} fault cases, {len(silent)} without findings")
    assert not silent


# Keep the fault of each pair in a different array, group or row

@pytest.mark.parametrize("first, second", [
    ("mim_side_first", "mim_side_second"),
    ("mim_corner_first", "mim_corner_second"),
    ("pair_gap_first", "pair_gap_second"),
    ("matched_first", "matched_second"),
])
def test_fault_found_in_either_place(first, second, cases, report):
    places = {name: {line.split(" at ")[1] for line in cases[name]["findings"]} for name in (first, second)}
    report(f"rings {first} and {second}: faults at {sorted(places[first])[:1]} and {sorted(places[second])[:1]}")
    assert places[first] and places[second]
    assert places[first].isdisjoint(places[second])
