"""frame.py -- row378 rules 1 and 2: the cell's frame (its prBoundary).

    row378.1  cell height (prBoundary) equals row.height
    row378.2  cell width (prBoundary) is a whole, non-zero number of row.site

The prBoundary is the set of shapes on qa.prboundary (189/4, as the kit's
cells carry it) drawn in the top cell itself. A cell with no prBoundary,
more than one, or one that is not a rectangle has neither height nor width:
both rules fail, marked on the cell's extent; the later rules, which measure
from the frame, then fail too (frame is None).
"""

import re

RULES = [
    ("row378.1", "cell height (prBoundary, exactly one rectangle) is row.height"),
    ("row378.2", "cell width (prBoundary, exactly one rectangle) is a multiple of row.site"),
]


def check(c):
    """Set c.boundary (a Box) when the prBoundary is one rectangle; mark rules 1, 2."""
    height = c.v.d("row.height")
    site = c.v.d("row.site")
    spec = c.v.text("qa.prboundary")
    m = re.match(r"^(\d+)/(\d+)$", spec)
    if not m:
        raise ValueError(f"qa.prboundary {spec} is not LAYER/DATATYPE")
    li = c.ly.find_layer(int(m.group(1)), int(m.group(2)))
    shapes = []
    if li is not None:
        for s in c.cell.shapes(li).each():
            if s.is_box() or s.is_polygon() or s.is_simple_polygon() or s.is_path():
                shapes.append(s.polygon)
    if len(shapes) != 1:
        what = f"{len(shapes)} prBoundary shapes ({spec}) in {c.name}, need exactly one"
        c.mark("row378.1", [], what)
        c.mark("row378.2", [], what)
        c.say(f": {what}")
        return
    poly = shapes[0]
    if not poly.is_box() or poly.area() == 0:
        what = f"the prBoundary ({spec}) of {c.name} is not a rectangle"
        c.mark("row378.1", [], what)
        c.mark("row378.2", [], what)
        c.say(f": {what}")
        return
    box = poly.bbox()
    c.boundary = box
    what = "prBoundary %.3f x %.3f um" % (box.width() * c.dbu, box.height() * c.dbu)
    c.say(f": {what}")
    if box.height() != height:
        c.mark("row378.1", [box], f"height {box.height() * c.dbu:.3f} um, row.height {height * c.dbu:.3f} um")
    if box.width() <= 0 or box.width() % site:
        c.mark("row378.2", [box], f"width {box.width() * c.dbu:.3f} um is not a multiple of row.site {site * c.dbu:.3f} um")
    # later rules measure from x 0: a frame not at the origin is reported by them
    if box.left != 0 or box.bottom != 0:
        c.say(f": prBoundary lower-left corner at ({box.left * c.dbu:.3f}, {box.bottom * c.dbu:.3f}), not the origin")


def need_frame(c, rule):
    """The frame box for RULE, or None (then RULE is marked: it cannot measure)."""
    if c.boundary is None or c.boundary.left != 0 or c.boundary.bottom != 0:
        c.mark(rule, [], f"{rule} cannot run: no prBoundary rectangle with its lower-left corner at the origin")
        return None
    return c.boundary

