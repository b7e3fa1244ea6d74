#!/usr/bin/env python3
"""Report of the storage-cell benches (tests/benches/ff_bench.py results).

    python3 tests/ff_report.py --build B [--check RESULT] [--figures FILE] [--report FILE] [--datasheets DIR]

--check RESULT   verify our three cells' 18 bench results and dfxtp_1's of make test
                 (KIT_TEST: tt, and the ss strike): every bench PASS, every figure
                 present, ss slower than tt, power falling with activity, clock/data
                 power positive. First line of RESULT: PASS or FAIL. Writes
                 B/reports/ff_bench.txt (dfxtp_1 beside at every corner whose kit
                 results exist).
--figures FILE   the measured figures of the spec's flip-flop targets (tt, ours / dfxtp_1
                 on the same benches; CLK capacitance from the tt Liberty files), one
                 "key value source" line each (needs dfxtp_1's tt results)
--report FILE    the tables: each cell beside dfxtp_1 at tt and ss, ratios, strike tables
                 (needs all of dfxtp_1's results, from make compare-ff)
--datasheets DIR docs/datasheet_<cell>.md for the three cells (needs dfxtp_1's results)
"""
import os, re, sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests', 'benches'))
import ff_bench as FB                               # noqa: E402  (bench figures, for the text)
spec = FB.F.spec                                    # the library's spec (tests/spec.py)

OURS = ['msdff_1', 'dice_tspc_1', 'cpser_1']
KIT = 'dfxtp_1'
KITCELL = spec.get('kit', 'cells') + '__' + KIT     # sky130_fd_sc_hs__dfxtp_1
# the kit's views in the OpenROAD-flow-scripts platform of its cells
KITPLAT = os.path.join(os.environ.get('FLOW_HOME', ''), 'platforms', 'sky130hs')
# the corners the benches run at (tests/ff.mk); each must be a corner of the spec
CORNERS = ['tt', 'ss']
BENCHES = ['timing', 'power', 'strike']
ACT = ['100', '50', '25', '12.5']
TKEYS = ['clkq_rise', 'clkq_fall', 'setup_rise', 'setup_fall', 'hold_rise', 'hold_fall', 'dq_rise', 'dq_fall']


def read(path):
    """(head line, {key: float or None}, strike rows) of one result file, or None"""
    if not os.path.exists(path):
        return None
    lines = open(path).read().splitlines()
    vals, rows = {}, []
    for ln in lines[1:]:
        f = ln.split()
        if len(f) >= 2 and re.match(r'^[a-z]', f[0]) and (re.match(r'^-?[0-9.]+$', f[1]) or f[1] == 'none'):
            vals[f[0]] = None if f[1] == 'none' else float(f[1])
            if f[0].startswith('qcrit_'):
                rows.append(f[0])
    return lines[0] if lines else '', vals, rows


def area(build, cell):
    if cell == KIT:
        lef = os.path.join(KITPLAT, 'lef', spec.get('kit', 'cells') + '_merged.lef')
        txt = open(lef).read()
        m = re.search(r'MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)' % KITCELL, txt, re.S)
    else:
        n = 'us_hs333__' + cell
        m = re.search(r'SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)', open(os.path.join(build, 'cells', n, n + '.lef')).read())
    return float(m.group(1)) * float(m.group(2))


