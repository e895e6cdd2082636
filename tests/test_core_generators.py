# Tests of the inverter and core generators

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CERAL = ROOT / "layout" / "ceral" / "ceral.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


# Run one call through Magic

def run_magic(call, folder):
    script = folder / "case.tcl"
    script.write_text(f"source {{{CERAL}}}\nset out {{{folder / 'out'}}}\nceral::main {{\n    {call}\n}}\n")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)


def message(result):
    return next((line for line in result.stderr.splitlines() if line.startswith("ceral:")), "")


# Refuse illegal inverters and a core without its parts

@pytest.mark.parametrize("call, phrase", [
    pytest.param("ceral::inverter inv 1.0 0.15 1 2.0 0.25 1 0.5 $out", "share one width", id="widths-differ"),
    pytest.param("ceral::inverter inv 1.0 0.1 1 1.0 0.25 2 0.5 $out", "under the minimum", id="nfet-too-short"),
    pytest.param("ceral::inverter inv 1.0 0.15 0 1.0 0.25 2 0.5 $out", "nfet finger count", id="no-nfet-finger"),
    pytest.param("ceral::inverter 9inv 1.0 0.15 1 1.0 0.25 2 0.5 $out", "cell name", id="bad-name"),
    pytest.param("ceral::cdc_core core $out", "which is not built", id="core-without-parts"),
])
def test_refused(call, phrase, tmp_path, report):
    result = run_magic(call, tmp_path)
    report(f"exit {result.returncode}: {message(result)}")
    assert result.returncode != 0
    assert phrase in message(result)
    assert not (tmp_path / "out" / "gds").exists() or not list((tmp_path / "out" / "gds").iterdir())


# Write the driver inverter's netlist

def test_inverter_netlist(tmp_path, report):
    result = run_magic("ceral::inverter inv 1.0 0.15 1 1.0 0.25 2 0.5 $out", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "out" / "netlist" / "inv.spice").read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]
    report(f"{len(devices)} devices: {[device[:6] for device in devices]}")
    assert ".subckt inv in out vdd vss" in lines
    assert [device[1:6] for device in devices] == [
        ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"],
        ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"],
        ["out", "in", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"],
    ]
    assert (tmp_path / "out" / "gds" / "inv.gds").is_file()
