# Dummy and guard ring check

import argparse
import collections
import pathlib
import sys
import traceback

import klayout.db as db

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
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)

GDS_HEADER = b"\x00\x06\x00\x02"
GROUP_REACH_UM = 2.0

# Units closer than this in um stand on the same site, row or column.
SITE_TOLERANCE_UM = 0.01

NEIGHBOUR_SITES = [(across, up) for up in (1, 0, -1) for across in (-1, 0, 1) if (across, up) != (0, 0)]


class Unreadable(Exception):
    pass


# Format a coordinate pair in um

def at(x, y):
    return f"({x:.3f}, {y:.3f})"


def say(text):
    print(f"rings: {text}", flush=True)


def tell(findings):
    for finding in findings:
        print(finding, flush=True)
    return findings


# Read the GDS and flatten the cell

def load(path, cell_name):
    file = pathlib.Path(path)
    if not file.is_file():
        raise Unreadable(f"no such file: {path}")
    with file.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise Unreadable(f"empty file: {path}")
    if head != GDS_HEADER:
        raise Unreadable(f"not a GDS file (no GDS header record): {path}")
    layout = db.Layout()
    try:
        layout.read(str(file))
    except RuntimeError as error:
        raise Unreadable(f"cannot read GDS {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise Unreadable(f"no cell {cell_name} in {path} (top cells: {names})")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Pick a point inside a polygon for probing

def inner_point(polygon):
    for part in polygon.decompose_trapezoids():
        point = part.bbox().center()
        if polygon.inside(point):
            return point
    raise Unreadable(f"cannot find a point inside the polygon {polygon}")


def center_um(box, scale):
    return (box.left + box.right) / 2 * scale, (box.bottom + box.top) / 2 * scale


# Split units into clusters of neighbours

def clusters(boxes):
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join units whose gap is at most the side of the smaller one
    for first, one in enumerate(boxes):
        for second in range(first + 1, len(boxes)):
            other = boxes[second]
            gap_x = max(one.left - other.right, other.left - one.right, 0)
            gap_y = max(one.bottom - other.top, other.bottom - one.top, 0)
            reach = min(one.width(), one.height(), other.width(), other.height())
            if max(gap_x, gap_y) <= reach:
                parent[root(first)] = root(second)
    groups = collections.defaultdict(list)
    for index in range(len(boxes)):
        groups[root(index)].append(index)
    return sorted(groups.values(), key=lambda members: min((boxes[index].left, boxes[index].bottom) for index in members))


# Find the commonest nearest step along one axis

def pitch(centers, axis, tolerance):
    other = 1 - axis
    counts = collections.Counter()
    for one in centers:
        steps = [abs(two[axis] - one[axis]) for two in centers
                 if abs(two[other] - one[other]) <= tolerance and abs(two[axis] - one[axis]) > tolerance]
        if steps:
            counts[round(min(steps))] += 1
    if not counts:
        return None
    return min(counts, key=lambda step: (-counts[step], step))


# Index unit centers by tolerance cells

def site_index(centers, tolerance):
    return {(round(x / tolerance), round(y / tolerance)) for x, y in centers}


def occupied(index, site, tolerance):
    column, row = round(site[0] / tolerance), round(site[1] / tolerance)
    return any((column + across, row + up) in index for across in (-1, 0, 1) for up in (-1, 0, 1))


# Check every MIM array for its dummy ring

def check_arrays(layout, cell, name):
    scale = layout.dbu
    tolerance = SITE_TOLERANCE_UM / scale
    capm = region(layout, cell, CAPM)
    met3 = region(layout, cell, MET3)

    # Mark the tied dummy units
    tie_cuts = region(layout, cell, VIA3).outside(capm)
    tied_plates = met3.interacting(tie_cuts)
    dummies = {polygon.bbox() for polygon in capm.interacting(tied_plates).each()}

    boxes = sorted((polygon.bbox() for polygon in capm.each()), key=lambda box: (box.left, box.bottom))
    say(f"{len(boxes)} capm units, {len(dummies)} of them tied as dummies")
    findings = []
    arrays = [members for members in clusters(boxes) if len(members) >= 2]
    for number, members in enumerate(arrays, start=1):
        units = [boxes[index] for index in members]
        centers = [((box.left + box.right) / 2, (box.bottom + box.top) / 2) for box in units]
        step_x = pitch(centers, 0, tolerance)
        step_y = pitch(centers, 1, tolerance)

        # An axis without a neighbour takes the unit size plus the gap of the other axis.
        if step_x is None and step_y is None:
            gap = min(max(two.left - one.right, two.bottom - one.top, one.left - two.right, one.bottom - two.top, 0)
                      for one in units for two in units if one != two)
            step_x = units[0].width() + gap
            step_y = units[0].height() + gap
        elif step_x is None:
            step_x = units[0].width() + step_y - units[0].height()
        elif step_y is None:
            step_y = units[0].height() + step_x - units[0].width()

        active = [center for box, center in zip(units, centers) if box not in dummies]
        extent = db.Box()
        for box in units:
            extent += box
        say(f"MIM array {number} of {len(arrays)} at {at(*center_um(extent, scale))} um: "
            f"{len(units)} units, {len(active)} active, pitch {step_x * scale:.3f} x {step_y * scale:.3f} um")

        # Look around every active unit
        index = site_index(centers, tolerance)
        for x, y in active:
            for across, up in NEIGHBOUR_SITES:
                site = (x + across * step_x, y + up * step_y)
                if not occupied(index, site, tolerance):
                    findings.append(f"missing dummy: {name}, MIM unit at {at(x * scale, y * scale)} um "
                                    f"has no unit at {at(site[0] * scale, site[1] * scale)}")
    if not arrays:
        say("no MIM array (a lone capacitor is not an array)")
    return findings, len(boxes)


# Check that every transistor group sits inside its tap ring

def check_guard_rings(layout, cell, name, gates, diff):
    scale = layout.dbu
    nwell = region(layout, cell, NWELL)
    tap = region(layout, cell, TAP)
    rings = {
        "PMOS": ("n-tap", (tap & region(layout, cell, NSDM) & nwell).merged()),
        "NMOS": ("p-tap", ((tap & region(layout, cell, PSDM)) - nwell).merged()),
    }
    kinds = {"PMOS": gates.inside(nwell), "NMOS": gates.not_inside(nwell)}
    findings = []
    for kind in ("NMOS", "PMOS"):
        ring_name, taps = rings[kind]

        # Collect the holes of the merged taps
        holes = db.Region()
        for polygon in taps.each():
            for hole in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))

        # Group diffusions within 2 um
        typed = diff.interacting(kinds[kind])
        reach = int(round(GROUP_REACH_UM / scale / 2))
        blobs = sorted(typed.sized(reach).merged().each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        for blob in blobs:
            members = typed.interacting(db.Region(blob))
            box = members.bbox()
            count = kinds[kind].interacting(members).count()
            closed = not db.Region(box).inside(holes).is_empty()
            where = at(*center_um(box, scale))
            say(f"{kind} group at {where}: {count} gates, closed {ring_name} ring {'found' if closed else 'not found'}")
            if not closed:
                findings.append(f"missing guard ring: {name}, {kind} group at {where} has no closed {ring_name} ring")
    return findings


# Extract nets up to met2

def extract(layout, cell, diff, poly):
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    layers = {}
    for label, pair in (("licon", LICON), ("li", LI), ("mcon", MCON), ("met1", MET1), ("via", VIA), ("met2", MET2), ("tap", TAP)):
        layers[label] = region(layout, cell, pair)
    layers["poly"] = poly
    layers["terminals"] = (diff - poly).merged()
    for label, shapes in layers.items():
        extractor.register(shapes, label)
    for label in layers:
        extractor.connect(layers[label])
    for lower, upper in (("poly", "licon"), ("terminals", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via"), ("via", "met2")):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    return extractor, layers


def net_at(extractor, shapes, polygon):
    net = extractor.probe_net(shapes, inner_point(polygon))
    if net is None:
        raise Unreadable(f"no net found on the shape {polygon}")
    return net.cluster_id


# Tell a dummy gate by its ties

def is_dummy(extractor, layers, sides, gate):
    gate_net = net_at(extractor, layers["poly"], gate)
    neighbours = list(sides.interacting(db.Region(gate)).each())
    return bool(neighbours) and all(net_at(extractor, layers["terminals"], side) == gate_net for side in neighbours)


# Check the ends of every row

def check_rows(layout, cell, name, gates, diff, poly):
    scale = layout.dbu
    extractor, layers = extract(layout, cell, diff, poly)
    findings = []
    rows = [polygon for polygon in diff.each() if gates.inside(db.Region(polygon)).count() >= 2]
    rows.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not rows:
        raise Unreadable(f"--matched given, but {name} has no transistor row (a diffusion crossed by two or more gates)")
    for row in rows:
        box = row.bbox()
        axis = 0 if box.width() >= box.height() else 1
        row_gates = sorted(gates.inside(db.Region(row)).each(),
                           key=lambda gate: (gate.bbox().center().x, gate.bbox().center().y)[axis])
        sides = layers["terminals"] & db.Region(row)
        ends = [is_dummy(extractor, layers, sides, row_gates[0]), is_dummy(extractor, layers, sides, row_gates[-1])]
        where = at(*center_um(box, scale))
        say(f"transistor row at {where}: {len(row_gates)} gates, first gate {'dummy' if ends[0] else 'active'}, "
            f"last gate {'dummy' if ends[1] else 'active'}")
        if not all(ends):
            findings.append(f"missing dummy: {name}, transistor row at {where} does not end in a dummy gate")
    return findings


def main():
    parser = argparse.ArgumentParser(description="Check the dummies and guard rings of one GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--matched", action="store_true", help="require a dummy gate at both ends of every transistor row")
    arguments = parser.parse_args()

    try:
        say(f"reading {arguments.gds}, cell {arguments.cell}")
        layout, cell = load(arguments.gds, arguments.cell)
        diff = region(layout, cell, DIFF)
        poly = region(layout, cell, POLY)
        gates = (poly & diff).merged()

        say("checking MIM arrays for dummy rings")
        findings, units = check_arrays(layout, cell, arguments.cell)
        tell(findings)

        # Refuse a cell with nothing to check
        if units == 0 and gates.is_empty():
            raise Unreadable(f"nothing to check in {arguments.cell}: no capm (89/44) and no poly (66/20) over diffusion (65/20)")

        say(f"checking guard rings of {gates.count()} gates")
        findings += tell(check_guard_rings(layout, cell, arguments.cell, gates, diff))
        if arguments.matched:
            say("checking matched rows for end dummies")
            findings += tell(check_rows(layout, cell, arguments.cell, gates, diff, poly))
    except Unreadable as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"rings: error: the check could not run: {error}", file=sys.stderr)
        return 2

    say(f"{arguments.cell}: {len(findings)} finding{'' if len(findings) == 1 else 's'}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
