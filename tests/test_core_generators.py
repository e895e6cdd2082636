# Tests of the inverter, core and buffer generators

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


# Refuse illegal inverters, a core without its parts and a badly named buffer

@pytest.mark.parametrize("call, phrase", [
    pytest.param("ceral::inverter inv 1.0 0.15 1 2.0 0.25 1 0.5 $out", "share one width", id="widths-differ"),
    pytest.param("ceral::inverter inv 1.0 0.1 1 1.0 0.25 2 0.5 $out", "under the minimum", id="nfet-too-short"),
    pytest.param("ceral::inverter inv 1.0 0.15 0 1.0 0.25 2 0.5 $out", "nfet finger count", id="no-nfet-finger"),
    pytest.param("ceral::inverter 9inv 1.0 0.15 1 1.0 0.25 2 0.5 $out", "cell name", id="bad-name"),
    pytest.param("ceral::cdc_core core $out", "which is not built", id="core-without-parts"),
    pytest.param("ceral::vbuf 9buf $out", "cell name", id="buffer-bad-name"),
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


# Size each driver with its group
# Every upper driver has one um of nfet and two of pfet for each unit of its group, and the lower
# drivers are one unit each, as the schematic connects them.

GROUPS = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 1, 3: 1, 2: 1, 1: 1, 0: 1}


def widths(cell):
    text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    total = {"nfet": 0.0, "pfet": 0.0}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = dict(field.split("=") for field in line.split()[6:])
            device = "nfet" if "nfet" in line else "pfet"
            assert fields["L"] == ("0.150" if device == "nfet" else "0.250")
            total[device] += float(fields["W"])
    return total


def test_driver_sizes(report):
    core = (ROOT / "build" / "netlist" / "cdc_core.spice").read_text().splitlines()
    for bit, units in GROUPS.items():
        for side, source in (("x", f"b{bit}"), ("y", f"bn{bit}")):
            line = next(line for line in core if line.startswith(f"xd{side}[{bit}] "))
            fields = line.split()
            cell = fields[-1]
            total = widths(cell)
            report(f"bit {bit} {side}: {cell}, nfet {total['nfet']:g} um, pfet {total['pfet']:g} um")
            assert fields[1:5] == [source, f"b{side}{bit}", "vref", "vss"]
            assert total == {"nfet": units * 1.0, "pfet": units * 2.0}


# Read a driver's frame
# By the row geometry, a finger of width W puts the out track at 0.75 W - 0.05 um, the gate bar at
# W + 0.505 um and the cell's top at W + 1.87 um, with the ring strap at -1.42 um.

@pytest.mark.parametrize("cell, width", [("ceral_inverter", 1.0), ("ceral_driver16", 8.0)])
def test_cell_frame(cell, width, tmp_path, report):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    call = (f"gds read {{{gds}}}\n    set frame [ceral::cell_frame {cell} {{in out vss}}]\n"
            "    puts \"FRAME top [dict get $frame top_edge]\"\n"
            "    foreach label {in out vss} { puts \"FRAME $label [dict get $frame $label x] [dict get $frame $label y]\" }")
    result = run_magic(call, tmp_path)
    assert result.returncode == 0, result.stderr
    frame = {}
    for line in result.stdout.splitlines():
        if line.startswith("FRAME "):
            name, *values = line.split()[1:]
            frame[name] = tuple(float(value) for value in values)
    frame["top"] = frame["top"][0]
    report(f"{cell}: {frame}")
    assert frame["top"] == pytest.approx(width + 1.87, abs=0.006)
    assert frame["out"][1] == pytest.approx(0.75 * width - 0.05, abs=0.006)
    assert frame["in"][1] == pytest.approx(width + 0.505, abs=0.006)
    assert frame["vss"][1] == pytest.approx(-1.42, abs=0.006)


def test_cell_frame_refuses_missing_label(tmp_path, report):
    gds = ROOT / "build" / "gds" / "ceral_inverter.gds"
    result = run_magic(f"gds read {{{gds}}}\n    ceral::cell_frame ceral_inverter {{in nosuch}}", tmp_path)
    report(f"exit {result.returncode}: {message(result)}")
    assert result.returncode != 0
    assert "has no label nosuch" in message(result)