class Data:
    def __init__(self, build):
        self.build = build
        self.r = {}
        for c in OURS + [KIT]:
            d = os.path.join(build, 'kit', 'ffb') if c == KIT else os.path.join(build, 'test', 'ffb')
            for k in CORNERS:
                for b in BENCHES:
                    self.r[c, k, b] = read(os.path.join(d, '%s_%s_%s.txt' % (c, k, b)))
        # dfxtp_1 beside ours: at a corner whose three kit results exist (make test runs
        # tt, make compare-ff every corner)
        self.kitat = {k: all(self.r[KIT, k, b] for b in BENCHES) for k in CORNERS}
        self.kit = all(self.kitat.values())
        self.cells = OURS + ([KIT] if self.kit else [])
        self.area = {c: area(build, c) for c in OURS + ([KIT] if any(self.kitat.values()) else [])}
        self.alias = self.kit_alias() if self.r[KIT, 'tt', 'strike'] else {}

    def cells_at(self, k):
        return OURS + ([KIT] if self.kitat[k] else [])

    def v(self, c, k, b, key):
        r = self.r[c, k, b]
        return r[1].get(key) if r else None

    def kit_alias(self):
        """dfxtp_1's storage nets as found by the bench, named by role: the pair whose node
        drives Q's inverter is the slave (s, sb), the other the master (m, mb)"""
        head = self.r[KIT, 'tt', 'strike'][0]
        m = re.search(r'from connectivity: (.*?), [0-9]+ s$', head)
        pairs = [tuple(FB.safe(x) for x in p.split('/')) for p in m.group(1).split()] if m else []
        pex = os.path.join(self.build, 'kit', 'sky130_fd_sc_hs__dfxtp_1.pex.spice')
        qdrv = set()
        outs = {'Q'}
        dev = [ln.split() for ln in open(pex) if ln.startswith('X')]
        # the net that drives Q, then its driver's gate net(s): the chain back to storage
        for _ in range(2):
            nxt = set()
            for f in dev:
                if f[1] in outs or f[3] in outs:
                    nxt.add(FB.safe(f[2]))
            qdrv |= nxt
            outs = {x + '#' if x.startswith('a_') else x for x in nxt}
        alias = {}
        for a, b in pairs:
            role = 's' if a in qdrv or b in qdrv else 'm'
            alias[a], alias[b] = role, role + 'b'
        return alias

    def name(self, c, key):
        n = key[len('qcrit_'):key.index('_D')]
        if c == KIT:
            return '+'.join('%s(%s)' % (self.alias.get(x, '?'), x) for x in n.split('+'))
        return n

    def qmin(self, c, k, pair):
        """smallest critical charge over single nodes (pair=False) or pairs, with its case;
        None if nothing flips up to QMAX"""
        r = self.r[c, k, 'strike']
        best = None
        for key in r[2]:
            if ('+' in key) != pair or r[1][key] is None:
                continue
            if best is None or r[1][key] < best[0]:
                best = (r[1][key], key)
        return best


def fmt(x, d=1):
    return '-' if x is None else '%.*f' % (d, x)


def ratio(a, b):
    if a is None and b is None:
        return 'both>Q'
    if a is None:
        return '>%.1f' % (FB.QMAX / b)
    if b is None:
        return '<%.2f' % (a / FB.QMAX)
    return '%.2f' % (a / b)


def rows_for(D, c, k):
    """(label, unit, value) of one cell at one corner"""
    g = lambda b, key: D.v(c, k, b, key)
    out = [('area', 'um2', D.area[c], 2)]
    for key, lab in (('clkq_rise', 'clock-to-Q rise (relaxed)'), ('clkq_fall', 'clock-to-Q fall (relaxed)'),
                     ('setup_rise', 'setup, D 0->1'), ('setup_fall', 'setup, D 1->0'),
                     ('hold_rise', 'hold, captured 1 (D back 1->0)'), ('hold_fall', 'hold, captured 0 (D back 0->1)'),
                     ('dq_rise', 'D-to-Q rise (clk-Q + setup)'), ('dq_fall', 'D-to-Q fall (clk-Q + setup)')):
        out.append((lab, 'ps', g('timing', key), 1))
    dqs = [x for x in (g('timing', 'dq_rise'), g('timing', 'dq_fall')) if x is not None]
    out.append(('D-to-Q max', 'ps', max(dqs) if dqs else None, 1))
    for a in ACT:
        for key, lab in (('pclk', 'clock'), ('pdata', 'data'), ('pint', 'internal'), ('ptot', 'total')):
            out.append(('power %s %% activity: %s' % (a, lab), 'uW', g('power', '%s_%s' % (key, a)), 2))
    p25 = g('power', 'ptot_25')
    out.append(('energy per cycle at 25 % activity', 'fJ', None if p25 is None else p25 * FB.TP * 1e9, 1))
    for pair, lab in ((False, 'Qcrit single node, min'), (True, 'Qcrit node pair, min')):
        if not D.r[c, k, 'strike']:
            out.append((lab, 'fC', None, 2))
        else:
            q = D.qmin(c, k, pair)
            out.append((lab, 'fC', 'none' if q is None else q[0], 2))
    return out


