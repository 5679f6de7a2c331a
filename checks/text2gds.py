"""text2gds.py -- a GDS (and its LEF) from a small text description of a layout.

    $PYTHON_EXE checks/text2gds.py IN.txt OUT.gds [OUT.lef]

The tests keep their layouts as text (tests/cases/...) and make the GDS at test
time in their run folder with this script (klayout.db). One statement a line;
'#' starts a comment; lengths in um, written exactly (each a whole number of nm):

    cell NAME                      start a cell; the first one is the top cell
    box  LAYER/DT X1 Y1 X2 Y2      a rectangle
    poly LAYER/DT X1 Y1 X2 Y2 ...  a polygon (at least three points)
    text LAYER/DT X Y STRING       a label
    ref  CHILD X Y                 an instance of cell CHILD (R0) at X Y
    pin  NAME USE X1 Y1 X2 Y2      a Metal1 pin as the kit draws one: the box
                                   on Metal1 drawing 8/0 and pin 8/2, the text
                                   NAME on Metal1 text 8/25 at its centre, and
                                   a PIN of the LEF (USE SIGNAL, POWER or
                                   GROUND; POWER and GROUND pins SHAPE ABUTMENT;
                                   a later pin of the same name replaces its
                                   LEF rectangle, its drawn shapes stay)
    cut  LAYER/DT X1 Y1 X2 Y2      take the rectangle out of the shapes (and
                                   the texts) of LAYER/DT drawn so far in the cell
    include FILE                   the statements of FILE (a path relative to
                                   the including file), here

Layer numbers are SG13G2 Layout Rules, Rev. 0.4, section 2. Database unit
1 nm, as the kit's GDS. The LEF, when asked for, has one MACRO, the top
cell, of the size of its prBoundary (189/4), or of its extent without one.
Anything else is garbled input: exit 3 with the file and line number, and
nothing is written.
"""

import os
import re
import sys

import klayout.db as db

DBU = 0.001
NUM = re.compile(r"^-?[0-9]+(\.[0-9]+)?$")
PIN_LAYERS = {"draw": (8, 0), "pin": (8, 2), "text": (8, 25)}
USES = ("SIGNAL", "POWER", "GROUND")


class Garbled(Exception):
    """A line of the description that cannot be read."""


def dbu(word, where):
    """A length in um (text) to database units; exact or an error."""
    if not NUM.match(word):
        raise Garbled(f"{where}: '{word}' is not a number")
    value = float(word) / DBU
    units = round(value)
    if abs(value - units) > 1e-6:
        raise Garbled(f"{where}: {word} um is not a whole number of nm")
    return units


def layer(ly, word, where):
    """The layer index of LAYER/DT."""
    m = re.match(r"^([0-9]+)/([0-9]+)$", word)
    if not m:
        raise Garbled(f"{where}: '{word}' is not LAYER/DATATYPE")
    return ly.layer(int(m.group(1)), int(m.group(2)))


def box(args, where):
    """Four lengths as a Box, corners lower-left then upper-right."""
    x1, y1, x2, y2 = (dbu(a, where) for a in args)
    if x1 >= x2 or y1 >= y2:
        raise Garbled(f"{where}: box corners not lower-left, upper-right")
    return db.Box(x1, y1, x2, y2)


def statements(path, seen=()):
    """(where, words) of every statement of PATH, includes read in place."""
    if path in seen:
        raise Garbled(f"{path}: included twice in a chain")
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise Garbled(f"cannot read {path}: {exc}")
    out = []
    for no, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{os.path.basename(path)} line {no}"
        if words[0] == "include":
            if len(words) != 2:
                raise Garbled(f"{where}: include needs one file")
            out.extend(statements(os.path.join(os.path.dirname(path), words[1]), seen + (path,)))
        else:
            out.append((where, words))
    return out


def cut(cell, li, b):
    """Take box B out of the shapes and texts on layer LI of CELL."""
    shapes = cell.shapes(li)
    keep = db.Region()
    texts = []
    for s in shapes.each():
        if s.is_text():
            if not b.contains(db.Point(s.text.x, s.text.y)):
                texts.append(s.text)
        else:
            keep.insert(s.polygon)
    shapes.clear()
    for p in (keep - db.Region(b)).each():
        shapes.insert(p)
    for t in texts:
        shapes.insert(t)


