# Tests of the split array generator

import functools
import math
import os
import struct
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CERAL = ROOT / "layout" / "ceral" / "ceral.tcl"
PDK_ROOT = os.environ.get("PDK_ROOT", "")
MAGICRC = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MODEL = "sky130_fd_pr__cap_mim_m3_1"
SIDE = 10.8
COLUMNS = 4

# Name the tables

CONVERTER = ((16, 8, 4, 2, 1), (16, 8, 4, 2, 1), 1)
MSB_REMOVED = ((15, 8, 4, 2, 1), (16, 8, 4, 2, 1), 1)
CS_EXTRA = ((16, 8, 4, 2, 1), (16, 8, 4, 2, 1), 2)


def split_call(name="cdac", upper="16 8 4 2 1", lower="16 8 4 2 1", scaling=1, side=SIDE, columns=COLUMNS):
    return f"ceral::split_array {name} {{{upper}}} {{{lower}}} {scaling} {side} {columns} $out"


def table_call(table, side=SIDE):
    upper, lower, scaling = table
    return split_call(upper=" ".join(map(str, upper)), lower=" ".join(map(str, lower)), scaling=scaling, side=side)


def grid_rows(table):
    upper, lower, scaling = table
    return math.ceil(max(sum(upper), sum(lower) + scaling) / COLUMNS)


# Run a call through Magic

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


# List illegal calls

ILLEGAL = [
    pytest.param(split_call(name="9cdac"), "cell name", id="name-leading-digit"),
    pytest.param(split_call(name="cdac-a"), "cell name", id="name-hyphen"),
    pytest.param(split_call(side="0.995"), "capm minimum", id="side-0.995-under-minimum"),
    pytest.param(split_call(side="10.8025"), "off the 0.005 um grid", id="side-10.8025-off-grid"),
    pytest.param(split_call(columns=3), "column count 3 is odd", id="columns-3-odd"),
    pytest.param(split_call(columns=0), "column count must be a whole number", id="columns-0"),
    pytest.param(split_call(columns=2.5), "column count must be a whole number", id="columns-2.5"),
    pytest.param(split_call(scaling=0), "scaling capacitor must be a whole number", id="scaling-0"),
    pytest.param(split_call(scaling=1.5), "scaling capacitor must be a whole number", id="scaling-1.5"),
    pytest.param(split_call(upper="16 0 4 2 1"), "group size in the upper half", id="upper-group-0"),
    pytest.param(split_call(upper="16 8 4 2 1.5"), "group size in the upper half", id="upper-group-1.5"),
    pytest.param(split_call(lower="16 8 0 2 1"), "group size in the lower half", id="lower-group-0"),
    pytest.param(split_call(lower="16 8 4 two 1"), "group size in the lower half", id="lower-group-word"),
    pytest.param(split_call(upper=""), "the upper half needs at least one group", id="upper-empty"),
    pytest.param(split_call(lower=""), "the lower half needs at least one group", id="lower-empty"),
    pytest.param(split_call(lower="16 8 4 2"), "the upper half has 5 groups and the lower half 4",
                 id="group-counts-5-and-4"),
    pytest.param(split_call(side="1.0"), "cannot hold 5 wire slots", id="side-1.0-too-narrow-for-slots"),
    pytest.param(split_call(side="2.915"), "cannot hold 5 wire slots", id="side-2.915-just-under-slots"),
]


@pytest.mark.parametrize("call, phrase", ILLEGAL)
def test_illegal_parameters_stop(call, phrase, tmp_path, report):
    result = run_magic(call, tmp_path)
    message = ceral_message(result.stderr)
    left = [name for name in files_under(tmp_path) if name != "case.tcl"]
    report(f"exit {result.returncode}: {message or result.stderr.strip()[-200:]}; files left {left}")

    assert result.returncode != 0
    assert message is not None, f"no line beginning 'ceral:' on stderr: {result.stderr!r}"
    assert phrase in message
    assert left == []


# Check legal runs

def terminal_pairs(text):
    return Counter(tuple(line.split()[1:3]) for line in text.splitlines() if line.startswith("X"))


