# Tests of the Magic generators

import functools
import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CERAL = ROOT / "layout" / "ceral" / "ceral.tcl"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MAGICRC = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MODEL = "sky130_fd_pr__cap_mim_m3_1"

FIVE_BIT = [1, 1, 2, 4, 8, 16]
CONVERTER = [16, 8, 4, 2, 1, 16, 8, 4, 2, 1, 1]



# Run one generator call through Magic

def run_magic(call, folder):
    script = folder / "case.tcl"
    script.write_text(
        f"source {{{CERAL}}}\n"
        f"set out {{{folder / 'out'}}}\n"
        f"ceral::main {{\n    {call}\n}}\n"
    )
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)]
    return subprocess.run(
        command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
        text=True,
    )


def ceral_message(stderr):
    for line in stderr.splitlines():
        if line.startswith("ceral:"):
            return line
    return None


def files_under(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


# List illegal calls and their phrases

ILLEGAL = [
    pytest.param("ceral::mim_unit unit 0.995 $out", "capm minimum", id="mim_unit-side-0.995-under-minimum"),
    pytest.param("ceral::mim_unit unit 0 $out", "capm minimum", id="mim_unit-side-0"),
    pytest.param("ceral::mim_unit unit -10.8 $out", "capm minimum", id="mim_unit-side-negative"),
    pytest.param("ceral::mim_unit unit 1.0025 $out", "off the 0.005 um grid", id="mim_unit-side-1.0025-off-grid"),
    pytest.param("ceral::mim_unit unit 10.801 $out", "off the 0.005 um grid", id="mim_unit-side-10.801-off-grid"),
    pytest.param("ceral::mim_unit unit wide $out", "must be a finite decimal number", id="mim_unit-side-not-a-number"),
    pytest.param("ceral::mim_unit unit NaN $out", "must be a finite decimal number", id="mim_unit-side-NaN"),
    pytest.param("ceral::mim_unit unit Inf $out", "must be a finite decimal number", id="mim_unit-side-Inf"),
    pytest.param("ceral::mim_unit unit 012 $out", "must be a finite decimal number", id="mim_unit-side-octal-012"),
    pytest.param("ceral::mim_unit 9unit 10.8 $out", "cell name", id="mim_unit-name-leading-digit"),
    pytest.param("ceral::mim_unit unit-a 10.8 $out", "cell name", id="mim_unit-name-hyphen"),
    pytest.param("ceral::mim_unit {} 10.8 $out", "cell name", id="mim_unit-name-empty"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 0.995 1 $out", "capm minimum",
                 id="cap_array-side-0.995-under-minimum"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8025 1 $out", "off the 0.005 um grid",
                 id="cap_array-side-10.8025-off-grid"),
    pytest.param("ceral::cap_array {array 5} {1 1 2 4 8 16} 10.8 1 $out", "cell name",
                 id="cap_array-name-space"),
    pytest.param("ceral::cap_array array {1 0 2} 10.8 1 $out", "under one unit", id="cap_array-group-of-0"),
    pytest.param("ceral::cap_array array {2 -2} 10.8 1 $out", "under one unit", id="cap_array-group-negative"),
    pytest.param("ceral::cap_array array {1 1.5 2} 10.8 1 $out", "not a whole number",
                 id="cap_array-group-1.5"),
    pytest.param("ceral::cap_array array {1 one 2} 10.8 1 $out", "not a whole number",
                 id="cap_array-group-word"),
    pytest.param("ceral::cap_array array {} 10.8 1 $out", "at least one group", id="cap_array-no-group"),
    pytest.param("ceral::cap_array array {1 010 2} 10.8 1 $out", "not a whole number",
                 id="cap_array-group-octal-010"),
    pytest.param("ceral::cap_array array {1 0x2 2} 10.8 1 $out", "not a whole number",
                 id="cap_array-group-hex"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 0 $out", "dummy ring width",
                 id="cap_array-ring-0"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 -1 $out", "dummy ring width",
                 id="cap_array-ring-negative"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 1.5 $out", "dummy ring width",
                 id="cap_array-ring-1.5"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 1 $out 5", "whole rows of 5 columns",
                 id="cap_array-columns-5-of-32"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 1 $out 64", "whole rows of 64 columns",
                 id="cap_array-columns-64-of-32"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 1 $out 0", "column count",
                 id="cap_array-columns-0"),
    pytest.param("ceral::cap_array array {1 1 2 4 8 16} 10.8 1 $out 2.5", "column count",
                 id="cap_array-columns-2.5"),
    pytest.param("ceral::cap_array array {3 3} 10.8 1 $out", "common-centroid", id="cap_array-groups-3,3"),
    pytest.param("ceral::cap_array array {5 3 1} 10.8 1 $out", "common-centroid",
                 id="cap_array-groups-5,3,1-second-odd"),
    pytest.param("ceral::cap_array array {3 1} 10.8 1 $out", "common-centroid",
                 id="cap_array-groups-3,1-no-centre"),
    pytest.param("ceral::cap_array array {3 2 1} 10.8 1 $out 3", "common-centroid",
                 id="cap_array-groups-3,2,1-2x3-no-centre"),
]


def assert_refused(call, phrase, tmp_path, report):
    result = run_magic(call, tmp_path)
    message = ceral_message(result.stderr)
    left = [name for name in files_under(tmp_path) if name != "case.tcl"]
    report(f"exit {result.returncode}: {message or result.stderr.strip()[-200:]}; files left {left}")

    assert result.returncode != 0
    assert message is not None, f"no line beginning 'ceral:' on stderr: {result.stderr!r}"
    assert phrase in message
    assert left == []


@pytest.mark.parametrize("call, phrase", ILLEGAL)
def test_illegal_parameters_stop(call, phrase, tmp_path, report):
    assert_refused(call, phrase, tmp_path, report)


# List legal calls and their grids

LEGAL = [
    pytest.param("ceral::mim_unit unit 1.0 $out", "unit", 1.0, None, None, id="mim_unit-side-1.0-minimum"),
    pytest.param("ceral::mim_unit unit 1.005 $out", "unit", 1.005, None, None, id="mim_unit-side-1.005-one-step"),
    pytest.param("ceral::mim_unit ceral_mim_unit 10.8 $out", "ceral_mim_unit", 10.8, None, None,
                 id="mim_unit-side-10.8"),
    pytest.param("ceral::cap_array array5 {1 1 2 4 8 16} 10.8 1 $out", "array5", 10.8,
                 FIVE_BIT, (4, 8, 1), id="cap_array-five-bit-ring-1"),
    pytest.param("ceral::cap_array array5 {1 1 2 4 8 16} 1.0 2 $out 4", "array5", 1.0,
                 FIVE_BIT, (8, 4, 2), id="cap_array-five-bit-side-1.0-ring-2-columns-4"),
    pytest.param("ceral::cap_array converter {16 8 4 2 1 16 8 4 2 1 1} 10.8 1 $out", "converter", 10.8,
                 CONVERTER, (7, 9, 1), id="cap_array-converter-ring-1"),
]


def structure_names(data):
    names = []
    offset = 0
    while offset + 4 <= len(data):
        length, record = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4:
            break
        # Record type 0x0606 is STRNAME, a cell name padded with a zero byte.
        if record == 0x0606:
            names.append(data[offset + 4:offset + length].rstrip(b"\0").decode())
        offset += length
    return names


def device_lines(text):
    devices = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words[4:])
        devices.append((words[0], words[1], words[2], words[3], values))
    return devices


