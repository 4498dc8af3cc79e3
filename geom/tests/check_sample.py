import os
import re
import sys

import klayout.db as db

failures = []


def check(condition, message):
    if not condition:
        failures.append(message)


def region_of(shapes):
    region = db.Region()
    for points in shapes:
        region.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return region


def same(a, b):
    return (a ^ b).is_empty()


# LISTING
def read_listing(path):
    cells = {}
    current = None
    bbox = None
    with open(path) as listing:
        for line in listing:
            words = line.split()
            if not words:
                continue
            if words[0] == "cell":
                current = cells.setdefault(words[1], {"shapes": {}, "labels": set(), "refs": set()})
            elif words[0] == "shape":
                numbers = [int(w) for w in words[1:]]
                points = list(zip(numbers[2::2], numbers[3::2]))
                current["shapes"].setdefault((numbers[0], numbers[1]), []).append(points)
            elif words[0] == "label":
                current["labels"].add((int(words[1]), int(words[2]), int(words[3]), int(words[4]), words[5]))
            elif words[0] == "ref":
                current["refs"].add((words[1], int(words[2]), int(words[3]), words[4]))
            elif words[0] == "bbox":
                bbox = tuple(int(w) for w in words[1:])
            else:
                raise ValueError(f"{path}: unexpected line {line!r}")
    if not cells or bbox is None:
        raise ValueError(f"{path}: no cells or no bbox")
    return cells, bbox


ORIENTS = {"r0": "R0", "m0": "MX", "m90": "MY", "r180": "R180"}


