"""lefpins.py -- do a LEF's pin shapes lie on the labelled shapes of the GDS? (klayout.db)

    $PYTHON_EXE checks/lefpins.py CELL.gds TOP PINS.txt

PINS.txt, written by checks/lef.tcl from the LEF (lengths in um, already
moved from LEF coordinates to the GDS's by the LEF ORIGIN):

    size X0 Y0 W H BOUND/DT             the LEF SIZE at the GDS's lower-left
                                        corner X0 Y0 (minus the LEF ORIGIN),
                                        and the prBoundary layer
    rect PIN DRAW/DT TEXT/DT X1 Y1 X2 Y2
    poly PIN DRAW/DT TEXT/DT X1 Y1 X2 Y2 X3 Y3 ...

A pin shape passes when it lies wholly on the merged DRAW shapes of the top
cell (flattened) that carry a TEXT label named PIN (the label's point inside
or on the edge of the shape). Output, one line a record:

    size ok|bad LEF <box> prBoundary <boxes>   (ok: one prBoundary, that box)
    ok|off PIN <shape> uncovered <um2> (labels <n>)
    done

Exit 0 when every record was read and checked (the verdicts are in the text),
3 for a missing or unreadable GDS, top cell or pins file.
"""

import re
import sys

import klayout.db as db


def fail(msg):
    """Stop with exit 3."""
    print(f"lefpins: {msg}", file=sys.stderr)
    sys.exit(3)


def lp(ly, word):
    """Layer index of LAYER/DT (None if the layout lacks it)."""
    m = re.match(r"^([0-9]+)/([0-9]+)$", word)
    if not m:
        fail(f"'{word}' is not LAYER/DATATYPE")
    return ly.find_layer(int(m.group(1)), int(m.group(2)))


def num(ly, word):
    """A length in um to database units (exact to 1e-6 dbu, else an error)."""
    try:
        v = float(word) / ly.dbu
    except ValueError:
        fail(f"'{word}' is not a number")
    if abs(v - round(v)) > 1e-6:
        fail(f"{word} um is not a whole number of database units")
    return int(round(v))


def labelled(ly, top, draw, text, pin, cache):
    """The merged DRAW polygons of TOP carrying a TEXT label PIN; and the label count."""
    key = (draw, text, pin)
    if key in cache:
        return cache[key]
    li, lt = lp(ly, draw), lp(ly, text)
    shapes = db.Region() if li is None else db.Region(top.begin_shapes_rec(li))
    shapes.merge()
    points = []
    if lt is not None:
        it = top.begin_shapes_rec(lt)
        while not it.at_end():
            s = it.shape()
            if s.is_text() and s.text_string == pin:
                points.append(it.trans() * s.text_pos)
            it.next()
    carrying = db.Region()
    for poly in shapes.each():
        if any(poly.inside(p) for p in points):
            carrying.insert(poly)
    cache[key] = (carrying, len(points))
    return cache[key]


def main(argv):
    if len(argv) != 4:
        fail("usage: lefpins.py CELL.gds TOP PINS.txt")
    ly = db.Layout()
    try:
        ly.read(argv[1])
    except Exception as exc:  # any reader failure is an unreadable GDS
        fail(f"unreadable GDS {argv[1]}: {exc}")
    if not ly.has_cell(argv[2]):
        fail(f"cell {argv[2]} not in {argv[1]}")
    top = ly.cell(argv[2])
    try:
        with open(argv[3], encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as exc:
        fail(f"unreadable pins file: {exc}")
    cache = {}
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0] == "size" and len(w) == 6:
            want = db.Box(num(ly, w[1]), num(ly, w[2]),
                          num(ly, w[1]) + num(ly, w[3]), num(ly, w[2]) + num(ly, w[4]))
            li = lp(ly, w[5])
            boxes = [] if li is None else [s.bbox() for s in top.shapes(li).each()
                                           if not s.is_text()]
            word = "ok" if len(boxes) == 1 and boxes[0] == want else "bad"
            found = " ".join(str(b.to_dtype(ly.dbu)) for b in boxes) or "none"
            print(f"size {word} LEF {want.to_dtype(ly.dbu)} prBoundary {found}")
        elif w[0] in ("rect", "poly") and len(w) >= 8:
            pin, draw, text = w[1], w[2], w[3]
            xy = [num(ly, v) for v in w[4:]]
            if w[0] == "rect" and len(xy) == 4:
                shape = db.Region(db.Box(*xy))
            elif w[0] == "poly" and len(xy) >= 6 and len(xy) % 2 == 0:
                shape = db.Region(db.Polygon([db.Point(xy[i], xy[i + 1])
                                              for i in range(0, len(xy), 2)]))
            else:
                fail(f"cannot read '{line}'")
            carrying, nlab = labelled(ly, top, draw, text, pin, cache)
            rest = shape - carrying
            word = "ok" if rest.is_empty() and nlab > 0 else "off"
            area = rest.area() * ly.dbu * ly.dbu
            print(f"{word} {pin} {w[0]} {' '.join(w[4:])} uncovered {area:.6f} (labels {nlab})")
        else:
            fail(f"cannot read '{line}'")
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
