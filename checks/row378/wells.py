"""wells.py -- row378 rule 5: NWell and pSD edges where the cell meets its neighbours.

    row378.5  along each cell edge (prBoundary x 0 and x W), NWell covers
              exactly row.nwell_y .. row.nwell_top, and pSD exactly the bands
              row.psd_low and row.psd_high

so that the cell abuts sg13g2_stdcell's cells (and every other cell that
keeps the rule) with NWell and pSD edges that meet. Inside the cell the
edges may move, as they do in some kit cells. Each edge is read on the cell's
first (last) database unit of x: the y along which the layer covers it.
"""

import klayout.db as db

import frame
import geom

RULES = [("row378.5", "NWell and pSD edges at the declared y on both cell edges")]


def check(c):
    box = frame.need_frame(c, "row378.5")
    if box is None:
        return
    lo = min(box.bottom, c.extent.bottom) - 1000
    hi = max(box.top, c.extent.top) + 1000
    layers = (("NWell", [tuple(c.v.ds("row.nwell_y", 1) + c.v.ds("row.nwell_top", 1))]),
              ("pSD", [tuple(c.v.ds("row.psd_low", 2)), tuple(c.v.ds("row.psd_high", 2))]))
    for key, want in layers:
        reg = c.region(key)
        for side, x1 in (("left", 0), ("right", box.width() - 1)):
            got = geom.covered_y(reg, x1, x1 + 1, lo, hi)
            if got != sorted(want):
                w = db.Region()
                for a, b in want:
                    w.insert(db.Box(x1 - 10, a, x1 + 11, b))
                g = db.Region()
                for a, b in got:
                    g.insert(db.Box(x1 - 10, a, x1 + 11, b))
                c.mark("row378.5", w ^ g, f"{key} on the {side} edge covers y {geom.span_text(got, c.dbu)} um, "
                                        f"declared {geom.span_text(sorted(want), c.dbu)} um")