def build(stmts):
    """The layout described; returns (layout, top cell name, LEF pins of the top)."""
    ly = db.Layout()
    ly.dbu = DBU
    cells = {}
    refs = []
    cell = None
    top = None
    pins = []
    for where, words in stmts:
        kw, args = words[0], words[1:]
        if kw == "cell":
            if len(args) != 1 or args[0] in cells:
                raise Garbled(f"{where}: cell needs one new name")
            cell = ly.create_cell(args[0])
            cells[args[0]] = cell
            top = top or args[0]
            continue
        if cell is None:
            raise Garbled(f"{where}: '{kw}' before any 'cell'")
        if kw == "box" and len(args) == 5:
            cell.shapes(layer(ly, args[0], where)).insert(box(args[1:], where))
        elif kw == "cut" and len(args) == 5:
            cut(cell, layer(ly, args[0], where), box(args[1:], where))
        elif kw == "poly" and len(args) >= 7 and len(args) % 2 == 1:
            pts = [db.Point(dbu(args[i], where), dbu(args[i + 1], where))
                   for i in range(1, len(args), 2)]
            cell.shapes(layer(ly, args[0], where)).insert(db.Polygon(pts))
        elif kw == "text" and len(args) == 4:
            t = db.Text(args[3], db.Trans(dbu(args[1], where), dbu(args[2], where)))
            cell.shapes(layer(ly, args[0], where)).insert(t)
        elif kw == "pin" and len(args) == 6 and args[1] in USES:
            b = box(args[2:], where)
            cell.shapes(ly.layer(*PIN_LAYERS["draw"])).insert(b)
            cell.shapes(ly.layer(*PIN_LAYERS["pin"])).insert(b)
            c = b.center()
            cell.shapes(ly.layer(*PIN_LAYERS["text"])).insert(db.Text(args[0], db.Trans(c.x, c.y)))
            if cell.name == top:
                pins = [p for p in pins if p[0] != args[0]] + [(args[0], args[1], b)]
        elif kw == "ref" and len(args) == 3:
            refs.append((cell, args[0], dbu(args[1], where), dbu(args[2], where), where))
        else:
            raise Garbled(f"{where}: cannot read '{' '.join(words)}'")
    if top is None:
        raise Garbled("no cell in the description")
    for parent, child, x, y, where in refs:
        if child not in cells or child == parent.name:
            raise Garbled(f"{where}: ref to unknown cell '{child}'")
        parent.insert(db.CellInstArray(cells[child].cell_index(), db.Trans(x, y)))
    return ly, top, pins


def lef_text(ly, top, pins):
    """The LEF of the top cell: SIZE from its prBoundary (or extent), its pins."""
    cell = ly.cell(top)
    li = ly.find_layer(189, 4)
    bnd = [s.bbox() for s in cell.shapes(li).each()] if li is not None else []
    size = bnd[0] if len(bnd) == 1 else cell.bbox()

    def um(v):
        return "%.3f" % (v * DBU)

    out = ["VERSION 5.7 ;", f"MACRO {top}", "  CLASS CORE ;", f"  FOREIGN {top} ;",
           "  ORIGIN 0.000 0.000 ;", f"  SIZE {um(size.width())} BY {um(size.height())} ;",
           "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for name, use, b in pins:
        out += [f"  PIN {name}", f"    DIRECTION {'INPUT' if use == 'SIGNAL' else 'INOUT'} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", "      LAYER Metal1 ;",
                f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;",
                "    END", f"  END {name}"]
    out += [f"END {top}", "END LIBRARY", ""]
    return "\n".join(out)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: text2gds.py IN.txt OUT.gds [OUT.lef]", file=sys.stderr)
        return 3
    try:
        ly, top, pins = build(statements(argv[1]))
    except Garbled as exc:
        print(f"text2gds: {argv[1]}: {exc}", file=sys.stderr)
        return 3
    ly.write(argv[2])
    if len(argv) == 4:
        with open(argv[3], "w", encoding="utf-8") as f:
            f.write(lef_text(ly, top, pins))
    print(f"text2gds: {argv[2]} top {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
