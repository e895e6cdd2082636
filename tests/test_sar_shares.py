# DNL shares of the budget

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "sar"))

import make_shares

# Plan's share of each cause at code 511 to 512, in LSB
PLAN = {
    "share_midx_parasitic": 0.15,
    "share_midx_coupling": 0.10,
    "share_msb_group": 0.25,
    "share_mismatch": 0.19,
    "share_drift": 0.10,
}

# Allow a tenth over each share, a little more than the ramp's resolution
MARGIN = 1.1


def test_share_cases_are_current(tmp_path, report, monkeypatch):
    monkeypatch.setattr(make_shares, "FOLDER", tmp_path)
    (tmp_path / "nominal.txt").write_text((ROOT / "tests/cases/sar/nominal.txt").read_text())
    make_shares.write_cases()
    for name in make_shares.SHARES:
        report(f"{name}: comparing with its generator")
        assert (tmp_path / f"{name}.txt").read_text() == (ROOT / f"tests/cases/sar/{name}.txt").read_text()


@pytest.mark.parametrize("name", sorted(PLAN))
def test_share_within_budget(name, report):
    result = subprocess.run(
        [sys.executable, "analysis/sar.py", f"tests/cases/sar/{name}.txt"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    dnl = float(figures["dnl_max_lsb"])
    report(f"{name}: dnl_max_lsb {dnl:.3f} against a share of {PLAN[name]} LSB")
    assert 0 < dnl <= PLAN[name] * MARGIN
