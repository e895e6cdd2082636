# Rings check case generator

import pathlib
import sys

import klayout.db as db

# Keep this layer table apart from the check's own, so that a wrong number in either shows.
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)

# The MIM pitch differs in x and y, as in the real arrays.
SIDE = 4.0
PLATE = 0.14
PITCH_X = 6.0
PITCH_Y = 5.5
SITES = 4

# Size the transistor rows and rings
GATE = 0.15
CONTACTED = 0.8
WIDTH = 1.0
RING = 0.3
RING_MARGIN = 0.5

# A gap of 0.28 um is just past the 0.27 um diffusion-to-tap spacing, and a hairline is 5 nm.
GAP = 0.28
HAIRLINE = 0.005

SECOND_X = 60.0
MATCHED = ("--matched",)


def at(x, y):
    return f"({x:.3f}, {y:.3f})"


# Draw a box in um on one layer

def rect(cell, pair, left, bottom, right, upper):
    layer = cell.layout().layer(*pair)
    cell.shapes(layer).insert(db.DBox(min(left, right), min(bottom, upper), max(left, right), max(bottom, upper)))


def square(cell, pair, x, y, size):
    rect(cell, pair, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# Draw the active and dummy MIM units as subcells

def unit_cells(layout):
    active = layout.create_cell("mim_active")
    dummy = layout.create_cell("mim_dummy")
    for cell in (active, dummy):
        rect(cell, MET3, -PLATE, -PLATE, SIDE + PLATE, SIDE + PLATE)
        rect(cell, CAPM, 0, 0, SIDE, SIDE)
        rect(cell, MET4, 0.3, 0.3, SIDE - 0.3, SIDE - 0.3)
        for x in (1.5, 2.5):
            for y in (1.5, 2.5):
                square(cell, VIA3, x, y, 0.2)

    # Tie the dummy's bottom plate to its top plate through an east tab
    middle = SIDE / 2
    rect(dummy, MET3, SIDE, middle - 0.3, SIDE + 1.0, middle + 0.3)
    rect(dummy, MET4, SIDE - 0.3, middle - 0.3, SIDE + 1.0, middle + 0.3)
    square(dummy, VIA3, SIDE + 0.6, middle, 0.2)
    return active, dummy


# Place a 4 by 4 array, actives in the middle 2 by 2, and list the findings it should give

def mim_array(top, cells, left, missing=(), tied=True):
    active_cell, dummy_cell = cells
    present = {(column, row) for column in range(SITES) for row in range(SITES)} - set(missing)
    actives = []
    for column, row in sorted(present):
        inner = 1 <= column <= SITES - 2 and 1 <= row <= SITES - 2
        cell = active_cell if inner or not tied else dummy_cell
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left + column * PITCH_X, row * PITCH_Y)))
        if cell is active_cell:
            actives.append((column, row))
    findings = []
    for column, row in actives:
        for up in (1, 0, -1):
            for across in (-1, 0, 1):
                if (across, up) != (0, 0) and (column + across, row + up) not in present:
                    x = left + column * PITCH_X + SIDE / 2
                    y = row * PITCH_Y + SIDE / 2
                    findings.append(f"missing dummy: {top.name}, MIM unit at {at(x, y)} um "
                                    f"has no unit at {at(x + across * PITCH_X, y + up * PITCH_Y)}")
    return findings


# Draw one row of gates on a diffusion and return the diffusion box

