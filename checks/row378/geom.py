"""geom.py -- the interval functions of the row378 deck (klayout.db, database units).

Every rule of the deck asks the same two questions of a layer: along which y
(or x) does it cover a whole span, and which stretches of a line does it
cover. A connected polygon projects onto an axis as one interval (its
bounding box's), so the part of a band that a layer leaves uncovered,
projected, gives exactly the y (or x) where the band is not wholly covered.
"""

import klayout.db as db


def union(intervals):
    """Sorted, merged closed intervals [(lo, hi), ...]."""
    out = []
    for lo, hi in sorted(intervals):
        if out and lo <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], hi))
        else:
            out.append((lo, hi))
    return out


def complement(gaps, lo, hi):
    """The parts of [lo, hi] outside the (open) gaps, dropping single points."""
    out = []
    at = lo
    for glo, ghi in union(gaps):
        if glo > at:
            out.append((at, min(glo, hi)))
        at = max(at, ghi)
        if at >= hi:
            break
    if at < hi:
        out.append((at, hi))
    return [(a, b) for a, b in out if b > a]


def covered_y(region, x1, x2, y1, y2):
    """The y intervals in [y1, y2] along which REGION covers all of [x1, x2]."""
    band = db.Region(db.Box(x1, y1, x2, y2))
    gaps = [(p.bbox().bottom, p.bbox().top) for p in (band - region).each()]
    return complement(gaps, y1, y2)


def covered_x(region, y1, y2, x1, x2):
    """The x intervals in [x1, x2] along which REGION covers all of [y1, y2]."""
    band = db.Region(db.Box(x1, y1, x2, y2))
    gaps = [(p.bbox().left, p.bbox().right) for p in (band - region).each()]
    return complement(gaps, x1, x2)


def holding(intervals, v):
    """The interval of INTERVALS that holds V, or None."""
    for lo, hi in intervals:
        if lo <= v <= hi:
            return (lo, hi)
    return None


def um(v, dbu):
    """Database units as um text (3 decimals, as the layout rules write them)."""
    return "%.3f" % (v * dbu)


def span_text(intervals, dbu):
    """Intervals as 'lo..hi, ...' in um, or 'none'."""
    if not intervals:
        return "none"
    return ", ".join("%s..%s" % (um(a, dbu), um(b, dbu)) for a, b in intervals)
