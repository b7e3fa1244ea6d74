# LEF check, run as: $PYTHON_EXE scripts/kpy.py tests/lefcheck.py -rd lef=X.lef -rd gds=X.gds -rd cell=NAME -rd result=R
# (scripts/kpy.py: KLayout's Python module; klayout -b -r runs the same script)
# Every RECT of every PIN on a routing layer (li1, met1) must lie inside the
# layout's shapes on that layer, inside the very shape (connected region)
# that carries the pin's label: every rect on a shape, and for every pin at
# least one rect on the shape its label sits on (a supply pin's li1 rects
# reach its labelled met1 rail through mcons).  The layout's met2 / met3 must
# also stay the spec's side bands (limits lef side_band, um) inside the cell's
# left and right edges: the PDN's via stacks on the tap columns.  -rd
# bands="B2 B3" is the painter's met2 / met3 band (scripts/figure.tcl
# side_bands, us/flop.tcl); a painter's band narrower than the spec's limit
# is a FAIL too, so the two cannot drift apart silently.  The first line of
# RESULT is PASS or FAIL.
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402 (tests/spec.py)

LAYERS = {"li1": 67, "met1": 68, "met2": 69}
BAND_LAYERS = {"met2": 69, "met3": 70}
lef, gds, cell, result = lef, gds, cell, result  # noqa: F821 (set by -rd)
bands = globals().get("bands", "")
lines = []
try:
    # the spec's side bands; the painter's, in the same layer order
    limit = {k: float(v) for k, v in spec.as_dict(spec.get("limits", "lef", "side_band")).items()}
    for lname in limit:
        if lname not in BAND_LAYERS:
            raise RuntimeError("spec limits lef side_band: unknown layer %s" % lname)
    painter = bands.split()
    if len(painter) != 2:
        raise RuntimeError("need -rd bands=\"<met2> <met3>\" (scripts/figure.tcl side_bands), got '%s'" % bands)
    painter = dict(zip(("met2", "met3"), (float(v) for v in painter)))
    for lname in painter:
        if lname not in limit:
            raise RuntimeError("spec: no 'limits lef side_band %s' (the painter keeps one)" % lname)
    pins = {}
    size = None
    pin = layer = None
    for raw in open(lef):
        t = raw.split()
        if not t:
            continue
        if t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif t[0] == "PIN":
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "LAYER" and pin:
            layer = t[1]
        elif t[0] == "RECT" and pin and layer in LAYERS:
            pins.setdefault(pin, []).append((layer, [float(v) for v in t[1:5]]))
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise RuntimeError("cell %s not in %s" % (cell, gds))
    dbu = ly.dbu
    bad = []
    checked = 0
    for p, rects in sorted(pins.items()):
        pin_labelled = False
        for lname, (x1, y1, x2, y2) in rects:
            num = LAYERS[lname]
            reg = pya.Region(top.begin_shapes_rec(ly.layer(num, 20))).merged()
            box = pya.Region(pya.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            owner = reg.interacting(box)
            if not (box - owner).is_empty() or owner.is_empty():
                bad.append("%s %s rect %s off the layout shape" % (p, lname, (x1, y1, x2, y2)))
                continue
            labelled = False
            for dt in (5, 16):
                it = top.begin_shapes_rec(ly.layer(num, dt))
                while not it.at_end():
                    s = it.shape()
                    if s.is_text() and s.text_string == p:
                        pt = s.text.trans.disp.transformed(it.trans()) if hasattr(s.text.trans.disp, "transformed") else it.trans() * s.text.trans.disp
                        if owner.interacting(pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).count():
                            labelled = True
                    it.next()
            pin_labelled = pin_labelled or labelled
            checked += 1
        if not pin_labelled:
            bad.append("pin %s: no rect on the shape labelled %s" % (p, p))
    w = round(size[0] / dbu)
    near = []
    for lname, b in limit.items():
        if lname in painter and painter[lname] < b - 1e-6:
            bad.append("painter's %s side band %.3f narrower than the spec's %.3f" % (lname, painter[lname], b))
        reg = pya.Region(top.begin_shapes_rec(ly.layer(BAND_LAYERS[lname], 20)))
        if reg.is_empty():
            continue
        bb = reg.bbox()
        gap = min(bb.left, w - bb.right) * dbu
        near.append("%s %.3f" % (lname, gap))
        if gap < b - 1e-6:
            bad.append("%s %.3f um from a side edge, inside its side band %.3f" % (lname, gap, b))
    band_note = ", side bands %s kept" % " ".join("%.3f" % limit[k] for k in sorted(limit)) \
        + (" (nearest: %s)" % ", ".join(near) if near else "")
    if not pins:
        bad.append("no pin shapes on li1/met1 in %s" % lef)
    if bad:
        lines.append("FAIL " + "; ".join(bad))
    else:
        lines.append("PASS %d pin rects on their labelled shapes, size %s%s" % (checked, size, band_note))
except Exception as e:  # a crash must never look like a pass
    lines.append("FAIL error: %s" % e)
with open(result, "w") as f:
    f.write("\n".join(lines) + "\n")
print(lines[0])
