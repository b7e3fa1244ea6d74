# XOR originality check: proves a cell of ours is not a copy of a kit cell.
#
#   $PYTHON_EXE scripts/kpy.py tests/xor.py -rd cell=NAME -rd gds=FILE.gds -rd result=OUT.txt
#   $PYTHON_EXE scripts/kpy.py tests/xor.py -rd selftest=1 -rd result=OUT.txt
#   (scripts/kpy.py: KLayout's Python module; klayout -b -r runs the same script)
#
# Our cell is compared against every cell of the kit GDS
# ($FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds) that has the same
# width.  Both are flattened and moved so that the lower-left corner of the
# cell boundary sits at (0,0); our cell is also tried flipped in X, flipped in
# Y and rotated by 180 degrees (both flips).  For every candidate and
# orientation the XOR area of each compared layer is computed; a kit cell
# "equals" ours when the XOR area summed over the compared layers is at most
# the spec's limits xor area_max (um2; 0: the XOR is empty on every layer).
# FLOW_HOME must be set (the kit GDS is found there).
#
# Cell boundary (in this order, first layer that has shapes wins):
#   235/4 prBoundary   (our cells have it)
#   236/0 prBoundary   (the kit cells carry their boundary here, not on 235/4)
#    81/4 areaid.standardc
#    68/20 met1 bbox   (power rails span exactly the cell width)
#   layout bbox of the cell
# The layer used is written to the result file for our cell and counted for
# the kit cells.
#
# Result file, first line:
#   PASS nearest=<kitcell> xor_um2=<area> compared=<N>
#   FAIL equal to <kitcell>
# Selftest: the kit cell sky130_fd_sc_hs__inv_1 is copied under a new name
# into build/test/xor_selftest/ (once as-is, once mirrored in X) and both must
# be detected:  PASS selftest: copy of sky130_fd_sc_hs__inv_1 detected
# The result line is also printed to stdout.
import os
import sys
import time
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402 (tests/spec.py)

T0 = time.time()
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20), (65, 44)]  # diff poly li1 met1 tap
BOUNDARY = [((235, 4), "235/4 prBoundary"), ((236, 0), "236/0 prBoundary"),
            ((81, 4), "81/4 areaid.sc"), ((68, 20), "68/20 met1 bbox")]
DBU = 0.001  # common grid, um
KIT_REL = "platforms/sky130hs/gds/sky130_fd_sc_hs.gds"  # under FLOW_HOME
KIT = None        # set in main: FLOW_HOME unset is a FAIL, not a guessed path
AREA_MAX = None   # spec limits xor area_max, set in main
SELF_CELL = "sky130_fd_sc_hs__inv_1"

g = globals()
arg_cell = g.get("cell")
arg_gds = g.get("gds")
arg_result = g.get("result")
arg_selftest = str(g.get("selftest", "0")) not in ("", "0")


def layer_index(layout, ld):
    return layout.find_layer(pya.LayerInfo(ld[0], ld[1]))


def boundary(layout, cell):
    """(DBox in um, which-layer string) of the cell boundary."""
    for ld, name in BOUNDARY:
        li = layer_index(layout, ld)
        if li is not None:
            b = cell.dbbox_per_layer(li)
            if not b.empty() and b.width() > 0 and b.height() > 0:
                return b, name
    return cell.dbbox(), "layout bbox"


def shapes(layout, cell, box):
    """Flattened regions per compared layer, on the common DBU grid, with the
    boundary's lower-left corner moved to (0,0)."""
    # layout dbu -> um, shift, um -> common DBU integers
    tr = pya.DCplxTrans(1.0 / DBU) * pya.DCplxTrans(layout.dbu) \
        * pya.DCplxTrans(1.0, 0, False, -box.left / layout.dbu, -box.bottom / layout.dbu)
    out = {}
    for ld in LAYERS:
        li = layer_index(layout, ld)
        r = pya.Region()
        if li is not None:
            it = pya.RecursiveShapeIterator(layout, cell, li)
            r = pya.Region(it, pya.ICplxTrans(tr))
        r.merge()
        out[ld] = r
    return out


def orientations(regs, w, h):
    """Our cell as drawn and its mirror images inside the w x h boundary."""
    W, H = int(round(w / DBU)), int(round(h / DBU))
    trs = {
        "r0": pya.ICplxTrans(),
        "flipX": pya.ICplxTrans(pya.Trans(pya.Trans.M90, W, 0)),    # x -> W-x
        "flipY": pya.ICplxTrans(pya.Trans(pya.Trans.M0, 0, H)),     # y -> H-y
        "r180": pya.ICplxTrans(pya.Trans(pya.Trans.R180, W, H)),    # both
    }
    return {k: {ld: r.transformed(t) for ld, r in regs.items()} for k, t in trs.items()}


def xor_areas(a, b):
    return {ld: (a[ld] ^ b[ld]).area() * DBU * DBU for ld in LAYERS}


_kit = None


def kit():
    global _kit
    if _kit is None:
        ly = pya.Layout()
        ly.read(KIT)
        _kit = ly
    return _kit


