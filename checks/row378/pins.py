"""pins.py -- row378 rule 4: signal pins on Metal1 with on-grid access points.

    row378.4  every signal pin of the cell's LEF (USE neither POWER nor
              GROUND) has its row.pin_layer shapes on Metal1 drawing and at
              least qa.access_min access points in them

The LEF is what a router reads, so the pins are the LEF's (one of the kit's
signal pins, sg13g2_sdfbbp_1's D, has no Metal1 text in the kit's GDS).

An access point (the specification, qa.access_min, gives the sources and
the reason) is a place where a router can drop a Via1 onto the pin: a
qa.via1_size square cut centred on a Metal1 track (y = row.m1_offset + k *
row.m1_pitch in the cell; the row height is a whole number of pitches, so
the same y in R0 and MX rows) at an x on the qa.grid, whose Metal1 enclosure
(qa.via1_enclosure: the smaller on two opposite sides, the larger on the
other two, either way round) lies inside the pin's Metal1. Each such (track,
x) is one point. Reported beside the count, not gating: how many of those
Via1 could stand together (on one track qa.via1_space apart; cuts on two
tracks always can, row.m1_pitch - qa.via1_size >= qa.via1_space), and how
many points also have x on a Metal2 track (row.m2_offset + i * row.m2_pitch).
"""

import geom

RULES = [("row378.4", "signal pins on Metal1, each with qa.access_min on-grid access points")]


def plural(n):
    return "" if n == 1 else "s"


def ceil_to(v, g):
    return -((-v) // g) * g


def floor_to(v, g):
    return (v // g) * g


def points(pin, v):
    """[(track y, access points, independent vias, points on Metal2 tracks), ...]
    of a pin region, one entry a track that has any."""
    half = v.d("qa.via1_size") // 2
    if 2 * half != v.d("qa.via1_size"):
        raise ValueError("qa.via1_size is not an even number of database units")
    e1, e2 = v.ds("qa.via1_enclosure", 2)
    step = v.d("qa.via1_size") + v.d("qa.via1_space")
    grid = v.d("qa.grid")
    pitch, off = v.d("row.m1_pitch"), v.d("row.m1_offset")
    m2p, m2o = v.d("row.m2_pitch"), v.d("row.m2_offset")
    bb = pin.bbox()
    out = []
    k = ceil_to(bb.bottom - off, pitch) // pitch
    while off + k * pitch <= bb.top:
        t = off + k * pitch
        spans = []  # centre x intervals (on the grid) where a landing fits
        vias = 0
        for hx, hy in ((half + e1, half + e2), (half + e2, half + e1)):
            n = 0
            for a, b in geom.covered_x(pin, t - hy, t + hy, bb.left, bb.right):
                c0, c1 = ceil_to(a + hx, grid), floor_to(b - hx, grid)
                if c1 >= c0:
                    spans.append((c0, c1))
                    n += (c1 - c0) // step + 1
            vias = max(vias, n)
        spans = geom.union(spans)
        npts = sum((c1 - c0) // grid + 1 for c0, c1 in spans)
        on_m2 = sum(max(0, (floor_to(c1 - m2o, m2p) - ceil_to(c0 - m2o, m2p)) // m2p + 1) for c0, c1 in spans)
        if npts:
            out.append((t, npts, vias, on_m2))
        k += 1
    return out


def check(c):
    if c.lef is None:
        c.mark("row378.4", [], f"row378.4 cannot run: {c.name} is not in the LEF")
        c.say(": not in the LEF, no pins read")
        return
    need = int(c.v.num("qa.access_min"))
    m1 = c.region("Metal1")
    layer = c.v.text("row.pin_layer")
    signal = [n for n in sorted(c.lef) if c.lef[n]["use"] not in ("POWER", "GROUND")]
    if not signal:
        c.say(" pins: no signal pin in the LEF")
    for name in signal:
        pin = c.lef_region(c.lef[name])
        if pin.is_empty():
            c.mark("row378.4", [], f"pin {name}: no shape on {layer} in the LEF")
            c.say(f" pin {name}: 0 access points (no {layer} shape in the LEF)")
            continue
        off_m1 = pin - m1
        if not off_m1.is_empty():
            c.mark("row378.4", off_m1, f"pin {name}: LEF pin shape not on {layer} drawing")
        tracks = points(pin & m1, c.v)
        total = sum(n for _, n, _, _ in tracks)
        vias = sum(n for _, _, n, _ in tracks)
        on_m2 = sum(n for _, _, _, n in tracks)
        per = ", ".join("y %s: %d" % (geom.um(t, c.dbu), n) for t, n, _, _ in tracks) or "none"
        c.say(f" pin {name}: {total} access point{plural(total)} on {len(tracks)} track{plural(len(tracks))} "
              f"({per}); {vias} Via1 that can stand together, {on_m2} on Metal2 tracks")
        if total < need:
            c.mark("row378.4", pin, f"pin {name}: {total} access point{plural(total)}, "
                                   f"qa.access_min {need}")
