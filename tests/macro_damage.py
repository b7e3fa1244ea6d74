# Damaged copies of a macro's LEF and GDS, each of which the pin check or
# the LEF abstract check (tests/macro_pins.py) must catch, naming the pin or
# the reason.  Run by tests/macro_damage.sh as:
#   klayout -b -r tests/macro_damage.py -rd lef=X.lef -rd gds=X.gds -rd cell=NAME
#           -rd figs="<Tcl dict>" -rd ports="..." -rd out=DIR -rd result=R
# k is the middle D/Q index (bits / 2).  A case is caught when the damaged
# copy gets a problem the real macro does not have, holding every expected
# word (pin name, reason); so a fault the real macro already shows cannot
# make a damaged copy look caught.  R: PASS only if every case is caught,
# then one line per case, "caught: <reason>" or "NOT caught: <what came>".
import os
import re
import sys
import pya

sys.dont_write_bytecode = True  # no __pycache__ in tests/
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_pins as mp  # noqa: E402 (tests/macro_pins.py)

lef, gds, cell, figs, out, result = lef, gds, cell, figs, out, result  # noqa: F821 (set by -rd)
ports = mp.spec.split(globals().get("ports", "")) or None
STEP = 0.005  # um, one manufacturing-grid step: the smallest move there is
PULL = 0.2    # um, how far a Q pin is pulled back from its edge


def lef_edit(text, fn):
    """fn(lines) edits the LEF's lines in place and returns how many it
    changed; a damage that changed nothing is an error, not a case."""
    lines = text.split("\n")
    n = fn(lines)
    if not n:
        raise RuntimeError("damage changed nothing")
    return "\n".join(lines)


def move_rects(pin, dx, dy):
    def fn(lines):
        n, inside = 0, False
        for i, ln in enumerate(lines):
            t = ln.split()
            if t[:2] == ["PIN", pin]:
                inside = True
            elif t[:2] == ["END", pin]:
                inside = False
            elif inside and t and t[0] == "RECT":
                v = [float(x) for x in t[1:5]]
                v = [v[0] + dx, v[1] + dy, v[2] + dx, v[3] + dy]
                lines[i] = ln[:ln.index("RECT")] + "RECT %s ;" % " ".join("%.3f" % x for x in v)
                n += 1
        return n
    return fn


def sub_line(pattern, repl):
    def fn(lines):
        n = 0
        for i, ln in enumerate(lines):
            new = re.sub(pattern, repl, ln)
            n += new != ln
            lines[i] = new
        return n
    return fn


def grow_size(dw):
    def fn(lines):
        for i, ln in enumerate(lines):
            t = ln.split()
            if t and t[0] == "SIZE":
                lines[i] = ln[:ln.index("SIZE")] + "SIZE %.3f BY %s ;" % (float(t[1]) + dw, t[3])
                return 1
        return 0
    return fn


def drop_obs(layer):
    def fn(lines):
        keep, obs, drop, n = [], False, False, 0
        for ln in lines:
            t = ln.split()
            if t[:1] == ["OBS"]:
                obs = True
            elif obs and t[:1] == ["END"]:
                obs = drop = False
            elif obs and t[:1] == ["LAYER"]:
                drop = t[1] == layer
            if obs and drop:
                n += 1
                continue
            keep.append(ln)
        lines[:] = keep
        return n
    return fn


def obs_over(pin, layer, rect):
    def fn(lines):
        obs = False
        for i, ln in enumerate(lines):
            t = ln.split()
            if t[:1] == ["OBS"]:
                obs = True
            elif obs and t[:2] == ["LAYER", layer]:
                lines.insert(i + 1, "        RECT %s ;" % " ".join("%.3f" % v for v in rect))
                return 1
        return 0
    return fn


def gds_move(src, dst, pin, layer, dx, dy):
    """The pin's labels and the pin shapes under them moved by (dx, dy) um,
    with drawn metal painted under the moved shape (the pin's metal moved
    along); the rest of the layout as it was."""
    ly = pya.Layout(True)  # editable: shapes are changed in place
    ly.read(src)
    top = ly.cell(cell)
    num = mp.GDS_LAYER[layer]
    d = pya.Vector(int(round(dx / ly.dbu)), int(round(dy / ly.dbu)))
    texts = []
    for dt in (mp.LABEL, mp.PIN):
        li = ly.find_layer(num, dt)
        if li is None:
            continue
        texts += [(li, s) for s in top.shapes(li).each() if s.is_text() and s.text_string == pin]
    li16 = ly.find_layer(num, mp.PIN)
    boxes, seen = [], set()
    for _, s in texts:
        p = s.text.trans.disp
        for s2 in top.shapes(li16).each():
            if not s2.is_text() and s2.bbox().contains(pya.Point(p.x, p.y)) and str(s2.bbox()) not in seen:
                seen.add(str(s2.bbox()))
                boxes.append(s2)
    if not texts or not boxes:
        raise RuntimeError("no label/pin shape of %s on %s in %s" % (pin, layer, src))
    drawn = top.shapes(ly.layer(num, mp.DRAWN))
    for s in boxes:
        b = s.bbox().moved(d)
        s.box = b
        drawn.insert(b)
    for _, s in texts:
        t = s.text
        t.move(d)
        s.text = t
    ly.write(dst)