def expected_pairs(table):
    upper, lower, scaling = table
    count = len(upper)
    rows = grid_rows(table)
    half_sites = rows * COLUMNS
    pairs = Counter()
    for group, size in enumerate(upper):
        pairs[("top", f"bot{2 * count - 1 - group}")] = size
    for group, size in enumerate(lower):
        pairs[("mid", f"bot{count - 1 - group}")] = size
    pairs[("mid", "top")] = scaling
    pairs[("top", "top")] = half_sites - sum(upper)
    pairs[("mid", "mid")] = half_sites - sum(lower) - scaling
    pairs[("vss", "vss")] = (rows + 2) * (2 * COLUMNS + 3) - 2 * half_sites
    return +pairs


TABLES = [
    pytest.param(CONVERTER, id="converter"),
    pytest.param(MSB_REMOVED, id="msb-unit-removed"),
    pytest.param(CS_EXTRA, id="cs-extra-unit"),
]


@pytest.mark.parametrize("table", TABLES)
def test_legal_run_writes_layout_and_netlist(table, tmp_path, report):
    result = run_magic(table_call(table), tmp_path)
    netlist = tmp_path / "out" / "netlist" / "cdac.spice"
    report(f"exit {result.returncode}; files {files_under(tmp_path / 'out')}")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "gds" / "cdac.gds").is_file() and netlist.is_file()

    # Check the subcircuit ports
    text = netlist.read_text()
    lines = text.splitlines()
    ports = ["top", "mid"] + [f"bot{bit}" for bit in range(9, -1, -1)] + ["vss"]
    assert f".subckt cdac {' '.join(ports)}" in lines
    assert ".ends cdac" in lines

    # Check every device line
    devices = [line.split() for line in lines if line.startswith("X")]
    for name, _, _, model, *values in devices:
        assert model == MODEL, name
        assert values == [f"W={SIDE:.3f}", f"L={SIDE:.3f}", "MF=1"], name
    assert len({device[0] for device in devices}) == len(devices)

    # Count devices per terminal pair
    rows = grid_rows(table)
    pairs = terminal_pairs(text)
    report(f"{rows + 2} by {2 * COLUMNS + 3} sites; " + ", ".join(f"{first}-{second}:{number}"
                                                                  for (first, second), number in pairs.items()))
    assert len(devices) == (rows + 2) * (2 * COLUMNS + 3)
    assert pairs == expected_pairs(table)


# Compare extraction with netlist

EXTRACT = "extract all\n    ext2spice lvs\n    ext2spice -o $out/extracted.spice"


# A side of 1.0 um once passed and left six groups floating, so the generator now refuses it
@pytest.mark.parametrize("side", [
    pytest.param(SIDE, id="side-10.8"),
    pytest.param(2.92, id="side-2.92-just-holds-slots"),
])
def test_extracted_layout_matches_netlist(side, tmp_path, report):
    result = run_magic(f"{table_call(CONVERTER, side)}\n    {EXTRACT}", tmp_path)
    assert result.returncode == 0, result.stderr
    extracted = terminal_pairs((tmp_path / "out" / "extracted.spice").read_text())
    written = terminal_pairs((tmp_path / "out" / "netlist" / "cdac.spice").read_text())
    floating = sum((extracted - written).values())
    report(f"{floating} devices only in the layout; pairs only in the netlist {dict(written - extracted)}")

    assert extracted == written


# Read GDS labels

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


def test_gds_holds_cell_and_labels(tmp_path, report):
    result = run_magic(table_call(CONVERTER), tmp_path)
    assert result.returncode == 0, result.stderr
    gds = tmp_path / "out" / "gds" / "cdac.gds"
    data = gds.read_bytes()
    assert data[:4] == b"\x00\x06\x00\x02"
    assert "cdac" in structure_names(data)

    # Collect texts per layer
    layout = klayout.db.Layout()
    layout.read(str(gds))
    cell = layout.cell("cdac")
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(klayout.db.Shapes.STexts):
            texts.setdefault((info.layer, info.datatype), set()).add(shape.text.string)
    report(f"texts {texts}")

    # Met4 labels are 71/5 and met3 labels 70/5 in the kit's GDS map.
    assert texts.get((71, 5)) == {"top", "mid", "vss"}
    assert texts.get((70, 5)) == {f"bot{bit}" for bit in range(10)}


# Run place_half through tclsh