def table(D, k, cells):
    """one corner: figure rows, a column per cell, ratios to dfxtp_1"""
    cols = {c: rows_for(D, c, k) for c in cells}
    kit = KIT in cells
    hdr = ['figure', 'unit'] + [c for c in cells for _ in ((0,) if c == KIT or not kit else (0, 1))]
    sub = ['', ''] + [x for c in cells for x in (['value'] if c == KIT or not kit else ['value', '/dfxtp'])]
    out = []
    for i, (lab, unit, _, dig) in enumerate(cols[cells[0]]):
        row = [lab, unit]
        kv = cols[KIT][i][2] if kit else None
        for c in cells:
            val = cols[c][i][2]
            row.append('>%g' % FB.QMAX if val == 'none' else fmt(val, dig))
            if kit and c != KIT:
                if 'Qcrit' in lab:
                    row.append(ratio(None if val == 'none' else val, None if kv == 'none' else kv))
                elif val is None or kv in (None, 0) or unit not in ('um2', 'ps', 'uW', 'fJ') or \
                        (unit == 'ps' and ('setup' in lab or 'hold' in lab)):
                    row.append('')
                else:
                    row.append('%.2f' % (val / kv))
        out.append(row)
    return text_table([hdr, sub] + out)


def text_table(rows, nleft=2):
    """columns padded; the first nleft left-aligned (labels), the rest right-aligned"""
    w = [max(len(str(r[i])) for r in rows) for i in range(len(rows[0]))]
    return '\n'.join('  '.join(str(v).ljust(w[i]) if i < nleft else str(v).rjust(w[i]) for i, v in enumerate(r)).rstrip()
                     for r in rows)


def strike_table(D, c):
    cases = [('0', 'lo'), ('0', 'hi'), ('1', 'lo'), ('1', 'hi')]
    hdr = ['nodes'] + ['%s D=%s CLK=%d' % (k, v, ph == 'hi') for k in CORNERS for v, ph in cases]
    keys = []
    for key in D.r[c, 'tt', 'strike'][2]:
        base = key[:key.index('_D')]
        if base not in keys:
            keys.append(base)
    rows = [hdr]
    for base in keys:
        row = [D.name(c, base + '_D')]
        for k in CORNERS:
            for v, ph in cases:
                key = '%s_D%s_%s' % (base, v, ph)
                r = D.r[c, k, 'strike']
                val = r[1].get(key, 'missing') if r else 'missing'
                row.append('-' if val is None else val if val == 'missing' else '%.2f' % val)
        rows.append(row)
    return text_table(rows, 1)


def corner_text():
    """'tt = tt models, 1.80 V, 25 C; ss = ...' from the spec"""
    out = []
    for k in CORNERS:
        c = spec.corner(k)
        out.append('%s = %s models, %s V, %s C' % (k, c['models'], c['vdd'], c['temp']))
    return '; '.join(out)


