# Pin check and LEF abstract check of a macro (issue checks 4 and 5), run as:
#   klayout -b -r tests/macro_pins.py -rd mode=pins|lef -rd lef=X.lef -rd gds=X.gds
#           -rd cell=NAME -rd figs="<Tcl dict>" ?-rd ports="CLK D[0] ..."? -rd result=R
# (tests/macro_pins.sh passes figs: the template's site, track grid and the
# rule values of us::mc::rule / us::fl::rule; ports: the LVS source's ports).
#
# mode pins: every signal pin of the LEF, and every pin shape (purpose 16)
#   of the layout's top cell, lies inside the macro touching one of its edges
#   (a pin pulled back by any amount fails), centred on its layer's track
#   grid across that edge (at most limits macro pin_offtrack_max off), at
#   least its layer's width and area; no OBS of its layer overlaps it.  Every
#   LEF pin has labels of its name on its layer in the top cell, the pin
#   shapes under those labels are exactly the LEF's rects; every top label
#   and every top pin shape belongs to a LEF pin; LEF pins = ports.
# mode lef: CLASS BLOCK, MACRO/FOREIGN = cell, ORIGIN 0 0, SIZE a whole
#   number of sites by whole rows and equal to the layout's boundary; no
#   layout shape outside SIZE; OBS on every routing layer the layout uses,
#   covering SIZE except each pin's rect grown by its layer's spacing; no
#   OBS outside SIZE; every pin reachable: no OBS of its layer closer than
#   the spacing (square corners, as Magic and the generator measure), and a
#   signal pin touches an edge (supply straps are reached from the layer
#   above, which the macro leaves free).
# The first line of R is PASS or FAIL with the first problems, each naming
# the pin or layer; every problem follows on its own line.  The functions
# are also used by tests/macro_damage.py.
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402 (tests/spec.py)

# sky130 GDS numbers of the LEF's routing layers; drawn, label, pin purposes
GDS_LAYER = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LAYER_OF = {v: k for k, v in GDS_LAYER.items()}
ORDER = sorted(GDS_LAYER, key=GDS_LAYER.get)  # bottom up
DRAWN, LABEL, PIN = 20, 5, 16
BOUNDARY = (235, 4)  # prBoundary
SUPPLY = ("POWER", "GROUND")
EPS = 1e-6  # um: float noise on 3-decimal figures


def figures(text):
    """The -rd figs dict (tests/macro_pins.sh): numbers and per-layer dicts."""
    d = spec.as_dict(text)
    out = {"site_w": float(d["site_w"]), "row_h": float(d["row_h"]), "tracks": {}}
    for ln, v in spec.as_dict(d["tracks"]).items():
        out["tracks"][ln] = [float(x) for x in spec.split(v)]
    for k in ("width", "space", "area"):
        out[k] = {ln: float(v) for ln, v in spec.as_dict(d[k]).items()}
    return out


def read_lef(path):
    """The one MACRO of a LEF: name, class, foreign, origin, size (um),
    pins {name: {use, dir, rects [(layer, (x1, y1, x2, y2))]}}, obs
    [(layer, rect)], problems (what this reader could not take)."""
    m = {"name": None, "class": None, "foreign": None, "origin": None, "size": None,
         "pins": {}, "obs": [], "problems": []}
    pin = layer = None
    in_port = in_obs = False
    for n, raw in enumerate(open(path), 1):
        t = raw.split("#")[0].replace(";", " ; ").split()
        if not t:
            continue
        k = t[0]
        try:
            if k == "MACRO":
                if m["name"]:
                    m["problems"].append("more than one MACRO (line %d)" % n)
                m["name"] = t[1]
            elif k == "CLASS" and m["name"] and not pin:
                m["class"] = " ".join(x for x in t[1:] if x != ";")
            elif k == "FOREIGN":
                m["foreign"] = t[1]
            elif k == "ORIGIN":
                m["origin"] = (float(t[1]), float(t[2]))
            elif k == "SIZE":
                m["size"] = (float(t[1]), float(t[3]))
            elif k == "PIN":
                pin, layer = t[1], None
                if pin in m["pins"]:
                    m["problems"].append("PIN %s twice (line %d)" % (pin, n))
                m["pins"].setdefault(pin, {"use": "SIGNAL", "dir": None, "rects": []})
            elif k == "USE" and pin:
                m["pins"][pin]["use"] = t[1]
            elif k == "DIRECTION" and pin:
                m["pins"][pin]["dir"] = t[1]
            elif k == "PORT":
                in_port = True
            elif k == "OBS":
                in_obs, layer = True, None
            elif k == "LAYER" and (in_port or in_obs):
                layer = t[1]
                if layer not in GDS_LAYER:
                    m["problems"].append("line %d: LAYER %s is not a routing layer this check knows (%s)"
                                         % (n, layer, " ".join(GDS_LAYER)))
            elif k == "RECT" and (in_port or in_obs):
                v = [float(x) for x in t[1:5]]
                r = (min(v[0], v[2]), min(v[1], v[3]), max(v[0], v[2]), max(v[1], v[3]))
                if layer is None:
                    m["problems"].append("line %d: RECT before any LAYER" % n)
                elif in_port:
                    m["pins"][pin]["rects"].append((layer, r))
                else:
                    m["obs"].append((layer, r))
            elif k in ("POLYGON", "PATH", "VIA") and (in_port or in_obs):
                m["problems"].append("line %d: %s is not read by this check" % (n, k))
            elif k == "END":
                if len(t) > 1 and pin and t[1] == pin:
                    pin = None
                elif len(t) == 1 and in_port:
                    in_port = False
                elif len(t) == 1 and in_obs:
                    in_obs = False
        except (IndexError, ValueError):
            m["problems"].append("line %d unreadable: %s" % (n, raw.strip()))
    return m