def run_legal(call, cell, tmp_path, report):
    result = run_magic(call, tmp_path)
    gds = tmp_path / "out" / "gds" / f"{cell}.gds"
    netlist = tmp_path / "out" / "netlist" / f"{cell}.spice"
    report(f"exit {result.returncode}; files {files_under(tmp_path / 'out')}")

    assert result.returncode == 0, result.stderr
    assert gds.is_file() and netlist.is_file()

    # Check the GDS header and cell
    data = gds.read_bytes()
    assert data[:4] == b"\x00\x06\x00\x02"
    assert cell in structure_names(data)
    return netlist


@pytest.mark.parametrize("call, cell, side, groups, grid", LEGAL)
def test_legal_run_writes_layout_and_netlist(call, cell, side, groups, grid, tmp_path, report):
    netlist = run_legal(call, cell, tmp_path, report)

    # Check the subcircuit ports
    text = netlist.read_text()
    if groups is None:
        ports = ["top", "bot"]
    else:
        ports = ["top"] + [f"bot{index}" for index in range(len(groups))] + ["vss"]
    assert f".subckt {cell} {' '.join(ports)}" in text.splitlines()
    assert f".ends {cell}" in text.splitlines()

    # Check every device line
    devices = device_lines(text)
    for name, first, second, model, values in devices:
        assert model == MODEL, name
        assert float(values["W"]) == pytest.approx(side, abs=1e-9), name
        assert float(values["L"]) == pytest.approx(side, abs=1e-9), name
        assert values.get("MF") == "1", name
    assert len({device[0] for device in devices}) == len(devices)

    # Count units per net
    if groups is None:
        report(f"{len(devices)} device, W=L={side}")
        assert [(device[1], device[2]) for device in devices] == [("top", "bot")]
        return
    rows, columns, ring = grid
    sites = (rows + 2 * ring) * (columns + 2 * ring)
    report(f"{len(devices)} devices for {rows + 2 * ring} by {columns + 2 * ring} sites, W=L={side}")
    assert len(devices) == sites
    for index, size in enumerate(groups):
        assert sum(1 for device in devices if device[1:3] == ("top", f"bot{index}")) == size
    assert sum(1 for device in devices if device[1:3] == ("vss", "vss")) == sites - sum(groups)


