# Damaged copies of a macro's GDS for the DRC gate, one step each side of
# met4.2 (met4 spacing 0.30 um): a met4 square beside the first VPWR strap,
# 0.300 um from it (legal: both decks must stay at the limit) and 0.295 um
# (one 5 nm grid step inside the rule: both must flag it).  The square goes
# where no other met4 comes within 1 um, so it meets only the strap.
#   klayout -b -r tests/macro_damage_drc.py -rd gds=IN.gds -rd cell=NAME -rd out=PREFIX
# writes PREFIX_at.gds and PREFIX_past.gds
import pya

gds, cell, out = gds, cell, out  # noqa: F821 (set by -rd)
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
m4 = ly.layer(71, 20)
um = lambda v: round(v / ly.dbu)  # noqa: E731
region = pya.Region(top.begin_shapes_rec(m4))
# the straps: the tallest met4 shapes; the leftmost one
tall = [p.bbox() for p in region.each_merged() if p.bbox().height() > um(10)]
strap = min(tall, key=lambda b: b.left)
spot = None
for k in range(40):
    y = strap.bottom + um(1.0 + 0.5 * k)
    probe = pya.Box(strap.right + um(0.3), y, strap.right + um(0.6), y + um(0.3))
    near = region & pya.Region(probe.enlarged(um(1.0), um(1.0)))
    if (near - pya.Region(strap)).is_empty():
        spot = y
        break
if spot is None:
    raise SystemExit("no free place for the damage beside the strap")
for tag, gap in (("at", 0.300), ("past", 0.295)):
    l2 = pya.Layout()
    l2.read(gds)
    t2 = l2.cell(cell)
    x = strap.right + um(gap)
    t2.shapes(l2.layer(71, 20)).insert(pya.Box(x, spot, x + um(0.3), spot + um(0.8)))
    l2.write(out + "_" + tag + ".gds")