def definitions():
    return """Benches (tests/benches/ff_bench.py, on the extracted netlists with parasitic C; dfxtp_1
extracted from the kit GDS into build/kit by scripts/kit_extract.tcl, comparison only):
- drivers: CLK by an inverter of W %.2f/%.2f um (p/n, on supply VCK), D by one of W %.2f/%.2f um
  (on VDS), each from an ideal %g ps ramp; Q loaded by five inv_1 (own supply, not counted).
  Times are at the cell's pins, VDD/2. %s.
- timing: clock-to-Q with the data edge %g ps before the clock edge (relaxed). Setup: the
  data edge moves toward the clock edge until clock-to-Q reaches %.1fx the relaxed value
  (or the capture fails); hold: D valid from %g ps before the edge returns to the old
  value h after the edge, h moves toward the edge until clock-to-Q reaches %.1fx.
  Coarse (%g ps step cap) then fine (%g ps) bisection to %g ps; the figure is the pin-to-pin
  data-to-clock distance of the last passing fine run. D-to-Q = relaxed clock-to-Q + setup.
- power: clock period %g ns (%g MHz), D changes a quarter period before the rising edge,
  toggling every 1, 2, 4, 8 cycles (100, 50, 25, 12.5 %% activity), %d cycles each. Clock
  and data power = energy of the driver supplies minus that of an identical unloaded twin
  driver on the same stimulus; internal = the cell's VPWR (includes driving Q's load).
  Q is also checked against D every cycle (past %g / %g VDD).
- strike: double-exponential current (tau rise %g ps, tau fall %g ps) into a storage node,
  pulling it toward the opposite value; in pairs, the same charge into both nodes at the
  same instant, each toward its own opposite value (thesis Table 4.5). Written at 0.2 ns,
  struck at 0.9 ns (CLK = 1) or 1.9 ns (CLK = 0, fell at 1.7 ns); upset = Q or any storage
  node on the other side of VDD/2 than in the unstruck run 0.7-0.8 ns later. Critical
  charge bisected (coarse %g ps, then fine %g ps step cap) until (hi-lo) <= %g %% of hi;
  '-' = no upset at %g fC. dfxtp_1's storage nets are found from the extraction's
  connectivity (a static inverter a->b and a device gated by b reaching a, directly or
  through one stack node): m/mb master, s/sb slave.""" % (
        FB.CLKDRV[0], FB.CLKDRV[1], FB.DATDRV[0], FB.DATDRV[1], FB.TEDGE * 1e12, corner_text(), FB.RELAX * 1e12, FB.KSLOW,
        FB.RELAX * 1e12, FB.KSLOW, FB.TCOARSE * 1e12, FB.TFINE * 1e12, FB.TRES * 1e12, FB.TP * 1e9, 1e-6 / FB.TP, FB.NCYC,
        FB.F.LO, FB.F.HI, FB.TR * 1e12,
        FB.TF * 1e12, FB.TCOARSE * 1e12, FB.TFSTRIKE * 1e12, FB.QTOL * 100, FB.QMAX)


def report(D):
    out = ['Storage-cell benches (generated by tests/ff_report.py from tests/benches/ff_bench.py results)', '',
           definitions(), '']
    for k in CORNERS:
        out += ['Corner %s%s' % (k, ', ratios = ours / dfxtp_1' if D.kitat[k] else ''), '', table(D, k, D.cells_at(k)), '']
    some = OURS + ([KIT] if any(D.r[KIT, k, b] for k in CORNERS for b in BENCHES) else [])
    out += ['Critical charge (fC) per node and node pair, stored value D, clock phase (missing = not run)', '']
    for c in some:
        if D.r[c, 'tt', 'strike']:
            out += [c, strike_table(D, c), '']
    out += ['Bench CPU time (s, one process each; wall time depends on the load of the machine; - = not run):']
    for c in some:
        t = []
        for k in CORNERS:
            for b in BENCHES:
                m = re.search(r', ([0-9]+) s$', D.r[c, k, b][0]) if D.r[c, k, b] else None
                t.append('%s %s %s' % (k, b, m.group(1) if m else '-' if not D.r[c, k, b] else '?'))
        out.append('  %-12s %s' % (c, ', '.join(t)))
    return '\n'.join(out) + '\n'


