# measure_row.py -- measure the row values of sg13g2_stdcell from the kit's
# own layout and LEF, for comparison with spec/row.spec (tests/spec.test).
#
#   $PYTHON_EXE spec/measure_row.py KIT_GDS KIT_LEF TECH_LEF CELL
#
# Prints 'name value' lines, lengths in um. Exits 1 if a layer it needs is
# missing from the cell.
import sys
import klayout.db as db

gds, lef, techlef, cell = sys.argv[1:5]
ly = db.Layout()
ly.read(gds)
c = ly.cell(cell)
if c is None:
    sys.exit("no cell %s in %s" % (cell, gds))
um = ly.dbu


def boxes(layer, dtype):
    li = ly.find_layer(layer, dtype)
    if li is None:
        return []
    return [s.bbox() for s in c.shapes(li).each()]


def need(name, seq):
    if not seq:
        sys.exit("cell %s has no %s shapes" % (cell, name))
    return seq


out = {}
bnd = need("prBoundary 189/4", boxes(189, 4))[0]
width = bnd.width() * um
out["row.height"] = bnd.height() * um
# rails: Metal1 shapes that span the whole width (drawing 8/0 polygons'
# bounding boxes touch both edges); take the full-width pin shapes 8/2
rails = [b for b in need("Metal1 pin 8/2", boxes(8, 2)) if b.width() == bnd.width()]
rails.sort(key=lambda b: b.bottom)
if len(rails) != 2:
    sys.exit("expected two full-width rails, found %d" % len(rails))
out["row.vss_y"] = rails[0].center().y * um
out["row.vdd_y"] = rails[1].center().y * um
out["row.rail_width"] = rails[0].height() * um
nw = need("NWell 31/0", boxes(31, 0))[0]
out["row.nwell_y"] = nw.bottom * um
out["row.nwell_top"] = nw.top * um
out["row.nwell_ext"] = (bnd.left - nw.left) * um
psd = sorted(need("pSD 14/0", boxes(14, 0)), key=lambda b: b.bottom)
out["row.psd_low"] = "%g %g" % (psd[0].bottom * um, psd[0].top * um)
out["row.psd_high"] = "%g %g" % (psd[1].bottom * um, psd[1].top * um)
out["row.psd_ext"] = (bnd.left - psd[0].left) * um
taps = sorted([b for b in boxes(1, 0) if b.width() == bnd.width()], key=lambda b: b.bottom)
out["row.tap_activ_low"] = "%g %g" % (taps[0].bottom * um, taps[0].top * um)
out["row.tap_activ_high"] = "%g %g" % (taps[-1].bottom * um, taps[-1].top * um)
cuts = sorted({b.left for b in boxes(6, 0) if b.bottom < 0 < b.top})
out["row.tap_x0"] = cuts[0] * um
out["row.tap_pitch"] = (cuts[1] - cuts[0]) * um
out["row.cont_size"] = boxes(6, 0)[0].width() * um
# LEF: SITE CoreSite SIZE, Metal1 and Metal2 PITCH and OFFSET
site = None
tracks = {}
layer = None
for line in open(lef).readlines() + open(techlef).readlines():
    w = line.split()
    if not w:
        continue
    if w[0] == "LAYER":
        layer = w[1]
    if w[0] == "SIZE" and site is None and "BY" in w:
        site = float(w[1])
    if w[0] in ("PITCH", "OFFSET") and layer in ("Metal1", "Metal2"):
        tracks.setdefault((layer, w[0]), float(w[1]))
out["row.site"] = site
out["row.m1_pitch"] = tracks[("Metal1", "PITCH")]
out["row.m1_offset"] = tracks[("Metal1", "OFFSET")]
out["row.m2_pitch"] = tracks[("Metal2", "PITCH")]
out["row.m2_offset"] = tracks[("Metal2", "OFFSET")]
for k, v in out.items():
    print(k, ("%.4g" % v) if isinstance(v, float) else v)