def main():
    os.makedirs(out, exist_ok=True)
    lef_text = open(lef).read()
    real = mp.read_lef(lef)
    ds = sorted((int(m.group(1)), p) for p in real["pins"] for m in [re.match(r"D\[(\d+)\]$", p)] if m)
    if not ds:
        raise RuntimeError("no D[i] pins in %s" % lef)
    k = ds[len(ds) // 2][0]
    dk, qk = "D[%d]" % k, "Q[%d]" % k
    if qk not in real["pins"]:
        raise RuntimeError("no pin %s in %s" % (qk, lef))
    lay_d, rect_d = real["pins"][dk]["rects"][0]
    lay_q = real["pins"][qk]["rects"][0][0]
    f = mp.figures(figs)
    half = f["tracks"][lay_d][1] / 2  # half the x pitch of D's layer
    real_gds = {}  # the real GDS read once; a damaged one is read per case
    base = {m: set(mp.run(m, lef, gds, cell, figs, ports, real_gds)[0]) for m in ("pins", "lef")}
    track = "off the %s track grid" % lay_d
    # name: (what, lef edit or None, gds move (pin, layer, dx, dy) or None, {mode: [words]})
    cases = [
        ("a", "layout: %s moved +%.3f um in x" % (dk, STEP), None, (dk, lay_d, STEP, 0), {"pins": [dk, track]}),
        ("b", "layout: %s moved +%.3f um (half a pitch) in x" % (dk, half), None, (dk, lay_d, half, 0),
         {"pins": [dk, track]}),
        ("c", "LEF: %s moved +%.3f um in x" % (dk, STEP), move_rects(dk, STEP, 0), None, {"pins": [dk, track]}),
        ("d", "LEF: %s moved +%.3f um (half a pitch) in x" % (dk, half), move_rects(dk, half, 0), None,
         {"pins": [dk, track]}),
        ("ac", "both views: %s moved +%.3f um in x" % (dk, STEP), move_rects(dk, STEP, 0), (dk, lay_d, STEP, 0),
         {"pins": [dk, track]}),
        ("bd", "both views: %s moved +%.3f um in x" % (dk, half), move_rects(dk, half, 0), (dk, lay_d, half, 0),
         {"pins": [dk, track]}),
        ("e1", "LEF: %s pulled back %.3f um from the edge" % (qk, PULL), move_rects(qk, 0, PULL), None,
         {"pins": [qk, "pulled back"]}),
        ("e2", "layout: %s pulled back %.3f um from the edge" % (qk, PULL), None, (qk, lay_q, 0, PULL),
         {"pins": [qk, "pulled back"]}),
        ("e3", "both views: %s pulled back %.3f um from the edge" % (qk, PULL), move_rects(qk, 0, PULL),
         (qk, lay_q, 0, PULL), {"pins": [qk, "pulled back"], "lef": [qk, "touches no edge"]}),
        ("f", "LEF: CLASS CORE", sub_line(r"^(\s*)CLASS BLOCK ;", r"\1CLASS CORE ;"), None,
         {"lef": ["CLASS CORE"]}),
        ("g", "LEF: SIZE width +%.3f um" % STEP, grow_size(STEP), None, {"lef": ["SIZE width", "site grid"]}),
        ("h", "LEF: OBS on met3 removed", drop_obs("met3"), None, {"lef": ["met3", "no OBS"]}),
        ("i", "LEF: an OBS rect over %s" % dk, obs_over(dk, lay_d, rect_d), None,
         {"lef": [dk, "not reachable"], "pins": [dk, "covered by OBS"]}),
    ]
    lines, missed = [], []
    for name, what, ledit, gmove, want in cases:
        try:
            lp, gp = lef, gds
            if ledit:
                lp = os.path.join(out, name + ".lef")
                with open(lp, "w") as fh:
                    fh.write(lef_edit(lef_text, ledit))
            if gmove:
                gp = os.path.join(out, name + ".gds")
                gds_move(gds, gp, *gmove)
            got = []
            for mode, words in want.items():
                bad = mp.run(mode, lp, gp, cell, figs, ports, real_gds if gp == gds else {})[0]
                new = [b for b in bad if b not in base[mode]]
                hit = [b for b in new if all(w in b for w in words)]
                got.append((mode, words, hit, new))
            if all(h for _, _, h, _ in got):
                lines.append("%s %s: caught: %s" % (name, what, " | ".join("%s: %s" % (m, h[0]) for m, _, h, _ in got)))
            else:
                missed.append(name)
                lines.append("%s %s: NOT caught: %s" % (name, what, " | ".join(
                    "%s wanted [%s], new problems: %s" % (m, ", ".join(w), "; ".join(n[:3]) or "none")
                    for m, w, h, n in got if not h)))
        except Exception as e:  # a damage that could not be made is not a catch
            missed.append(name)
            lines.append("%s %s: NOT made: %s: %s" % (name, what, type(e).__name__, e))
    pre = [b for m in base for b in sorted(base[m])]
    note = " (the real macro itself has %d problem%s: see tests/macro_pins.sh)" % (len(pre), "s" * (len(pre) > 1)) \
        if pre else ""
    if missed:
        head = "FAIL %s: %d of %d damaged copies not caught: %s%s" % (cell, len(missed), len(cases),
                                                                       " ".join(missed), note)
    else:
        head = "PASS %s: all %d damaged copies caught (k = %d)%s" % (cell, len(cases), k, note)
    return [head] + lines


try:
    res = main()
except Exception as e:  # a crash must never look like a pass
    res = ["FAIL error: %s: %s" % (type(e).__name__, e)]
with open(result, "w") as fh:
    fh.write("\n".join(res) + "\n")
print(res[0])