# dfxtp_1's benches in make test (tests/ff.mk KFFB_TEST): tt for the targets' ratios, and
# the ss strike (critical charge at ss beside ours, 24 s); make compare-ff runs the rest
KIT_TEST = [('tt', 'timing'), ('tt', 'power'), ('tt', 'strike'), ('ss', 'strike')]


def check(D):
    bad, lines = [], []
    runs = [(c, k, b) for c in OURS for k in CORNERS for b in BENCHES] + [(KIT, k, b) for k, b in KIT_TEST]
    for c, k, b in runs:
        r = D.r[c, k, b]
        if r is None:
            bad.append('%s %s %s: no result' % (c, k, b))
            continue
        if not r[0].startswith('PASS'):
            bad.append(r[0][:160])
        if b == 'timing':
            for key in TKEYS:
                if D.v(c, k, 'timing', key) is None:
                    bad.append('%s %s: %s not found' % (c, k, key))
        elif b == 'power':
            for a in ACT:
                for key in ('pclk', 'pdata', 'pint'):
                    x = D.v(c, k, 'power', '%s_%s' % (key, a))
                    if x is None or x <= 0:
                        bad.append('%s %s: %s_%s = %s' % (c, k, key, a, x))
            tot = [D.v(c, k, 'power', 'ptot_' + a) for a in ACT]
            if None not in tot and not all(tot[i] > tot[i + 1] for i in range(3)):
                bad.append('%s %s: power does not fall with activity %s' % (c, k, tot))
        elif len(r[2]) == 0:
            bad.append('%s %s: no strike figures' % (c, k))
    for c in OURS:
        for key in ('clkq_rise', 'clkq_fall'):
            a, b = D.v(c, 'tt', 'timing', key), D.v(c, 'ss', 'timing', key)
            if a is not None and b is not None and not b > a:
                bad.append('%s: %s ss %.1f not slower than tt %.1f' % (c, key, b, a))
    qs = lambda c, k, q: '-' if not D.r[c, k, 'strike'] else '>%g' % FB.QMAX if q is None else '%.1f' % q[0]
    for c, k in [(c, k) for c in OURS + [KIT] for k in CORNERS if any(D.r[c, k, b] for b in BENCHES)]:
        g = lambda key: fmt(D.v(c, k, 'timing', key))
        q1 = D.qmin(c, k, False) if D.r[c, k, 'strike'] else None
        q2 = D.qmin(c, k, True) if D.r[c, k, 'strike'] else None
        lines.append('%-11s %s clk-Q %s/%s setup %s/%s hold %s/%s D-Q %s/%s ps; E(25%%) %s fJ; Qcrit min single %s pair %s fC'
                     % (c, k, g('clkq_rise'), g('clkq_fall'), g('setup_rise'), g('setup_fall'), g('hold_rise'),
                        g('hold_fall'), g('dq_rise'), g('dq_fall'),
                        fmt(None if D.v(c, k, 'power', 'ptot_25') is None else D.v(c, k, 'power', 'ptot_25') * FB.TP * 1e9),
                        qs(c, k, q1), qs(c, k, q2)))
    head = ('PASS storage-cell benches: timing, power, strike of %d cells at %s, and of dfxtp_1 (%s)'
            % (len(OURS), ' and '.join(CORNERS), ', '.join('%s %s' % x for x in KIT_TEST)) if not bad else
            'FAIL storage-cell benches: ' + '; '.join(bad[:6]))
    return not bad, [head] + ['FAIL ' + b for b in bad] + lines