# Run place_groups through tclsh

@functools.cache
def place(groups, columns=""):
    script = (
        f"source {{{CERAL}}}\n"
        f"if {{[catch {{ceral::place_groups {{{' '.join(map(str, groups))}}} {{{columns}}}}} result]}} {{\n"
        f"    puts stderr $result\n"
        f"    exit 1\n"
        f"}}\n"
        f"puts $result\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode:
        return None, result.stderr.strip()
    words = result.stdout.split()
    placement = dict(zip(words[0::2], words[1::2]))
    return placement, ""


PLACEMENTS = [
    pytest.param(tuple(FIVE_BIT), 4, 8, id="five-bit-1,1,2,4,8,16"),
    pytest.param(tuple(CONVERTER), 7, 9, id="converter-16,8,4,2,1,16,8,4,2,1,1"),
    pytest.param((1, 1, 3, 4), 3, 3, id="odd-three-at-centre-1,1,3,4"),
]


def sites_of(placement):
    rows = int(placement["rows"])
    columns = int(placement["columns"])
    owners = {}
    for key, value in placement.items():
        if key in ("rows", "columns"):
            continue
        row, column = (int(part) for part in key.split(","))
        owners[(row, column)] = value
    return rows, columns, owners


@pytest.mark.parametrize("groups, rows, columns", PLACEMENTS)
def test_placement_fills_every_site_once(groups, rows, columns, report):
    placement, message = place(groups)
    assert placement is not None, message
    found_rows, found_columns, owners = sites_of(placement)
    report(f"{found_rows} by {found_columns} grid, {len(owners)} sites")

    assert (found_rows, found_columns) == (rows, columns)
    assert set(owners) == {(row, column) for row in range(rows) for column in range(columns)}
    assert len(placement) == 2 + rows * columns
    valid = {str(index) for index in range(len(groups))}
    assert set(owners.values()) <= valid


@pytest.mark.parametrize("groups, rows, columns", PLACEMENTS)
def test_placement_gives_each_group_its_size(groups, rows, columns, report):
    placement, message = place(groups)
    assert placement is not None, message
    _, _, owners = sites_of(placement)
    counts = [sum(1 for owner in owners.values() if owner == str(index)) for index in range(len(groups))]
    report(f"sites per group {counts}")

    assert counts == list(groups)


@pytest.mark.parametrize("groups, rows, columns", PLACEMENTS)
def test_placement_centroids_on_centre(groups, rows, columns, report):
    placement, message = place(groups)
    assert placement is not None, message
    found_rows, found_columns, owners = sites_of(placement)

    # Doubled coordinates keep the centre on whole numbers.
    offsets = []
    for index, size in enumerate(groups):
        sites = [site for site, owner in owners.items() if owner == str(index)]
        row_offset = 2 * sum(row for row, _ in sites) - len(sites) * (found_rows - 1)
        column_offset = 2 * sum(column for _, column in sites) - len(sites) * (found_columns - 1)
        offsets.append((index, size, row_offset, column_offset, sites))
    report("doubled centroid offsets " + ", ".join(f"g{index}:({row},{column})"
                                                  for index, _, row, column, _ in offsets))

    for index, size, row_offset, column_offset, sites in offsets:
        if size >= 2:
            assert (row_offset, column_offset) == (0, 0), f"group {index} of {size} off centre"
        else:
            ((row, column),) = sites
            assert abs(2 * row - (found_rows - 1)) <= 2, f"single group {index} at {row},{column}"
            assert abs(2 * column - (found_columns - 1)) <= 2, f"single group {index} at {row},{column}"


def test_converter_grid_has_centre_site(report):
    placement, message = place(tuple(CONVERTER))
    assert placement is not None, message
    rows, columns, owners = sites_of(placement)
    centre = ((rows - 1) // 2, (columns - 1) // 2)
    report(f"{rows} by {columns}, centre {centre} holds group {owners.get(centre)}")

    assert rows * columns == 63
    assert rows % 2 == 1 and columns % 2 == 1
    assert CONVERTER[int(owners[centre])] % 2 == 1


@pytest.mark.parametrize("groups", [
    pytest.param((3, 3), id="3,3"),
    pytest.param((3, 1), id="3,1"),
])
def test_placement_refuses(groups, report):
    placement, message = place(groups)
    report(f"refused: {message}" if placement is None else f"placed: {placement}")

    assert placement is None
    assert message.startswith("ceral:")
    assert "common-centroid" in message