def row(top, left, bottom, kinds, pmos=False):
    step = GATE + CONTACTED
    length = len(kinds) * GATE + (len(kinds) + 1) * CONTACTED
    rect(top, DIFF, left, bottom, left + length, bottom + WIDTH)
    rect(top, PSDM if pmos else NSDM, left - 0.125, bottom - 0.125, left + length + 0.125, bottom + WIDTH + 0.125)
    middle = bottom + WIDTH / 2
    sources = [left + index * step + CONTACTED / 2 for index in range(len(kinds) + 1)]

    # Contact every source and drain up to met1
    for x in sources:
        square(top, LICON, x, middle, 0.17)
        square(top, LI, x, middle, 0.35)
        square(top, MCON, x, middle, 0.17)
        square(top, MET1, x, middle, 0.32)

    for index, kind in enumerate(kinds):
        gate = left + CONTACTED + index * step + GATE / 2
        below = kind in ("right", "loose_right")
        pad = bottom - 0.4 if below else bottom + WIDTH + 0.4
        rect(top, POLY, gate - GATE / 2, bottom - 0.13, gate + GATE / 2, bottom + WIDTH + 0.13)
        reach = (pad - 0.2, bottom - 0.13) if below else (bottom + WIDTH + 0.13, pad + 0.2)
        rect(top, POLY, gate - 0.25, reach[0], gate + 0.25, reach[1])
        square(top, LICON, gate, pad, 0.17)
        square(top, LI, gate, pad, 0.35)
        square(top, MCON, gate, pad, 0.17)
        square(top, MET1, gate, pad, 0.32)
        west, east = sources[index], sources[index + 1]

        # Tie a left dummy to both sides in met1
        if kind == "left":
            rect(top, MET1, west - 0.16, middle - 0.16, east + 0.16, pad + 0.16)

        # Tie a right dummy to both sides in met2
        if kind == "right":
            for x, y in ((west, middle), (east, middle), (gate, pad)):
                square(top, VIA, x, y, 0.15)
            rect(top, MET2, west - 0.16, pad - 0.16, east + 0.16, middle + 0.16)

        # Tie a half dummy to its outer side only
        if kind == "half":
            rect(top, MET1, west - 0.16, middle - 0.16, gate + 0.16, pad + 0.16)
    return left, bottom, left + length, bottom + WIDTH


# Draw a frame between two boxes

def frame(top, pair, outer, inner):
    rect(top, pair, outer[0], outer[1], outer[2], inner[1])
    rect(top, pair, outer[0], inner[3], outer[2], outer[3])
    rect(top, pair, outer[0], outer[1], inner[0], outer[3])
    rect(top, pair, inner[2], outer[1], outer[2], outer[3])


def grow(box, amount):
    return box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount


# Draw a tap ring around a box and its pads, with an optional gap in its south side

def ring(top, box, kind, gap=0.0, margin=RING_MARGIN):
    inner = box[0] - margin, box[1] - margin - 0.6, box[2] + margin, box[3] + margin + 0.6
    outer = grow(inner, RING)
    middle = (inner[0] + inner[2]) / 2
    rect(top, TAP, outer[0], outer[1], middle - gap / 2, inner[1])
    rect(top, TAP, middle + gap / 2, outer[1], outer[2], inner[1])
    rect(top, TAP, outer[0], inner[3], outer[2], outer[3])
    rect(top, TAP, outer[0], inner[1], inner[0], inner[3])
    rect(top, TAP, inner[2], inner[1], outer[2], inner[3])
    frame(top, PSDM if kind == "p" else NSDM, grow(outer, 0.125), grow(inner, -0.125))
    return outer


# Write the finding lines the check should print