def fmt(r):
    return "(%.3f %.3f %.3f %.3f)" % tuple(r)


class Layout:
    """The top cell of the GDS: flat drawn regions, top labels and pin shapes."""

    def __init__(self, gds, cell):
        self.ly = pya.Layout()
        self.ly.read(gds)
        self.top = self.ly.cell(cell)
        if self.top is None:
            raise RuntimeError("cell %s not in %s" % (cell, gds))
        self.dbu = self.ly.dbu
        self.labels = []   # (name, layer, (x, y) um)
        self.pins = []     # (layer, (x1, y1, x2, y2) um)
        self.odd = []      # top labels / pin shapes this check cannot place
        for li in self.ly.layer_indexes():
            info = self.ly.get_info(li)
            for s in self.top.shapes(li).each():
                if s.is_text() and info.datatype in (LABEL, PIN):
                    d = s.text.trans.disp
                    where = (d.x * self.dbu, d.y * self.dbu)
                    if info.layer in LAYER_OF:
                        self.labels.append((s.text_string, LAYER_OF[info.layer], where))
                    else:
                        self.odd.append("top label %s on GDS layer %d/%d: not a routing layer"
                                        % (s.text_string, info.layer, info.datatype))
                elif info.datatype == PIN and not s.is_text() and info.layer in LAYER_OF:
                    p = s.polygon if not s.is_box() else None
                    if p is not None and not p.is_box():
                        self.odd.append("top pin shape on %s is not a rectangle: %s"
                                        % (LAYER_OF[info.layer], s.dpolygon))
                        continue
                    b = s.dbbox()
                    self.pins.append((LAYER_OF[info.layer], (b.left, b.bottom, b.right, b.top)))

    def i(self, v):
        return int(round(v / self.dbu))

    def box(self, r):
        return pya.Box(self.i(r[0]), self.i(r[1]), self.i(r[2]), self.i(r[3]))

    def shapes(self, li):
        """Flat region of a layer index: its boxes, polygons and paths, no texts."""
        it = self.top.begin_shapes_rec(li)
        it.shape_flags = pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths
        return pya.Region(it)

    def region(self, num, dt=DRAWN):
        li = self.ly.find_layer(num, dt)
        if li is None:
            return pya.Region()
        return self.shapes(li).merged()

    def um(self, b):
        return (b.left * self.dbu, b.bottom * self.dbu, b.right * self.dbu, b.top * self.dbu)


def where(lay, reg, n=3):
    """The first n pieces of a region, as um rects, for a FAIL reason."""
    out = []
    for p in reg.each():
        out.append(fmt(lay.um(p.bbox())))
        if len(out) == n:
            break
    more = reg.count() - len(out)
    return " ".join(out) + (" and %d more" % more if more > 0 else "")


