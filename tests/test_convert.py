# Tests of the conversion bench

import functools
import tempfile
import time
from pathlib import Path

import pytest

import spice
import test_carry
from cases.carry import make_cases

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "convert.sp"
SHIFT_F = (1e-12 + 1e-12) / 4


# Convert once at one Cx on the core's schematic
# The bench's Cx parameter is replaced in a copy, since spice.run takes no parameters.

@functools.cache
def convert(cx):
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="ceral-convert-") as folder:
        bench = Path(folder) / "convert.sp"
        bench.write_text(BENCH.read_text().replace(".param cx=3p", f".param cx={cx:.9g}", 1))
        figures = spice.run(bench, test_carry.planted(folder, None), "tt", ("code",))
    return int(figures["code"]), time.monotonic() - start


# Predict a transition from the carry bench
# The carry bench's line through its two reference offsets gives each transition, as it does for
# its own trials.

def predicted(code):
    figures, _ = test_carry.measure(None)
    first, second = figures["offset_100_101_lsb"], figures["offset_600_601_lsb"]
    offset = first + (second - first) * (code - 101) / (601 - 101)
    return (code + offset) * make_cases.LSB_TT * 1e-15 - SHIFT_F


# Agree with the carry bench's decisions
# A quarter LSB either side of a transition the whole conversion must land on the codes either
# side, at the reference 600 to 601 and at the major carry 511 to 512.

@pytest.mark.parametrize("code", [601, 512])
def test_codes_either_side(code, report):
    quarter = make_cases.LSB_TT * 1e-15 / 4
    centre = predicted(code)
    below, first_seconds = convert(centre - quarter)
    above, second_seconds = convert(centre + quarter)
    report(f"transition {code - 1} to {code} at {centre * 1e12:.5f} pF: code {below} a quarter LSB below and "
           f"{above} above, in {first_seconds:.1f} and {second_seconds:.1f} s")
    assert (below, above) == (code - 1, code)


# Refuse a garbled or missing netlist

def test_garbled_netlist(tmp_path, report):
    core = test_carry.planted(tmp_path, "garbled")
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(BENCH, core, "tt", ("code",))
    report(f"garbled: {str(refusal.value)[:100]}")


def test_missing_netlist(tmp_path, report):
    with pytest.raises(spice.SpiceError) as refusal:
        spice.run(BENCH, spice.cells(tmp_path, tmp_path / "absent.spice"), "tt", ("code",))
    report(f"absent: {str(refusal.value)[:100]}")