def center(box):
    return at((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def ring_finding(top, kind, box):
    tap = "p-tap" if kind == "NMOS" else "n-tap"
    return f"missing guard ring: {top.name}, {kind} group at {center(box)} has no closed {tap} ring"


def row_finding(top, box):
    return f"missing dummy: {top.name}, transistor row at {center(box)} does not end in a dummy gate"


# Draw an NMOS row in a p-tap ring and list its findings

def ringed_row(top, left, kinds, gap=0.0):
    box = row(top, left, 0.0, kinds)
    ring(top, box, "p", gap)
    guard = [ring_finding(top, "NMOS", box)] if gap else []
    ends_tied = kinds[0] == "left" and kinds[-1] == "right"
    return {"always": guard, "matched": [] if ends_tied else [row_finding(top, box)]}


def nothing():
    return {"always": [], "matched": []}


def merge(*expectations):
    return {key: sum((part[key] for part in expectations), []) for key in ("always", "matched")}


# Draw each case

def mim_ring(top, cells):
    return {"always": mim_array(top, cells, 0.0), "matched": []}


def mim_two_rings(top, cells):
    findings = mim_array(top, cells, 0.0) + mim_array(top, cells, SECOND_X)
    top.insert(db.DCellInstArray(cells[0].cell_index(), db.DTrans(2 * SECOND_X, 0.0)))
    return {"always": findings, "matched": []}


def mim_side_first(top, cells):
    west = [(0, row) for row in range(SITES)]
    return {"always": mim_array(top, cells, 0.0, west) + mim_array(top, cells, SECOND_X), "matched": []}


def mim_side_second(top, cells):
    north = [(column, SITES - 1) for column in range(SITES)]
    return {"always": mim_array(top, cells, 0.0) + mim_array(top, cells, SECOND_X, north), "matched": []}


def mim_corner_first(top, cells):
    corner = [(SITES - 1, SITES - 1)]
    return {"always": mim_array(top, cells, 0.0, corner) + mim_array(top, cells, SECOND_X), "matched": []}


def mim_corner_second(top, cells):
    corner = [(0, 0)]
    return {"always": mim_array(top, cells, 0.0) + mim_array(top, cells, SECOND_X, corner), "matched": []}


def mim_untied(top, cells):
    return {"always": mim_array(top, cells, 0.0, tied=False), "matched": []}


def pair_ring(top, cells):
    return ringed_row(top, 0.0, ["active", "active"])


def pair_gap(top, cells):
    return ringed_row(top, 0.0, ["active", "active"], GAP)


def pair_hairline(top, cells):
    return ringed_row(top, 0.0, ["active", "active"], HAIRLINE)


def pair_gap_first(top, cells):
    return merge(ringed_row(top, 0.0, ["active", "active"], GAP), ringed_row(top, 30.0, ["active", "active"]))


def pair_gap_second(top, cells):
    return merge(ringed_row(top, 0.0, ["active", "active"]), ringed_row(top, 30.0, ["active", "active"], GAP))


def group_two_diffusions(top, cells):
    first = row(top, 0.0, 0.0, ["active", "active"])
    second = row(top, first[2] + 1.0, 0.0, ["active", "active"])
    ring(top, (first[0], first[1], second[2], second[3]), "p")
    return nothing()


def group_split_ring(top, cells):
    # The second diffusion is 1.9 um from the first, so both form one group that the ring splits.
    first = row(top, 0.0, 0.0, ["active", "active"])
    second = row(top, first[2] + 1.9, 0.0, ["active", "active"])
    ring(top, first, "p", margin=0.5)
    box = (first[0], first[1], second[2], second[3])
    return {"always": [ring_finding(top, "NMOS", box)], "matched": []}


def pmos_ntap_ring(top, cells):
    box = row(top, 0.0, 0.0, ["active", "active"], pmos=True)
    outer = ring(top, box, "n")
    rect(top, NWELL, *grow(outer, 0.2))
    return nothing()


def pmos_ptap_ring(top, cells):
    box = row(top, 0.0, 0.0, ["active", "active"], pmos=True)
    ring(top, box, "p", margin=1.5)
    rect(top, NWELL, box[0] - 0.6, box[1] - 1.0, box[2] + 0.6, box[3] + 1.0)
    return {"always": [ring_finding(top, "PMOS", box)], "matched": []}


def nmos_ntap_ring(top, cells):
    box = row(top, 0.0, 0.0, ["active", "active"])
    outer = ring(top, box, "n")
    frame(top, NWELL, grow(outer, 0.2), grow(outer, -RING - 0.2))
    return {"always": [ring_finding(top, "NMOS", box)], "matched": []}


def matched_dummies(top, cells):
    return ringed_row(top, 0.0, ["left", "active", "active", "right"])


def matched_bare(top, cells):
    return ringed_row(top, 0.0, ["active", "active"])


def matched_one_end(top, cells):
    return ringed_row(top, 0.0, ["left", "active", "active", "loose_right"])


def matched_half_tied(top, cells):
    return ringed_row(top, 0.0, ["half", "active", "active", "right"])


def matched_first(top, cells):
    return merge(ringed_row(top, 0.0, ["active", "active"]), ringed_row(top, 30.0, ["left", "active", "active", "right"]))


def matched_second(top, cells):
    return merge(ringed_row(top, 0.0, ["left", "active", "active", "right"]), ringed_row(top, 30.0, ["active", "active"]))


def mixed_faults(top, cells):
    corner = mim_array(top, cells, 0.0, [(0, SITES - 1)])
    rows = ringed_row(top, 40.0, ["active", "active"], GAP)
    return {"always": corner + rows["always"], "matched": rows["matched"]}


def no_devices(top, cells):
    rect(top, MET1, 0, 0, 10, 1)
    return nothing()


DRAWINGS = {function.__name__: function for function in (
    mim_ring, mim_two_rings, mim_side_first, mim_side_second, mim_corner_first, mim_corner_second, mim_untied,
    pair_ring, pair_gap, pair_hairline, pair_gap_first, pair_gap_second, group_two_diffusions, group_split_ring,
    pmos_ntap_ring, pmos_ptap_ring, nmos_ntap_ring,
    matched_dummies, matched_bare, matched_one_end, matched_half_tied, matched_first, matched_second,
    mixed_faults, no_devices,
)}

# Name each case by its drawing, flags and the words its error must hold
RUNS = {
    "mim_ring": ("mim_ring", (), None),
    "mim_two_rings": ("mim_two_rings", (), None),
    "mim_side_first": ("mim_side_first", (), None),
    "mim_side_second": ("mim_side_second", (), None),
    "mim_corner_first": ("mim_corner_first", (), None),
    "mim_corner_second": ("mim_corner_second", (), None),
    "mim_untied": ("mim_untied", (), None),
    "pair_ring": ("pair_ring", (), None),
    "pair_gap": ("pair_gap", (), None),
    "pair_hairline": ("pair_hairline", (), None),
    "pair_gap_first": ("pair_gap_first", (), None),
    "pair_gap_second": ("pair_gap_second", (), None),
    "group_two_diffusions": ("group_two_diffusions", (), None),
    "group_split_ring": ("group_split_ring", (), None),
    "pmos_ntap_ring": ("pmos_ntap_ring", (), None),
    "pmos_ptap_ring": ("pmos_ptap_ring", (), None),
    "nmos_ntap_ring": ("nmos_ntap_ring", (), None),
    "matched_dummies": ("matched_dummies", MATCHED, None),
    "matched_bare": ("matched_bare", MATCHED, None),
    "matched_bare_unflagged": ("matched_bare", (), None),
    "matched_one_end": ("matched_one_end", MATCHED, None),
    "matched_half_tied": ("matched_half_tied", MATCHED, None),
    "matched_first": ("matched_first", MATCHED, None),
    "matched_second": ("matched_second", MATCHED, None),
    "mixed_faults": ("mixed_faults", MATCHED, None),
    "empty_file": ("empty_file", (), "empty file"),
    "not_gds": ("not_gds", (), "not a GDS file"),
    "truncated_gds": ("truncated_gds", (), "cannot read GDS"),
    "missing_file": ("missing_file", (), "no such file"),
    "missing_cell": ("mim_ring", (), "no cell"),
    "no_devices": ("no_devices", (), "nothing to check"),
    "matched_no_rows": ("mim_ring", MATCHED, "no transistor row"),
}


# Write one drawing as its own GDS file

def write_drawing(folder, name):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = unit_cells(layout)
    top = layout.create_cell(name)
    expected = DRAWINGS[name](top, cells)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path, expected


# Write every case into the folder and return what each should give

def build(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawings = {name: write_drawing(folder, name) for name in DRAWINGS}

    # Write the files the check must refuse
    (folder / "empty_file.gds").write_bytes(b"")
    (folder / "not_gds.gds").write_text("HEADER 600\nBGNLIB\nthis is text, not a layout\n")
    (folder / "truncated_gds.gds").write_bytes(drawings["mim_ring"][0].read_bytes()[:80])

    cases = {}
    for name, (drawing, flags, message) in RUNS.items():
        if drawing in drawings:
            path, expected = drawings[drawing]
            findings = expected["always"] + (expected["matched"] if flags else [])
        else:
            path, findings = folder / f"{drawing}.gds", []
        cell = "no_such_cell" if name == "missing_cell" else drawing
        code = 2 if message else (1 if findings else 0)
        cases[name] = {"path": path, "cell": cell, "flags": flags, "code": code,
                       "findings": [] if message else findings, "message": message}
    return cases


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    for name, case in build(sys.argv[1]).items():
        print(f"{name}: {case['path'].name} {case['cell']} {' '.join(case['flags'])} exit {case['code']}")