def gap(a, b):
    """Square-corner distance between two rects (negative: they overlap)."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def pin_shape(who, name, layer, r, W, H, f, limit, signal):
    """Width, area, edge and track problems of one pin rectangle."""
    bad = []
    w, h = r[2] - r[0], r[3] - r[1]
    if layer not in f["width"] or layer not in f["space"]:
        bad.append("%s %s: no width/spacing figure for %s" % (who, name, layer))
    elif min(w, h) < f["width"][layer] - EPS:
        bad.append("%s %s %s rect %s: width %.3f < %s minimum %.3f"
                   % (who, name, layer, fmt(r), min(w, h), layer, f["width"][layer]))
    if layer not in f["area"]:
        bad.append("%s %s: no minimum area figure for %s (us::mc::rule)" % (who, name, layer))
    elif w * h < f["area"][layer] - EPS:
        bad.append("%s %s %s rect %s: area %.4f < %s minimum %.4f"
                   % (who, name, layer, fmt(r), w * h, layer, f["area"][layer]))
    if not signal:
        return bad
    if r[0] < -EPS or r[1] < -EPS or r[2] > W + EPS or r[3] > H + EPS:
        bad.append("%s %s %s rect %s: outside the macro (0 0 %.3f %.3f)" % (who, name, layer, fmt(r), W, H))
    edges = {"bottom": r[1], "top": H - r[3], "left": r[0], "right": W - r[2]}
    edge = min(edges, key=lambda e: abs(edges[e]))
    if abs(edges[edge]) > EPS:
        bad.append("%s %s %s rect %s: pulled back %.3f um from the %s edge (must touch it)"
                   % (who, name, layer, fmt(r), edges[edge], edge))
    if layer not in f["tracks"]:
        bad.append("%s %s: no track grid for %s in the template" % (who, name, layer))
        return bad
    xo, xp, yo, yp = f["tracks"][layer]
    # a pin on the bottom/top edge runs vertically: its x centre is on an x
    # track; on the left/right edge its y centre is on a y track
    if edge in ("bottom", "top"):
        c, o, p, axis = (r[0] + r[2]) / 2, xo, xp, "x"
    else:
        c, o, p, axis = (r[1] + r[3]) / 2, yo, yp, "y"
    off = abs(c - o - round((c - o) / p) * p)
    if off > limit + EPS:
        bad.append("%s %s %s rect %s: centre %s %.4f is %.4f um off the %s track grid (%.3f + k*%.3f; "
                   "limits macro pin_offtrack_max %.3f)" % (who, name, layer, fmt(r), axis, c, off, layer,
                                                            o, p, limit))
    return bad


def check_pins(lef, lay, f, ports=None):
    """Check 4; returns (problems, summary)."""
    bad = list(lef["problems"]) + list(lay.odd)
    limit = spec.num("limits", "macro", "pin_offtrack_max")
    if lef["size"] is None:
        return bad + ["LEF has no SIZE"], ""
    W, H = lef["size"]
    pins = lef["pins"]
    if not pins:
        bad.append("LEF has no PIN")
    if ports is not None:
        miss = [p for p in ports if p not in pins]
        extra = [p for p in pins if p not in ports]
        if miss:
            bad.append("ports without a LEF pin: %s" % " ".join(miss))
        if extra:
            bad.append("LEF pins that are no port: %s" % " ".join(extra))
    obs = {}
    for ln, r in lef["obs"]:
        obs.setdefault(ln, []).append(r)
    nsig = nrect = 0
    for name, p in pins.items():
        signal = p["use"] not in SUPPLY
        nsig += signal
        if not p["rects"]:
            bad.append("LEF pin %s has no RECT" % name)
        for ln, r in p["rects"]:
            nrect += 1
            bad += pin_shape("LEF", name, ln, r, W, H, f, limit, signal)
            for o in obs.get(ln, []):
                if gap(o, r) < -EPS:
                    bad.append("LEF %s %s rect %s covered by OBS %s rect %s" % (name, ln, fmt(r), ln, fmt(o)))
    # layout: the pin shapes under each label, against the LEF's rects
    used = set()
    found = {}
    for name, ln, (x, y) in lay.labels:
        under = [i for i, (pl, r) in enumerate(lay.pins)
                 if pl == ln and r[0] - EPS <= x <= r[2] + EPS and r[1] - EPS <= y <= r[3] + EPS]
        used.update(under)
        if name not in pins:
            bad.append("layout label %s on %s at (%.3f %.3f) has no LEF pin" % (name, ln, x, y))
            continue
        if ln not in {l for l, _ in pins[name]["rects"]}:
            bad.append("layout label %s is on %s, the LEF pin has no rect there" % (name, ln))
        if not under:
            bad.append("layout label %s on %s at (%.3f %.3f) is on no %s pin shape (purpose %d)"
                       % (name, ln, x, y, ln, PIN))
        for i in under:
            found.setdefault((name, ln), set()).add(lay.pins[i][1])
    for i, (ln, r) in enumerate(lay.pins):
        if i not in used:
            bad.append("layout %s pin shape %s carries no label" % (ln, fmt(r)))
    # pin shapes not all on drawn metal: one boolean per layer, not per pin
    offmetal = {}
    for ln in {pl for pl, _ in lay.pins}:
        pr = pya.Region()
        for pl, r in lay.pins:
            if pl == ln:
                pr.insert(lay.box(r))
        offmetal[ln] = pr - lay.region(GDS_LAYER[ln])
    for name, p in pins.items():
        signal = p["use"] not in SUPPLY
        for ln in sorted({l for l, _ in p["rects"]}):
            want = {tuple(round(v, 3) for v in r) for l, r in p["rects"] if l == ln}
            got = {tuple(round(v, 3) for v in r) for r in found.get((name, ln), set())}
            if not got:
                bad.append("LEF pin %s %s: no label %s on %s in the layout's top cell" % (name, ln, name, ln))
                continue
            for r in sorted(want - got):
                bad.append("LEF pin %s %s rect %s: no layout pin shape there (layout: %s)"
                           % (name, ln, fmt(r), " ".join(fmt(g) for g in sorted(got - want)) or "-"))
            for r in sorted(got - want):
                bad.append("layout %s pin shape %s is no rect of the LEF pin %s" % (name, fmt(r), name))
            for r in sorted(got):
                bad += pin_shape("layout", name, ln, r, W, H, f, limit, signal)
                if not offmetal[ln].interacting(pya.Region(lay.box(r))).is_empty():
                    bad.append("layout %s pin shape %s is not all on drawn %s" % (name, fmt(r), ln))
    summary = "%d pins (%d signal) %d rects: on their tracks at the edges, width/area kept, free of OBS, " \
              "equal to the layout's labelled pin shapes" % (len(pins), nsig, nrect)
    return bad, summary


def check_lef(lef, lay, f, cell):
    """Check 5; returns (problems, summary)."""
    bad = list(lef["problems"])
    if lef["name"] != cell:
        bad.append("MACRO %s is not the cell %s" % (lef["name"], cell))
    if lef["foreign"] not in (None, cell):
        bad.append("FOREIGN %s is not the cell %s" % (lef["foreign"], cell))
    if lef["class"] != "BLOCK":
        bad.append("CLASS %s (must be BLOCK)" % lef["class"])
    if lef["origin"] not in (None, (0.0, 0.0)):
        bad.append("ORIGIN %s (must be 0 0)" % (lef["origin"],))
    if lef["size"] is None:
        return bad + ["LEF has no SIZE"], ""
    W, H = lef["size"]
    for v, step, what, key in ((W, f["site_w"], "width", "site_w"), (H, f["row_h"], "height", "row_h")):
        k = round(v / step)
        if abs(v - k * step) > EPS or k < 1:
            bad.append("SIZE %s %.3f is not on the site grid: not a whole number of %s %.3f (%.3f)"
                       % (what, v, key, step, v / step))
    box = lay.box((0, 0, W, H))
    boxr = pya.Region(box)
    bli = lay.ly.find_layer(*BOUNDARY)
    if bli is not None and not lay.top.shapes(bli).is_empty():
        bb = pya.Region(lay.top.shapes(bli)).merged()
        if bb.count() != 1 or not (bb ^ boxr).is_empty():
            bad.append("SIZE 0 0 %.3f %.3f differs from the layout's boundary %d/%d %s"
                       % (W, H, BOUNDARY[0], BOUNDARY[1], where(lay, bb)))
    # everything the layout draws lies inside SIZE
    for li in lay.ly.layer_indexes():
        info = lay.ly.get_info(li)
        if info.datatype in (LABEL, PIN) or (info.layer, info.datatype) == BOUNDARY:
            continue
        out = lay.shapes(li) - boxr
        if not out.is_empty():
            name = LAYER_OF.get(info.layer, "") if info.datatype == DRAWN else ""
            bad.append("layout %d/%d%s outside SIZE 0 0 %.3f %.3f (not in the abstract): %s"
                       % (info.layer, info.datatype, " (%s)" % name if name else "", W, H, where(lay, out)))
    obs, pins = {}, {}
    for ln, r in lef["obs"]:
        obs.setdefault(ln, []).append(r)
        if r[0] < -EPS or r[1] < -EPS or r[2] > W + EPS or r[3] > H + EPS:
            bad.append("OBS %s rect %s outside SIZE" % (ln, fmt(r)))
    for name, p in lef["pins"].items():
        for ln, r in p["rects"]:
            pins.setdefault(ln, []).append((name, r, p["use"] not in SUPPLY))
    used = []
    for ln, num in GDS_LAYER.items():
        drawn = lay.region(num)
        if drawn.is_empty():
            continue
        used.append(ln)
        if ln not in obs:
            bad.append("%s: the layout uses %s but the LEF has no OBS on it" % (ln, ln))
            continue
        if ln not in f["space"] and ln in pins:
            bad.append("%s: no spacing figure (pins on it)" % ln)
            continue
        sp = lay.i(f["space"].get(ln, 0.0))
        keep = pya.Region()
        for _, r, _ in pins.get(ln, []):
            keep.insert(lay.box(r).enlarged(sp, sp))
        o = pya.Region()
        for r in obs[ln]:
            o.insert(lay.box(r))
        hole = boxr - o - keep
        if not hole.is_empty():
            bad.append("%s: inside of the macro not covered by OBS (beyond the pins' spacing): %s"
                       % (ln, where(lay, hole.merged())))
    # reachability: the pin's layer free of OBS for its spacing around it
    for ln, lst in pins.items():
        sp = f["space"].get(ln)
        if sp is None:
            bad.append("%s: no spacing figure (pins on it)" % ln)
            continue
        for name, r, signal in lst:
            near = [o for o in obs.get(ln, []) if gap(o, r) < sp - EPS]
            for o in near[:2]:
                g = gap(o, r)
                bad.append("%s %s rect %s not reachable: OBS %s rect %s %s (%s spacing %.3f)"
                           % (name, ln, fmt(r), ln, fmt(o),
                              "overlaps it" if g < -EPS else "%.3f um from it" % g, ln, sp))
            if signal and min(r[1], H - r[3], r[0], W - r[2]) > EPS:
                bad.append("%s %s rect %s not reachable: touches no edge of the macro" % (name, ln, fmt(r)))
            up = ORDER[ORDER.index(ln) + 1] if ORDER.index(ln) + 1 < len(ORDER) else None
            if not signal and up:
                for o in obs.get(up, []):
                    if gap(o, r) < -EPS:
                        bad.append("%s %s rect %s not reachable from %s: OBS %s rect %s over it"
                                   % (name, ln, fmt(r), up, up, fmt(o)))
                        break
    summary = "CLASS BLOCK, SIZE %.3f x %.3f = %d sites x %d rows, OBS over the inside on %s, pins reachable, " \
              "layout inside SIZE" % (W, H, round(W / f["site_w"]), round(H / f["row_h"]), " ".join(used))
    return bad, summary


def run(mode, lef_path, gds_path, cell, figs, ports=None, cache=None):
    """(problems, summary) of one mode on one pair of files (cache: a dict
    keeping the layouts read, for callers that check one GDS many times)."""
    f = figures(figs)
    lef = read_lef(lef_path)
    if cache is None:
        cache = {}
    if (gds_path, cell) not in cache:
        cache[(gds_path, cell)] = Layout(gds_path, cell)
    lay = cache[(gds_path, cell)]
    if mode == "pins":
        return check_pins(lef, lay, f, ports)
    if mode == "lef":
        return check_lef(lef, lay, f, cell)
    raise RuntimeError("mode must be pins or lef, not '%s'" % mode)


def write(result, mode, bad, summary):
    if bad:
        head = "FAIL %s: %d problem%s: %s%s" % (mode, len(bad), "s" * (len(bad) > 1), "; ".join(bad[:3]),
                                                 " ..." if len(bad) > 3 else "")
        lines = [head] + bad
    else:
        lines = ["PASS %s: %s" % (mode, summary)]
    with open(result, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(lines[0])
    return not bad


if "result" in globals() and globals().get("mode") is not None:
    try:
        pts = globals().get("ports")
        pts = spec.split(pts) if pts else None
        bad0, summ = run(mode, lef, gds, cell, figs, pts)  # noqa: F821
        write(result, mode, bad0, summ)  # noqa: F821
    except Exception as e:  # a crash must never look like a pass
        write(result, globals().get("mode"), ["error: %s: %s" % (type(e).__name__, e)], "")  # noqa: F821