@functools.cache
def place_half(owners, rows, inner):
    words = " ".join(f"{name} {size}" for name, size in owners)
    script = (
        f"source {{{CERAL}}}\n"
        f"if {{[catch {{ceral::place_half {{{words}}} {COLUMNS} {rows} {inner}}} result]}} {{\n"
        f"    puts stderr $result\n"
        f"    exit 1\n"
        f"}}\n"
        f"puts $result\n"
    )
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if result.returncode:
        return None, result.stderr.strip()
    words = result.stdout.split()
    sites = {}
    for key, value in zip(words[0::2], words[1::2]):
        if key not in ("rows", "columns"):
            row, column = (int(part) for part in key.split(","))
            sites[(row, column)] = value
    return sites, ""


def half_owners(groups, scaling=None):
    owners = tuple((str(group), size) for group, size in enumerate(groups))
    return owners if scaling is None else owners + (("cs", scaling),)


def doubled_offset(sites, owner, rows):
    # Doubled coordinates keep the centre of a grid with no centre site on whole numbers.
    mine = [site for site, name in sites.items() if name == owner]
    row_offset = 2 * sum(row for row, _ in mine) - len(mine) * (rows - 1)
    column_offset = 2 * sum(column for _, column in mine) - len(mine) * (COLUMNS - 1)
    return row_offset, column_offset


def upper_half(table):
    return half_owners(table[0]), grid_rows(table), COLUMNS - 1


def lower_half(table):
    return half_owners(table[1], table[2]), grid_rows(table), 0


HALVES = [
    pytest.param(*upper_half(CONVERTER), id="converter-upper"),
    pytest.param(*lower_half(CONVERTER), id="converter-lower"),
    pytest.param(*upper_half(MSB_REMOVED), id="msb-unit-removed-upper"),
    pytest.param(*upper_half(CS_EXTRA), id="cs-extra-unit-upper"),
    pytest.param(*lower_half(CS_EXTRA), id="cs-extra-unit-lower"),
]


@pytest.mark.parametrize("owners, rows, inner", HALVES)
def test_half_fills_every_site_once(owners, rows, inner, report):
    sites, message = place_half(owners, rows, inner)
    assert sites is not None, message
    sizes = dict(owners)
    spare = rows * COLUMNS - sum(sizes.values())
    if spare:
        sizes["spare"] = spare
    counts = Counter(sites.values())
    report(f"{rows} by {COLUMNS} sites, units per owner {dict(counts)}")

    assert set(sites) == {(row, column) for row in range(rows) for column in range(COLUMNS)}
    assert counts == sizes


@pytest.mark.parametrize("owners, rows, inner", HALVES)
def test_half_even_owners_on_centre(owners, rows, inner, report):
    sites, message = place_half(owners, rows, inner)
    assert sites is not None, message
    offsets = {owner: doubled_offset(sites, owner, rows) for owner, size in Counter(sites.values()).items()
               if size % 2 == 0}
    report(f"doubled centroid offsets of even owners {offsets}")

    assert all(offset == (0, 0) for offset in offsets.values())


@pytest.mark.parametrize("owners, rows, inner, north", [
    pytest.param(*upper_half(CONVERTER), "spare", id="converter-upper-spare"),
    pytest.param(*lower_half(CONVERTER), "cs", id="converter-lower-cs"),
])
def test_half_puts_north_unit_beside_separator(owners, rows, inner, north, report):
    sites, message = place_half(owners, rows, inner)
    assert sites is not None, message
    high = (rows - 1, inner)
    low = (0, COLUMNS - 1 - inner)
    report(f"{sites[high]} at {high}, {sites[low]} at {low}")

    assert sites[high] == north
    assert sites[low] == "4"


@pytest.mark.parametrize("owners, rows, inner", [
    pytest.param(*upper_half(MSB_REMOVED), id="upper-15"),
    pytest.param(*lower_half(((16, 8, 4, 2, 1), (15, 8, 4, 2, 1), 1)), id="lower-15"),
])
def test_fifteen_unit_group_within_one_site(owners, rows, inner, report):
    sites, message = place_half(owners, rows, inner)
    assert sites is not None, message
    row_offset, column_offset = doubled_offset(sites, "0", rows)
    report(f"15-unit group doubled offset ({row_offset}, {column_offset}), one site is 2")

    assert abs(row_offset) <= 2 and abs(column_offset) <= 2


def test_half_refuses_too_many_units(report):
    sites, message = place_half(half_owners((16, 8, 4, 2, 1), 2), 8, 0)
    report(f"refused: {message}" if sites is None else f"placed: {sites}")

    assert sites is None
    assert message.startswith("ceral:")
    assert "33 units do not fit 8 rows of 4 columns" in message