# ------------------------------------------------------------------ target figures
def lib_pin_cap(path, cell, pin):
    """capacitance (pF) of a cell's input pin in a Liberty file (read up to the cell's end)"""
    head = 'cell ("%s")' % cell
    body, inside = [], False
    with open(path) as f:
        for ln in f:
            if not inside:
                if head in ln:
                    inside = True
                    body.append(ln)
                continue
            if re.match(r'\s*cell\s*\(', ln):
                break
            body.append(ln)
    txt = ''.join(body)
    if not txt:
        raise RuntimeError('%s: no cell %s' % (path, cell))
    m = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', open(path).read(4000))
    scale = {'pf': 1.0, 'ff': 1e-3}[m.group(2).lower()] * float(m.group(1)) if m else None
    if scale is None:
        raise RuntimeError('%s: no capacitive_load_unit in its header' % path)
    k = txt.find('pin ("%s")' % pin)
    nxt = txt.find('pin (', k + 1)
    m = re.search(r'\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;', txt[k:nxt if nxt > 0 else len(txt)]) if k >= 0 else None
    if not m:
        raise RuntimeError('%s: no capacitance of %s pin %s' % (path, cell, pin))
    return float(m.group(1)) * scale


def internal_nets(pex):
    """nets of an extraction's devices other than its pins and rails"""
    pins, nets = set(), set()
    for ln in open(pex):
        f = ln.split()
        if f and f[0].lower() == '.subckt':
            pins = set(f[2:])
        elif f and f[0][0] in 'Xx' and 'fet' in ln:
            nets |= {FB.safe(n) for n in f[1:5]}
    return sorted(nets - pins - FB.RAILS)


def case(D, c, key):
    """'s1+s2 D=1 CLK=0' for a strike key 'qcrit_s1+s2_D1_lo'"""
    m = re.match(r'qcrit_(.*)_D([01])_(lo|hi)$', key)
    return '%s D=%s CLK=%d' % (D.name(c, key), m.group(2), m.group(3) == 'hi')


