"""xor.py -- KLayout XOR of one cell against every cell of a reference GDS (klayout.db).

    $PYTHON_EXE checks/xor.py --kit KIT.gds --gds CELL.gds --top NAME \
        --layers "1/0 5/0 8/0" --orients "R0 MX MY R180" --boundary 189/4

For each cell of KIT.gds and each orientation, the cell NAME of CELL.gds is
turned (R0, MX: mirror at the x axis, MY: mirror at the y axis, R180) and
shifted so that the lower-left corner of its prBoundary (the box on the
--boundary layer in the top cell itself; the bounding box of the compared
layers when there is none) lies on that of the kit cell. Then each layer is
XORed (merged shapes, both cells flattened) and the XOR areas are summed.
A cell whose XOR is empty on every layer, in some orientation, is equal to
that kit cell.

Output, one record a line (areas in um2):

    cell <name> dbu <um> align <prBoundary|bbox> area <layer>=<um2> ...
    kit <kitcell> <orient> <total> <layer>=<um2> ...     (every cell, orientation)
    closest <kitcell> <orient> <total> <layer>=<um2> ...
    equal <kitcell> <orient>                              (one line each, if any)
    summary kitcells <n> compared <n> equal <n>
    done

Exit 0 when the comparison ran (the verdict is in the text), 2 for bad
arguments, 3 when the kit GDS is missing or unreadable or holds no cell,
4 when the cell's GDS is missing or unreadable or lacks the top cell.
"""

import argparse
import os
import re
import sys

import klayout.db as db

ORIENTS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def layer_pair(word):
    """LAYER/DT -> (layer, datatype)."""
    m = re.match(r"^([0-9]+)/([0-9]+)$", word)
    if not m:
        raise argparse.ArgumentTypeError(f"'{word}' is not LAYER/DATATYPE")
    return int(m.group(1)), int(m.group(2))


def read(path, code, what):
    """A layout read from PATH, or exit CODE."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        print(f"xor: missing or empty {what}: {path}", file=sys.stderr)
        sys.exit(code)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as exc:  # any reader failure is an unreadable file
        print(f"xor: unreadable {what} {path}: {exc}", file=sys.stderr)
        sys.exit(code)
    return ly


def regions(ly, cell, layers, scale):
    """Merged regions of the layers of a cell (flattened), in kit database units."""
    out = []
    for lay, dt in layers:
        li = ly.find_layer(lay, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if scale != 1:
            r = r.transformed(db.ICplxTrans(scale))
        r.merge()
        out.append(r)
    return out


def reference(ly, cell, bnd, regs, scale):
    """The alignment box: the cell's own prBoundary box, else the bbox of the regions."""
    li = ly.find_layer(*bnd)
    if li is not None:
        boxes = [s.bbox() for s in cell.shapes(li).each()
                 if s.is_box() or s.is_polygon() or s.is_simple_polygon() or s.is_path()]
        if len(boxes) == 1:
            return boxes[0].transformed(db.ICplxTrans(scale)), "prBoundary"
    box = db.Box()
    for r in regs:
        box += r.bbox()
    return box, "bbox"


def fmt_areas(names, areas):
    """'1/0=0.000 5/0=...' for the record lines."""
    return " ".join(f"{n}={a:.6f}" for n, a in zip(names, areas))


def main():
    ap = argparse.ArgumentParser(description="XOR a cell against every cell of a kit GDS")
    ap.add_argument("--kit", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--layers", required=True)
    ap.add_argument("--orients", required=True)
    ap.add_argument("--boundary", required=True, type=layer_pair)
    a = ap.parse_args()
    try:
        layers = [layer_pair(w) for w in a.layers.split()]
    except argparse.ArgumentTypeError as exc:
        ap.error(str(exc))
    orients = a.orients.split()
    for o in orients:
        if o not in ORIENTS:
            ap.error(f"unknown orientation '{o}' (known: {' '.join(ORIENTS)})")
    if not layers or not orients:
        ap.error("no layers or no orientations")
    names = [f"{lay}/{dt}" for lay, dt in layers]

    kit = read(a.kit, 3, "kit GDS")
    kitcells = [c for c in kit.each_cell()]
    if not kitcells:
        print(f"xor: kit GDS {a.kit} holds no cell", file=sys.stderr)
        sys.exit(3)
    ly = read(a.gds, 4, "cell GDS")
    if not ly.has_cell(a.top):
        print(f"xor: cell {a.top} not in {a.gds}", file=sys.stderr)
        sys.exit(4)
    scale = ly.dbu / kit.dbu
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        print(f"xor: database unit {ly.dbu} of {a.gds} is not a multiple of the kit's {kit.dbu}",
              file=sys.stderr)
        sys.exit(4)
    scale = int(round(scale))
    top = ly.cell(a.top)
    mine = regions(ly, top, layers, scale)
    mine_ref, how = reference(ly, top, a.boundary, mine, scale)
    area2 = kit.dbu * kit.dbu
    my_areas = [r.area() * area2 for r in mine]
    print(f"cell {a.top} dbu {ly.dbu} align {how} area {fmt_areas(names, my_areas)}")
    if sum(my_areas) == 0:
        # nothing to compare: the check cannot run on this cell
        print(f"xor: cell {a.top} has no shape on {' '.join(names)}", file=sys.stderr)
        sys.exit(4)

    best = None
    equal = []
    compared = 0
    for kc in sorted(kitcells, key=lambda c: c.name):
        theirs = regions(kit, kc, layers, 1)
        kit_ref, _ = reference(kit, kc, a.boundary, theirs, 1)
        for o in orients:
            t = db.Trans(ORIENTS[o], 0, 0)
            ref = mine_ref.transformed(t)
            shift = db.Trans(kit_ref.p1 - ref.p1)
            full = shift * t
            xors = [m.transformed(full) ^ k for m, k in zip(mine, theirs)]
            areas = [x.area() * area2 for x in xors]
            total = sum(areas)
            compared += 1
            print(f"kit {kc.name} {o} {total:.6f} {fmt_areas(names, areas)}")
            if best is None or total < best[2]:
                best = (kc.name, o, total, areas)
            if all(x.is_empty() for x in xors):
                equal.append((kc.name, o))
    print(f"closest {best[0]} {best[1]} {best[2]:.6f} {fmt_areas(names, best[3])}")
    for name, o in equal:
        print(f"equal {name} {o}")
    print(f"summary kitcells {len(kitcells)} compared {compared} equal {len(equal)}")
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
