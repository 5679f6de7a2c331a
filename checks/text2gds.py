"""text2gds.py -- a GDS from a small text description of a layout (klayout.db).

    $PYTHON_EXE checks/text2gds.py IN.txt OUT.gds

The tests keep their layouts as text (tests/cases/...) and make the GDS at test
time in their run folder with this script. One statement a line; '#' starts a
comment; lengths in um, written exactly (each a whole number of nm):

    cell NAME                      start a cell; the first one is the top cell
    box  LAYER/DT X1 Y1 X2 Y2      a rectangle
    poly LAYER/DT X1 Y1 X2 Y2 ...  a polygon (at least three points)
    text LAYER/DT X Y STRING       a label
    ref  CHILD X Y                 an instance of cell CHILD (R0) at X Y

Database unit 1 nm, as the kit's GDS. Anything else is garbled input: exit 3
with the line number, and no GDS is written.
"""

import re
import sys

import klayout.db as db

DBU = 0.001
NUM = re.compile(r"^-?[0-9]+(\.[0-9]+)?$")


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


def build(lines):
    """The layout described by the lines; returns (layout, top cell name)."""
    ly = db.Layout()
    ly.dbu = DBU
    cells = {}
    refs = []
    cell = None
    top = None
    for no, raw in enumerate(lines, 1):
        where = f"line {no}"
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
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
            x1, y1, x2, y2 = (dbu(a, where) for a in args[1:])
            if x1 >= x2 or y1 >= y2:
                raise Garbled(f"{where}: box corners not lower-left, upper-right")
            cell.shapes(layer(ly, args[0], where)).insert(db.Box(x1, y1, x2, y2))
        elif kw == "poly" and len(args) >= 7 and len(args) % 2 == 1:
            pts = [db.Point(dbu(args[i], where), dbu(args[i + 1], where))
                   for i in range(1, len(args), 2)]
            cell.shapes(layer(ly, args[0], where)).insert(db.Polygon(pts))
        elif kw == "text" and len(args) == 4:
            t = db.Text(args[3], db.Trans(dbu(args[1], where), dbu(args[2], where)))
            cell.shapes(layer(ly, args[0], where)).insert(t)
        elif kw == "ref" and len(args) == 3:
            refs.append((cell, args[0], dbu(args[1], where), dbu(args[2], where), where))
        else:
            raise Garbled(f"{where}: cannot read '{raw.strip()}'")
    if top is None:
        raise Garbled("no cell in the description")
    for parent, child, x, y, where in refs:
        if child not in cells or child == parent.name:
            raise Garbled(f"{where}: ref to unknown cell '{child}'")
        parent.insert(db.CellInstArray(cells[child].cell_index(), db.Trans(x, y)))
    return ly, top


def main(argv):
    if len(argv) != 3:
        print("usage: text2gds.py IN.txt OUT.gds", file=sys.stderr)
        return 3
    try:
        with open(argv[1], encoding="utf-8") as f:
            ly, top = build(f.read().splitlines())
    except (OSError, UnicodeDecodeError, Garbled) as exc:
        print(f"text2gds: {argv[1]}: {exc}", file=sys.stderr)
        return 3
    ly.write(argv[2])
    print(f"text2gds: {argv[2]} top {top}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
