# Tests of the logic cell generators

from pathlib import Path

import klayout.db as db
import pytest

from test_generators import assert_refused, ceral_message, files_under, run_magic, structure_names

ROOT = Path(__file__).resolve().parents[1]
SIZES = "0.6 0.15 0.6 0.25 0.5"
INVERTER = "{{inv a y}} {a y vdd vss}"
CELLS = ["ceral_logic_inverter", "ceral_nand2", "ceral_nor2", "ceral_clock_gate", "ceral_flop", "ceral_flop_reset"]


def logic(stages, ports, sizes=SIZES, name="cell"):
    return f"ceral::logic_cell {name} {{{stages}}} {{{ports}}} {sizes} $out"


# List refused parameter sets

ILLEGAL = [
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.6 0.15 0.6 0.245 0.5"), "pfet gate length",
                 id="pfet-length-0.245"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.6 0.145 0.6 0.25 0.5"), "gate length", id="nfet-length-0.145"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.565 0.15 0.6 0.25 0.5"), "one met1 track",
                 id="nfet-width-0.565"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.6 0.15 0.565 0.25 0.5"), "one met1 track",
                 id="pfet-width-0.565"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.415 0.15 0.6 0.25 0.5"), "finger width", id="nfet-width-0.415"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.6 0.15 0.6 0.25 0.405"), "ring width", id="ring-0.405"),
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.6 0.15 0.6 quarter 0.5"), "finite decimal",
                 id="pfet-length-word"),
    pytest.param(logic("{xor a b y}", "a b y vdd vss"), "must be inv, nand, nor or tri", id="stage-xor"),
    pytest.param(logic("{nand a y}", "a y vdd vss"), "must name 3 nets", id="nand-two-nets"),
    pytest.param(logic("{tri a en y}", "a en y vdd vss"), "must name 4 nets", id="tri-three-nets"),
    pytest.param(logic("{inv vdd y}", "y vdd vss"), "other than vdd", id="input-vdd"),
    pytest.param(logic("{inv a Y}", "a Y vdd vss"), "lower-case name", id="net-upper-case"),
    pytest.param(logic("{inv a x_n}", "a x_n vdd vss"), "x_*", id="net-x_n"),
    pytest.param(logic("{inv a a}", "a vdd vss"), "drives one of its own inputs", id="inverter-loop"),
    pytest.param(logic("", "a y vdd vss"), "at least one stage", id="no-stage"),
    pytest.param(logic("{inv a y} {inv b y}", "a b y vdd vss"), "only clocked inverters", id="two-inverters-one-net"),
    pytest.param(logic("{tri a e f y} {inv b y}", "a b e f y vdd vss"), "only clocked inverters",
                 id="clocked-and-plain-one-net"),
    pytest.param(logic("{inv a y}", "a y z vdd vss"), "is no net", id="port-unknown"),
    pytest.param(logic("{inv a y}", "a y a vdd vss"), "named twice", id="port-twice"),
    pytest.param(logic("{inv a y}", "a y vdd"), "must include vss", id="no-vss"),
    pytest.param(logic("{inv a y} {inv b z}", "a y z vdd vss"), "neither driven", id="input-undriven"),
    pytest.param(logic("{inv a y}", "a y vdd vss", name="9cell"), "cell name", id="name-digit"),
]


@pytest.mark.parametrize("call, phrase", ILLEGAL)
def test_illegal_parameters_stop(call, phrase, tmp_path, report):
    assert_refused(call, phrase, tmp_path, report)


# Refuse a row of one cell or of a cell not drawn, after a legal cell

@pytest.mark.parametrize("cells, phrase", [("cell", "at least two cells"), ("cell other", "not a logic cell")])
def test_illegal_row_stops(cells, phrase, tmp_path, report):
    result = run_magic(f"{logic('{inv a y}', 'a y vdd vss')}\nceral::logic_row row {{{cells}}} $out", tmp_path)
    message = ceral_message(result.stderr)
    written = files_under(tmp_path / "out")
    report(f"row of '{cells}': exit {result.returncode}, {message}; files {written}")
    assert result.returncode != 0
    assert message is not None and phrase in message
    assert written == ["gds/cell.gds"]


# Draw legal cells at the smallest sizes

LEGAL = [
    pytest.param(logic("{inv a y}", "a y vdd vss", "0.57 0.15 0.57 0.25 0.41"), "cell", ["a", "y", "vdd", "vss"],
                 id="inverter-minimum"),
    pytest.param(logic("{nand a b y} {nor y c z} {tri z e f w}", "a b c e f w vdd vss"), "cell",
                 ["a", "b", "c", "e", "f", "w", "vdd", "vss"], id="every-stage"),
    pytest.param(f"{logic('{inv a y}', 'a y vdd vss')}\n{logic('{nand a b y}', 'a b y vdd vss', name='gate')}\n"
                 "ceral::logic_row row {cell gate cell} $out", "row", [], id="row"),
]


@pytest.mark.parametrize("call, cell, ports", LEGAL)
def test_legal_run_writes_layout(call, cell, ports, tmp_path, report):
    result = run_magic(call, tmp_path)
    written = files_under(tmp_path / "out")
    report(f"exit {result.returncode}; files {written}")
    assert result.returncode == 0, result.stderr
    assert f"gds/{cell}.gds" in written
    assert not [name for name in written if name.startswith("netlist/")]

    # Read the port labels in their order
    layout = db.Layout()
    layout.read(str(tmp_path / "out" / "gds" / f"{cell}.gds"))
    assert cell in structure_names((tmp_path / "out" / "gds" / f"{cell}.gds").read_bytes())
    labels = sorted(shape.text.string for top in layout.top_cells() if top.name == cell
                    for layer in layout.layer_indexes() for shape in top.shapes(layer).each() if shape.is_text())
    report(f"{cell}: labels {labels}")
    assert labels == sorted(ports)


# Hold every built logic cell to one row height

def test_built_cells_share_one_height(report):
    boxes = {}
    for cell in CELLS:
        path = ROOT / "build" / "gds" / f"{cell}.gds"
        assert path.is_file(), f"no {path}: run make layouts"
        layout = db.Layout()
        layout.read(str(path))
        top = layout.cell(cell)
        assert top is not None
        tap = layout.find_layer(65, 44)
        box = top.dbbox_per_layer(tap)
        boxes[cell] = (round(box.bottom, 3), round(box.top, 3), round(box.left, 3))
    report("; ".join(f"{cell} taps from y {bottom} to {top}, left {left}" for cell, (bottom, top, left) in boxes.items()))
    assert len(set(boxes.values())) == 1