def compare(layout, cell):
    """Compare one cell against every same-width kit cell.
    Returns dict with verdict and details."""
    box, how = boundary(layout, cell)
    ours = orientations(shapes(layout, cell, box), box.width(), box.height())
    k = kit()
    W = int(round(box.width() / DBU))
    n, best, equal, kinds = 0, None, [], {}
    for kc in k.each_cell():
        kb, khow = boundary(k, kc)
        if int(round(kb.width() / DBU)) != W:
            continue
        n += 1
        kinds[khow] = kinds.get(khow, 0) + 1
        theirs = shapes(k, kc, kb)
        for o, regs in ours.items():
            xa = xor_areas(regs, theirs)
            tot = sum(xa.values())
            if tot <= AREA_MAX:
                equal.append((kc.name, o))
            if best is None or tot < best[1]:
                best = (kc.name, tot, o, xa)
    return dict(box=box, how=how, n=n, best=best, equal=equal, kinds=kinds)


def report(res, name):
    lines = []
    if res["equal"]:
        kc, o = res["equal"][0]
        lines.append("FAIL equal to %s" % kc)
    elif res["best"] is None:
        lines.append("PASS nearest=none xor_um2=NA compared=0")
        lines.append("note: no kit cell has width %.3f um (N=0)" % res["box"].width())
    else:
        lines.append("PASS nearest=%s xor_um2=%.4f compared=%d"
                     % (res["best"][0], res["best"][1], res["n"]))
    lines.append("cell=%s width=%.3f height=%.3f boundary_from=%s"
                 % (name, res["box"].width(), res["box"].height(), res["how"]))
    lines.append("kit=%s" % KIT)
    lines.append("kit_boundary_from=%s" % ", ".join(
        "%s:%d" % kv for kv in sorted(res["kinds"].items())))
    lines.append("layers=%s orientations=r0,flipX,flipY,r180"
                 % ",".join("%d/%d" % ld for ld in LAYERS))
    lines.append("equal_when xor_um2<=%g (spec limits xor area_max)" % AREA_MAX)
    for kc, o in res["equal"]:
        lines.append("equal: %s orientation=%s" % (kc, o))
    if res["best"] is not None:
        kc, tot, o, xa = res["best"]
        lines.append("nearest: %s orientation=%s xor_um2=%.4f (%s)" % (
            kc, o, tot, " ".join("%d/%d=%.4f" % (ld[0], ld[1], xa[ld]) for ld in LAYERS)))
    return lines


def finish(lines):
    lines.append("runtime_s=%.2f" % (time.time() - T0))
    if arg_result:
        d = os.path.dirname(arg_result)
        if d:
            os.makedirs(d, exist_ok=True)
        with open(arg_result, "w") as f:
            f.write("\n".join(lines) + "\n")
    print(lines[0])
    sys.stdout.flush()


def load(path, name):
    ly = pya.Layout()
    ly.read(path)
    c = ly.cell(name) if name else None
    if c is None:
        if name:
            raise RuntimeError("cell %s not in %s" % (name, path))
        tops = ly.top_cells()
        if len(tops) != 1:
            raise RuntimeError("%s: need -rd cell=NAME" % path)
        c = tops[0]
    return ly, c


def selftest():
    k = kit()
    src = k.cell(SELF_CELL)
    if src is None:
        return ["FAIL selftest: %s not found in kit" % SELF_CELL]
    base = os.path.dirname(arg_result) if arg_result else "build/test/xor_selftest"
    if os.path.basename(os.path.normpath(base)) != "xor_selftest":
        base = os.path.join("build", "test", "xor_selftest")
    os.makedirs(base, exist_ok=True)
    details, ok = [], True
    for variant, tr in (("copy", pya.Trans()),
                        ("flipX", None)):
        ly = pya.Layout()
        ly.dbu = k.dbu
        newname = "selftest_%s_of_inv_1" % variant
        c = ly.create_cell(newname)
        c.copy_tree(src)           # copy the kit cell's content ...
        c.flatten(-1, True)        # ... as flat geometry
        if tr is None:             # mirror it inside its own boundary
            b, _ = boundary(ly, c)
            t = pya.DTrans(pya.DTrans.M90, b.left + b.right, 0)
            c.transform(t)
        path = os.path.join(base, newname + ".gds")
        ly.write(path)
        ly2, c2 = load(path, newname)   # read back, as a cell of ours would be
        res = compare(ly2, c2)
        hit = any(kc == SELF_CELL for kc, _ in res["equal"])
        ok = ok and hit
        details.append("%s: %s -> %s; equal=%s compared=%d" % (
            variant, path, "detected" if hit else "NOT detected",
            ",".join("%s/%s" % e for e in res["equal"]) or "none", res["n"]))
    head = ("PASS selftest: copy of %s detected" % SELF_CELL) if ok else \
        ("FAIL selftest: copy of %s not detected" % SELF_CELL)
    return [head] + details


try:
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set (the kit GDS is $FLOW_HOME/%s)" % KIT_REL)
    KIT = os.path.join(os.environ["FLOW_HOME"], KIT_REL)
    AREA_MAX = spec.num("limits", "xor", "area_max")
    if not AREA_MAX >= 0:
        raise RuntimeError("spec limits xor area_max %s is negative" % AREA_MAX)
    if arg_selftest:
        finish(selftest())
    else:
        if not arg_gds:
            raise RuntimeError("need -rd gds=FILE")
        ly, c = load(arg_gds, arg_cell)
        finish(report(compare(ly, c), c.name))
except Exception as e:  # a crash must never look like a PASS
    finish(["FAIL error: %s" % e])