def figures(D, lib):
    """[(key, value, source)] for the spec's flip-flop targets: tt, ours / dfxtp_1 on the
    same benches (build/test/ffb, build/kit/ffb)"""
    out = []
    kit_lib = os.path.join(KITPLAT, 'lib', '%s__%s.lib' % (spec.get('kit', 'cells'), spec.corner('tt')['lib']))
    kcap = lib_pin_cap(kit_lib, KITCELL, 'CLK')
    ka = D.area[KIT]
    kcq = {e: D.v(KIT, 'tt', 'timing', 'clkq_' + e) for e in ('rise', 'fall')}
    ke = D.v(KIT, 'tt', 'power', 'ptot_25')
    kq = D.qmin(KIT, 'tt', True)
    if None in kcq.values() or ke is None:
        raise RuntimeError('dfxtp_1 tt timing/power figures missing')
    for c in OURS:
        p = 'ff.%s.tt.' % c
        out.append((p + 'area.ratio', '%.3f' % (D.area[c] / ka),
                    '(tests/ff_report.py: LEF area %.2f / dfxtp_1 %.2f um2)' % (D.area[c], ka)))
        cq = {e: D.v(c, 'tt', 'timing', 'clkq_' + e) for e in ('rise', 'fall')}
        r = {e: cq[e] / kcq[e] for e in cq}
        w = max(r, key=r.get)
        out.append((p + 'clkq.ratio', '%.3f' % r[w],
                    '(ff_bench timing tt: worse edge of clock-to-Q / dfxtp_1, rise %.1f/%.1f, fall %.1f/%.1f ps)'
                    % (cq['rise'], kcq['rise'], cq['fall'], kcq['fall'])))
        e = D.v(c, 'tt', 'power', 'ptot_25')
        out.append((p + 'e25.ratio', '%.3f' % (e / ke),
                    '(ff_bench power tt: clock+data+internal energy per cycle at 25 %% activity, %.1f / dfxtp_1 %.1f fJ)'
                    % (e * FB.TP * 1e9, ke * FB.TP * 1e9)))
        cap = lib_pin_cap(lib, 'us_hs333__' + c, 'CLK')
        out.append((p + 'clkcap.ratio', '%.3f' % (cap / kcap),
                    '(Liberty CLK capacitance: %s %.5f pF / %s dfxtp_1 %.5f pF)'
                    % (os.path.basename(lib), cap, os.path.basename(kit_lib), kcap)))
        st = {e: D.v(c, 'tt', 'timing', 'setup_' + e) for e in ('rise', 'fall')}
        out.append((p + 'setup', '%.4f' % (max(st.values()) * 1e-3),
                    '(ff_bench timing tt: worse of setup D 0->1 %.1f ps, D 1->0 %.1f ps; in ns)' % (st['rise'], st['fall'])))
        q = D.qmin(c, 'tt', True)
        if kq is None:
            out.append((p + 'qpair.ratio', '-', '(no dfxtp_1 node pair upset at %g fC)' % FB.QMAX))
        elif q is None:
            out.append((p + 'qpair.ratio', '%.3f' % (FB.QMAX / kq[0]),
                        '(ff_bench strike tt: lower bound, no node-pair upset at %g fC / dfxtp_1 %s %.2f fC)'
                        % (FB.QMAX, case(D, KIT, kq[1]), kq[0])))
        else:
            out.append((p + 'qpair.ratio', '%.3f' % (q[0] / kq[0]),
                        '(ff_bench strike tt: min node-pair Qcrit %s %.2f fC / dfxtp_1 %s %.2f fC)'
                        % (case(D, c, q[1]), q[0], case(D, KIT, kq[1]), kq[0])))
    # every internal node of dice_tspc_1: the bench strikes its storage nodes only
    c = 'dice_tspc_1'
    pex = os.path.join(D.build, 'cells', 'us_hs333__' + c, 'us_hs333__%s.pex.spice' % c)
    struck = FB.CELLS[c]['nodes']
    rest = [n for n in internal_nets(pex) if n not in struck]
    for k in CORNERS:
        if D.r[c, k, 'strike']:
            q = D.qmin(c, k, False)
            there = 'no upset at %g fC' % FB.QMAX if q is None else 'min %.2f fC' % q[0]
        else:
            there = 'bench not run'
        out.append(('ff.%s.%s.qcrit_all_nodes' % (c, k), '-',
                    '(ff_bench strike %s struck the storage nodes %s only (single-node Qcrit there: %s); '
                    'its other internal nodes %s (input stage, stacks) are not struck yet (a later issue adds them))'
                    % (k, ' '.join(struck), there, ' '.join(rest))))
    return out


def write_figures(path, figs):
    """one 'key value source' line each (the format of tests/spec.py write_figures)"""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + '.tmp', 'w') as f:
        for k, v, src in figs:
            f.write('%s %s %s\n' % (k, v, src))
    os.replace(path + '.tmp', path)


DS_INTRO = {
    'msdff_1': 'transmission-gate master-slave D flip-flop (the reference; 22 devices)',
    'dice_tspc_1': 'TSPC input stage with DICE storage (hardened; 23 devices)',
    'cpser_1': 'clocked-precharge input with SERS storage (hardened; 26 devices)',
}


def lib_name(corner):
    """the library's Liberty file of a corner (relative to the repository or the build)"""
    return os.path.join('lib', 'us_hs333__%s.lib' % spec.corner(corner)['lib'])


def lib_leakage(root, corner, c):
    """leakage (nW) per state of a cell in the committed Liberty: [(when, value)]"""
    txt = open(os.path.join(root, lib_name(corner))).read()
    body = txt[txt.index('cell ("us_hs333__%s")' % c):]
    body = body[:body.index('pin (')]
    return re.findall(r'leakage_power \(\) \{\s*value : ([0-9.eE+-]+);\s*when : "([^"]*)"', body)


