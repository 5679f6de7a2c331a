"""taps.py -- row378 rule 6: taps like the kit's.

    row378.6  under each rail, a tap as sg13g2_stdcell draws it:
      Activ    the band of Activ that covers the full cell width around the
               rail's y spans exactly row.tap_activ_low (VSS) or
               row.tap_activ_high (VDD); device diffusion joined to the tap
               (as some kit cells draw it) is admitted, since it does not
               cover the full width
      implant  the VSS tap (p+, substrate) wholly inside pSD; the VDD tap (n+,
               well) wholly outside pSD and wholly inside NWell
      contacts every Cont cut that touches the tap band is a row.cont_size
               square centred on the rail's y with its left edge at
               row.tap_x0 + k * row.tap_pitch, k = 0 .. W/pitch - 1, and the
               tap has at least one of them (a tap without a contact ties
               nothing)

What 'like' admits, read on the kit's 84 cells: 82 put a contact on every
such place, sg13g2_einvn_8 leaves the last place of both taps empty and
sg13g2_a21oi_1 has one VDD tap contact of five; so the places are the kit's
but not each one need be filled. A missing tap leaves no full-width band and
no contact: it fails on both counts.
"""

import klayout.db as db

import frame
import geom

RULES = [("row378.6", "taps like the kit's: tap Activ band, implant, one contact a site at the declared pitch")]


def check(c):
    box = frame.need_frame(c, "row378.6")
    if box is None:
        return
    w = box.width()
    activ = c.region("Activ")
    psd = c.region("pSD")
    nwell = c.region("NWell")
    cont = c.region("Cont")
    size = c.v.d("row.cont_size")
    x0 = c.v.d("row.tap_x0")
    pitch = c.v.d("row.tap_pitch")
    if size % 2:
        raise ValueError("row.cont_size is not an even number of database units")
    lo = min(box.bottom, c.extent.bottom) - 1000
    hi = max(box.top, c.extent.top) + 1000
    bands = geom.covered_y(activ, 0, w, lo, hi)
    for name, yc, band, p_plus in ((c.v.text("row.vss_pin"), c.v.d("row.vss_y"), c.v.ds("row.tap_activ_low", 2), True),
                                   (c.v.text("row.vdd_pin"), c.v.d("row.vdd_y"), c.v.ds("row.tap_activ_high", 2), False)):
        want = db.Box(0, band[0], w, band[1])
        got = geom.holding(bands, yc)
        if got is None:
            c.mark("row378.6", [want], f"{name} tap: no Activ across the full cell width at y {geom.um(yc, c.dbu)} um")
        elif got != tuple(band):
            have = db.Region(db.Box(0, got[0], w, got[1]))
            c.mark("row378.6", have ^ db.Region(want),
                   f"{name} tap: full-width Activ y {geom.span_text([got], c.dbu)} um, "
                   f"declared {geom.span_text([tuple(band)], c.dbu)} um")
        tap = db.Region(want)
        if p_plus:
            out = tap - psd
            if not out.is_empty():
                c.mark("row378.6", out, f"{name} tap: Activ band not wholly inside pSD")
        else:
            inside = tap & psd
            if not inside.is_empty():
                c.mark("row378.6", inside, f"{name} tap: Activ band inside pSD (an n+ well tap has none)")
            out = tap - nwell
            if not out.is_empty():
                c.mark("row378.6", out, f"{name} tap: Activ band not wholly inside NWell")
        cuts = {}
        for k in range(w // pitch):
            cb = db.Box(x0 + k * pitch, yc - size // 2, x0 + k * pitch + size, yc + size // 2)
            cuts[(cb.left, cb.bottom, cb.right, cb.top)] = cb
        seen = set()
        for poly in cont.interacting(tap).each():
            b = poly.bbox()
            key = (b.left, b.bottom, b.right, b.top)
            if poly.is_box() and key in cuts:
                seen.add(key)
            else:
                c.mark("row378.6", [poly], f"{name} tap: Cont {geom.um(b.width(), c.dbu)} x {geom.um(b.height(), c.dbu)} "
                                           f"at x {geom.um(b.left, c.dbu)} y {geom.um(b.bottom, c.dbu)} um is not a "
                                           f"declared tap contact (x0 {geom.um(x0, c.dbu)} + k * {geom.um(pitch, c.dbu)} um)")
        c.say(f" tap {name}: {len(seen)} contacts on {len(cuts)} sites")
        if not seen:
            c.mark("row378.6", [want], f"{name} tap: no contact at a declared tap contact place")
