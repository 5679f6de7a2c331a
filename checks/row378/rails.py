"""rails.py -- row378 rule 3: the VDD and VSS rails on Metal1.

    row378.3  each rail is the band of Metal1 that covers the full cell width
              (prBoundary x 0 .. W) around its y: that band spans exactly
              row.vss_y (row.vdd_y) -+ row.rail_width/2, and a text of the
              rail's name (row.vss_pin, row.vdd_pin) on Metal1 text lies on it

Straps from a rail into the cell (as in every kit cell) do not cover the full
width and so do not widen the band; a rail short of either cell edge leaves
no band at all. In the LEF, as in sg13g2_stdcell.lef, each rail is a pin of
its name with USE row.vss_use (row.vdd_use), SHAPE row.rail_shape and the
rail's rectangle on row.pin_layer among its PORT shapes.
"""

import klayout.db as db

import frame
import geom

RULES = [("row378.3", "VDD and VSS rails on Metal1: full cell width, at row.vdd_y and row.vss_y, row.rail_width wide, labelled")]


def check(c):
    box = frame.need_frame(c, "row378.3")
    if box is None:
        return
    m1 = c.region("Metal1")
    half = c.v.d("row.rail_width") // 2
    if 2 * half != c.v.d("row.rail_width"):
        raise ValueError("row.rail_width is not an even number of database units")
    texts = c.texts("Metal1.text")
    lo = min(box.bottom, c.extent.bottom) - 1000
    hi = max(box.top, c.extent.top) + 1000
    bands = geom.covered_y(m1, 0, box.width(), lo, hi)
    for name, use, yc in ((c.v.text("row.vss_pin"), c.v.text("row.vss_use"), c.v.d("row.vss_y")),
                          (c.v.text("row.vdd_pin"), c.v.text("row.vdd_use"), c.v.d("row.vdd_y"))):
        want = db.Box(0, yc - half, box.width(), yc + half)
        got = geom.holding(bands, yc)
        if got is None:
            c.mark("row378.3", [want], f"{name}: no Metal1 across the full cell width at y {geom.um(yc, c.dbu)} um")
        elif got != (want.bottom, want.top):
            have = db.Region(db.Box(0, got[0], box.width(), got[1]))
            diff = have ^ db.Region(want)
            c.mark("row378.3", diff, f"{name}: full-width Metal1 y {geom.span_text([got], c.dbu)} um, "
                                     f"rail y {geom.span_text([(want.bottom, want.top)], c.dbu)} um")
        if not any(s == name and want.contains(p) for s, p in texts):
            c.mark("row378.3", [want], f"{name}: no Metal1 text '{name}' on the rail")
        lef_rail(c, name, use, want)


def lef_rail(c, name, use, want):
    """The rail's LEF pin: USE as the kit's, SHAPE row.rail_shape, the rail a rectangle of it."""
    if c.lef is None:
        c.mark("row378.3", [want], f"{name}: {c.name} is not in the LEF")
        return
    pin = c.lef.get(name)
    if pin is None:
        c.mark("row378.3", [want], f"{name}: no LEF pin {name}")
        return
    shape = c.v.text("row.rail_shape")
    if pin["use"] != use or pin["shape"] != shape:
        c.mark("row378.3", [want], f"{name}: LEF pin USE {pin['use']} SHAPE {pin['shape']}, "
                                   f"the kit's USE {use} SHAPE {shape}")
    rect = (want.left * c.dbu, want.bottom * c.dbu, want.right * c.dbu, want.top * c.dbu)
    rects = [xy for layer, kind, xy in pin["shapes"] if kind == "rect" and layer == c.v.text("row.pin_layer")]
    if not any(all(abs(a - b) < c.dbu / 2 for a, b in zip(xy, rect)) for xy in rects):
        c.mark("row378.3", [want], f"{name}: no LEF RECT %.3f %.3f %.3f %.3f on %s" % (rect + (c.v.text("row.pin_layer"),)))
