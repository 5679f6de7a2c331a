"""abut.py -- an abutment array of a yq cell with itself and with kit cells.

    $PYTHON_EXE checks/abut.py CELL.gds CELL KIT.gds OUT.gds TOP NEIGHBOUR [NEIGHBOUR ...]

Reads the yq cell (its GDS from 'yaqa build') and the neighbour cells: a
NEIGHBOUR written NAME is read from the kit's sg13g2_stdcell GDS (read where
the kit installs it; nothing is copied into the repository), one written
NAME=FILE.gds from that file (another yq cell's GDS from 'yaqa build'). It
writes OUT.gds whose top cell TOP holds
three rows: row 0 placed as drawn (R0, and MY mirror images), row 1 above it
and row -1 below it mirrored about x (MX, and R180), so that row 1 shares
row 0's VDD rail and row -1 its VSS rail. In each row the yq cell abuts
itself (as drawn and mirrored) and every neighbour on both sides; rows 1 and
-1 shift the order so that every cell also sits over and under different
cells. Widths come from each cell's prBoundary (189/4). Prints one line a placement ('place CELL ORIENT X Y') and 'done';
exits 3 when a cell or its prBoundary is missing.
"""

import sys

import klayout.db as db

BOUNDARY = (189, 4)


def boundary(ly, cell):
    li = ly.find_layer(*BOUNDARY)
    if li is None or cell.shapes(li).is_empty():
        raise SystemExit(f"abut: cell {cell.name} has no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    return db.Region(cell.shapes(li)).bbox()


def row_order(yq, neighbours, shift):
    """The cell sequence of one row: yq, yq mirrored, then each neighbour
    between two yq cells; rotated by SHIFT places."""
    seq = [(yq, False), (yq, False), (yq, True)]
    for i, n in enumerate(neighbours):
        seq.append((n, False))
        seq.append((yq, i % 2 == 1))
    seq.append((yq, True))
    seq.append((neighbours[0], False))
    shift %= len(seq)
    return seq[shift:] + seq[:shift]


def read_gds(ly, path, what):
    """Read PATH into LY; False (with a message) when it cannot be read."""
    try:
        ly.read(path)
    except Exception as exc:
        print(f"abut: cannot read {what} {path}: {exc}", file=sys.stderr)
        return False
    return True


def main(argv):
    if len(argv) < 7:
        print(__doc__, file=sys.stderr)
        return 3
    yq_gds, yq_name, kit_gds, out_gds, top_name = argv[1:6]
    neighbours = argv[6:]
    ly = db.Layout()
    if not read_gds(ly, kit_gds, "the kit GDS"):
        return 3
    if ly.cell(yq_name) is not None:
        print(f"abut: the kit GDS already has a cell named {yq_name}", file=sys.stderr)
        return 3
    names = []
    for n in neighbours:
        name, _, path = n.partition("=")
        if path:
            if ly.cell(name) is not None:
                print(f"abut: a cell named {name} is read twice", file=sys.stderr)
                return 3
            if not read_gds(ly, path, "the GDS of"):
                return 3
        if ly.cell(name) is None:
            print(f"abut: no cell {name} in {path or 'the kit GDS ' + kit_gds}", file=sys.stderr)
            return 3
        names.append(name)
    neighbours = names
    if ly.cell(yq_name) is not None:
        print(f"abut: a neighbour's GDS already has a cell named {yq_name}", file=sys.stderr)
        return 3
    if not read_gds(ly, yq_gds, "the GDS of"):
        return 3
    yq = ly.cell(yq_name)
    if yq is None:
        print(f"abut: no cell {yq_name} in {yq_gds}", file=sys.stderr)
        return 3
    bb = {}
    try:
        for name in [yq_name] + neighbours:
            bb[name] = boundary(ly, ly.cell(name))
    except SystemExit as exc:
        print(exc, file=sys.stderr)
        return 3
    height = bb[yq_name].height()
    for n in neighbours:
        if bb[n].height() != height or bb[n].bottom != 0 or bb[yq_name].bottom != 0:
            print(f"abut: {n} is {bb[n].height()} dbu high, {yq_name} {height}: not one row", file=sys.stderr)
            return 3
    top = ly.create_cell(top_name)
    # row 0 as drawn (y 0 .. height); row 1 above it and row -1 below it,
    # both mirrored about x: row 1 shares row 0's VDD rail, row -1 its VSS rail
    for row, shift in ((0, 0), (1, 3), (-1, 5)):
        x = 0
        for name, mirror in row_order(yq_name, neighbours, shift):
            b = bb[name]
            w = b.width()
            cidx = ly.cell(name).cell_index()
            if row == 0:
                if mirror:
                    t = db.Trans(db.Trans.M90, x + w + b.left, 0)      # MY: x -> -x
                else:
                    t = db.Trans(db.Trans.R0, x - b.left, 0)
            else:
                y = 2 * height if row == 1 else 0                     # y -> y0 - y
                if mirror:
                    t = db.Trans(db.Trans.R180, x + w + b.left, y)
                else:
                    t = db.Trans(db.Trans.M0, x - b.left, y)          # MX: y -> -y
            top.insert(db.CellInstArray(cidx, t))
            orient = ("MY" if mirror else "R0") if row == 0 else ("R180" if mirror else "MX")
            print(f"place {name} {orient} {x * ly.dbu:.3f} {row * height * ly.dbu:.3f}")
            x += w
    # keep only the array and what it uses
    keep = set([top.cell_index()])
    top.called_cells()
    keep.update(top.called_cells())
    for c in list(ly.top_cells()):
        if c.cell_index() not in keep:
            ly.prune_cell(c.cell_index(), -1)
    ly.write(out_gds)
    print("done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