def datasheet(D, c):
    out = ['# us_hs333__%s — datasheet' % c, '',
           'Positive-edge D flip-flop, pins `CLK D Q`: %s.' % DS_INTRO[c], '',
           'Device-level reconstruction from the thesis (each device, its role, its M-number): '
           '[storage_reconstruction.md](storage_reconstruction.md). Layout, sign-off: '
           '[../reports/signoff.txt](../reports/signoff.txt).', '',
           'Every figure below is generated by `make compare-ff` (tests/ff_report.py from the '
           'tests/benches/ff_bench.py results; the same tables for all cells are in '
           '[../reports/ff_bench.txt](../reports/ff_bench.txt)). Do not edit by hand.', '',
           'Layout picture (made by `make`, not committed): '
           '[../build/png/us_hs333__%s.png](../build/png/us_hs333__%s.png).' % (c, c), '',
           '## Leakage (Liberty, settled: CLK low 1 us after the capture)', '',
           '| corner | ' + ' | '.join('%s (nW)' % w for _, w in lib_leakage(ROOT, 'tt', c)) + ' |',
           '|---|' + '---|' * len(lib_leakage(ROOT, 'tt', c))] + \
          ['| %s | %s |' % (k, ' | '.join('%.2f' % float(v) for v, _ in lib_leakage(ROOT, k, c))) for k in CORNERS] + \
          ['', '## Benches', '', '```', definitions(), '```', '']
    for k in CORNERS:
        out += ['## Corner %s, beside sky130_fd_sc_hs__dfxtp_1' % k, '', '```', table(D, k, [c, KIT]), '```', '']
    hard = os.path.join(D.build, 'test', 'ff_hard.txt')
    hl = [ln for ln in open(hard).read().splitlines() if ln.startswith(('PASS strike', 'FAIL strike'))] \
        if os.path.exists(hard) else ['(build/test/ff_hard.txt not found: run make test)']
    out += ['## Strike assertion in make test (tests/ff_hard.sh)', '',
            'One single-node charge that dice_tspc_1 holds on every storage node, both values, both '
            'clock phases, while msdff_1 flips at the same charge (asserted at tt and ss):', '', '```'] + hl + ['```', '']
    out += ['## Critical charge per node and node pair (fC)', '', '```', strike_table(D, c), '```', '',
            'dfxtp_1 for comparison:', '', '```', strike_table(D, KIT), '```', '']
    return '\n'.join(out)


def main(argv):
    opts = dict(zip(argv[::2], argv[1::2]))
    if '--build' not in opts or len(argv) % 2:
        print(__doc__)
        return 2
    D = Data(opts['--build'])
    status = 0
    if '--check' in opts:
        ok, lines = check(D)
        open(opts['--check'], 'w').write('\n'.join(lines) + '\n')
        print(lines[0])
        status |= 0 if ok else 1
        rep = os.path.join(opts['--build'], 'reports', 'ff_bench.txt')
        if ok:
            os.makedirs(os.path.dirname(rep), exist_ok=True)
            open(rep, 'w').write(report(D))
    if '--figures' in opts:
        # only from benches that passed: a figure of a failed bench means nothing
        bad = [(c, b) for c in OURS + [KIT] for b in BENCHES
               if not (D.r[c, 'tt', b] and D.r[c, 'tt', b][0].startswith('PASS'))]
        if bad:
            print('figures not written: tt benches missing or failed: %s' % ' '.join('%s_%s' % x for x in bad))
            return 1
        lib = os.path.join(opts['--build'], lib_name('tt'))
        write_figures(opts['--figures'], figures(D, lib))
        print('figures: %s' % opts['--figures'])
    if '--report' in opts:
        if not D.kit:
            print('dfxtp_1 results missing (make compare-ff runs them)')
            return 1
        open(opts['--report'], 'w').write(report(D))
    if '--datasheets' in opts:
        for c in OURS:
            open(os.path.join(opts['--datasheets'], 'datasheet_%s.md' % c), 'w').write(datasheet(D, c))
    return status


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