# GDS
def check_gds(path, cells, bbox):
    layout = db.Layout()
    layout.read(path)
    check(abs(layout.dbu - 0.001) < 1e-12, f"database unit {layout.dbu}")
    names = {cell.name for cell in layout.each_cell()}
    check(names == set(cells), f"cells {sorted(names)} against {sorted(cells)}")
    top = layout.top_cell()
    check(top.name == "geom_sample", f"top cell {top.name}")

    for name, expected in cells.items():
        cell = layout.cell(name)
        if cell is None:
            continue
        seen_layers = set()
        labels = set()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            key = (info.layer, info.datatype)
            shapes = cell.shapes(index)
            boundaries = []
            for shape in shapes.each():
                if shape.is_text():
                    text = shape.text
                    labels.add((info.layer, info.datatype, text.x, text.y, text.string))
                elif shape.is_polygon() or shape.is_box() or shape.is_path():
                    boundaries.append(shape.polygon)
            if boundaries:
                seen_layers.add(key)
                want = expected["shapes"].get(key, [])
                check(len(boundaries) == len(want), f"{name} {key}: {len(boundaries)} shapes against {len(want)}")
                check(same(db.Region(boundaries), region_of(want)), f"{name} {key}: shapes differ")
        check(seen_layers == set(expected["shapes"]), f"{name}: layers {sorted(seen_layers)}")
        check(labels == expected["labels"], f"{name}: labels {sorted(labels)} against {sorted(expected['labels'])}")
        refs = {(i.cell.name, i.trans.disp.x, i.trans.disp.y, ORIENTS.get(str(i.trans).split()[0], "?"))
                for i in cell.each_inst()}
        check(refs == expected["refs"], f"{name}: references {sorted(refs)}")

    box = top.bbox()
    check((box.left, box.bottom, box.right, box.top) == bbox == (-240, -220, 6240, 4170), f"bbox {box} and {bbox}")

    # placements worked out from the leaf's GatPoly box (100, 300, 250, 700)
    def flat(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    gates = [(4100, 800, 4250, 1200), (4100, 2800, 4250, 3200), (5550, 800, 5700, 1200),
             (5550, 2800, 5700, 3200), (3650, 1300, 3800, 1700), (2650, 1600, 2800, 2000)]
    want = db.Region([db.Box(*box) for box in gates])
    check(same(flat(5, 0), want), f"flattened GatPoly {flat(5, 0)}")

    # the leaf's Metal2 L under MX at (4000, 3500)
    corner = db.Region(db.Box(4000, 2900, 4700, 3600)) & flat(10, 0)
    l_shape = region_of([[(4000, 3500), (4600, 3500), (4600, 3300), (4200, 3300), (4200, 3000), (4000, 3000)]])
    check(same(corner, l_shape), f"mirrored Metal2 {corner}")

    # pin labels sit at the pin centre, snapped down to the grid
    top_labels = cells["geom_sample"]["labels"]
    for label in [(50, 25, 3100, 1750, "D"), (8, 25, 3000, 0, "VSS"), (10, 25, 1200, 1100, "B"),
                  (10, 25, 1400, 1350, "B"), (10, 25, 1100, 1100, "B_probe")]:
        check(label in top_labels, f"label {label} missing")
    return layout


# LEF
def parse_lef(path):
    with open(path) as source:
        text = source.read()
    statements = [s.strip() for s in text.split(";")]
    check(statements[0] == "VERSION 5.8", f"first statement {statements[0]!r}")
    check(text.rstrip().endswith("END LIBRARY"), "no END LIBRARY at the end")
    check(re.search(r"^END geom_sample$", text, re.M) is not None, "no END of the macro")
    check(re.search(r"^  CLASS BLOCK ;$", text, re.M) is not None, "no CLASS BLOCK")
    check(re.search(r"^  SIZE 6 BY 4 ;$", text, re.M) is not None, "no SIZE 6 BY 4")
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;\n(.*?)^  END \1$", text, re.M | re.S):
        pins[match.group(1)] = (match.group(2), match.group(3))
    return pins


def check_lef(path, layout):
    pins = parse_lef(path)
    want = {"VSS": ("INOUT", "GROUND"), "VDD": ("INOUT", "POWER"), "A": ("INPUT", "SIGNAL"),
            "B": ("OUTPUT", "SIGNAL"), "C": ("INPUT", "SIGNAL"), "D": ("INOUT", "SIGNAL")}
    check(pins == want, f"LEF pins {pins}")

    lef = db.Layout()
    lef.read(path)
    macro = lef.cell("geom_sample")
    if macro is None:
        raise ValueError(f"{path}: no macro geom_sample")
    check(abs(lef.dbu - 0.001) < 1e-12, f"LEF database unit {lef.dbu}")
    layers = {lef.get_info(i).name: i for i in lef.layer_indexes()}

    def lef_region(name):
        index = layers.get(name)
        return db.Region() if index is None else db.Region(macro.shapes(index))

    outline = lef_region("OUTLINE").bbox()
    check((outline.left, outline.bottom, outline.right, outline.top) == (0, 0, 6000, 4000), f"outline {outline}")

    top = layout.top_cell()
    for number, metal in [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4")]:
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        pin_drawn = db.Region(top.shapes(layout.layer(number, 2)))
        pin = lef_region(metal + ".PIN")
        obstruction = lef_region(metal + ".OBS")
        check(same(pin, pin_drawn), f"{metal}: LEF pins differ from the pin shapes")
        check(same(pin + obstruction, drawn), f"{metal}: LEF pins and OBS differ from the drawn metal")
        check((pin & obstruction).is_empty(), f"{metal}: OBS overlaps a pin")
    check(lef_region("Metal2.PIN").area() == 170000, "pin B is not 0.17 um2")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: check_sample.py GDS LEF LISTING")
    cells, bbox = read_listing(sys.argv[3])
    try:
        layout = check_gds(sys.argv[1], cells, bbox)
    except RuntimeError as error:
        sys.exit(f"cannot read {os.path.basename(sys.argv[1])}: {error}")
    try:
        check_lef(sys.argv[2], layout)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"cannot read {os.path.basename(sys.argv[2])}: {error}")
    for failure in failures:
        print("FAIL", failure)
    if failures:
        sys.exit(1)
    print("sample GDS and LEF match")


main()
