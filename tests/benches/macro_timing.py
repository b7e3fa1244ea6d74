#!/usr/bin/env python3
"""Independent re-simulation of a regbank macro's Liberty on the whole extracted macro
(issue 14).  A bench of its own (deck, stimulus, measurement and search written here; none
of the characterizer's code, us/char*.tcl, is used): the Liberty is only read, for its
grid and the values judged.

    macro_timing.py MACRO CORNER --lib FILE --out DIR [--seed N] [--pex FILE] [--result FILE]
        simulate the seeded picks of CORNER; DIR: this run's folder (deck, .spiceinit, log);
        the measured values go to FILE (default DIR/result.txt), first line PASS (every
        value measured) or FAIL (the bench could not measure; the reason)
    macro_timing.py judge OUT MEAS LIB [MEAS LIB ...]
        each measurement file against a Liberty file: every value within limits liberty tol
        (a fraction of the simulated value); the grid points must be those simulated
    macro_timing.py damage OUT DIR MEAS LIB [MEAS LIB ...]
        damaged copies of each Liberty written into DIR from the real one and judged (a copy
        is kept there only when the judge's verdict on it is wrong): the
        checked clock-to-Q entries halved, the setup and hold tables of the checked D pins
        swapped, each checked entry set one step (0.005) past the limit on either side
        (must fail) and one step inside it (must pass)

MACRO  us_hs333__regbank_<bits>x<cols> (extraction: build/macros/MACRO/MACRO.pex.spice, or
       under $US_OUT, unless --pex)
CORNER a corner of the spec (model section, supply, temperature)

Definitions, at the macro's pins (the thesis's definition applied to the macro as a black box;
the thresholds are the Liberty's own: input/output_threshold_pct_*, slew_*_threshold_pct_*,
slew_derate_from_library; an input ramp is linear, its full swing lasting slew x derate /
(upper - lower threshold)):
  clock-to-Q   CLK's threshold crossing to Q[b]'s, D[b] changed long before the edge (relaxed);
               transition between the slew thresholds (table = measured / derate)
  setup (v)    D[b] crosses towards v ts before CLK crosses: the smallest ts for which v is
               captured and held (Q[b] within limits liberty ff_capture x VDD of its rail at
               the end of the run, after CLK fell) with clock-to-Q <= ff_push x relaxed
  hold (v)     D[b] is v long before the edge and leaves it th after CLK crosses: the smallest
               th with the same criterion.  rise_constraint = D rising (setup: v = 1; hold:
               a captured 0 must survive, v = 0), fall_constraint = D falling
  Constraint entries are simulated at the Q load of point CONS_LOAD_POINT of Q[b]'s own load
  index (the Liberty's convention).  The other D pins hold seeded levels, every Q carries the
  same load capacitor.

Picks (seeded, --seed, default SEED): for each corner of the spec in order, one Q bit with one
(CLK transition, Q load) grid point of its cell_rise/cell_fall/rise_transition/fall_transition
tables, one D bit with one (CLK transition, D transition) point of its setup tables and one of
its hold tables (the data edge of each seeded); bits are drawn without replacement and grid
points per kind without replacement across the corners, so the corners pick differently.

Runs: clock-to-Q is one transient of three CLK pulses (write 0, capture 1, capture 0), each
window WIN0 (CLK high, then low), doubled until Q settles.  Setup and hold: one transient runs
the first pulse (it writes !v) and pauses before the earliest data edge of the search; every
trial continues it in a forked copy of this process (os.fork: ngspice's state is copied, only
the D source and the rest of CLK are changed), so the first edge is simulated once per search;
as the bracket narrows the paused run moves on to just before the earliest data edge left in
it, so the stretch every later trial shares (for hold, the judged CLK edge) is simulated once.
The relaxed trial (window WIN0) gives the relaxed clock-to-Q and how long Q takes to enter the
capture band (S); the other trials keep CLK high 2 S + the data ramp, then let it fall, and end
S later.  The boundary is bracketed (pass: the relaxed data edge, or for hold D leaving once Q
has settled; fail: the data edge a relaxed clock-to-Q on the wrong side of the clock, or for
hold D leaving well before it) and narrowed by bisection, or by false position on
log(clock-to-Q - relaxed) where both ends are pushed out (the push-out grows about
exponentially), until the bracket is at most RES_FRAC x tol x the smaller bracket end (a tenth
of the tolerance) and never below RES_FLOOR.  The smallest passing value is the measurement.
Only CLK, the judged Q and D pins are saved; the step is set by the truncation error with
tightened tolerances and a ceiling for the quiet stretches (TMAX, RELTOL, TRTOL, SEARCH_RELTOL).
"""
import json, math, os, random, re, sys, time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec                                         # noqa: E402  the library's spec
from ff_func import at                              # noqa: E402  interpolation of a waveform
from macro_sim import subckt_ports, bench_args, macro_dir   # noqa: E402  ports, command line, folder

SEED = 14                 # the number; --seed overrides
CONS_LOAD_POINT = 3       # constraint tables are taken at this point of the Q load index
WIN0 = 2.5e-9             # first window (CLK high, then low) of a relaxed run; doubled if Q has not settled
WIN_TRIES = 4             # doublings tried
TLEAD = 0.05e-9           # CLK low before the first edge (the DC operating point is at t = 0)
# accuracy: the steps are set by the local truncation error, tightened (RELTOL, TRTOL), with a
# ceiling for the quiet stretches; against a 2 ps ceiling (the converged answer) clock-to-Q
# differs by about 0.1 % and the transitions by about 1 %
TMAX = 200e-12
RELTOL, TRTOL = 1e-4, 1
# the setup/hold trials compare clock-to-Q with ff_push x the relaxed one, both from the same
# settings; near the limit clock-to-Q grows 7-10 ps per ps of data edge, so reltol 3e-4
# (clock-to-Q within 0.3 %) moves the result by a fraction of a ps
SEARCH_RELTOL = 3e-4
PUSH_MIN = 0.05           # a push-out below this fraction of the allowance is not interpolated
RES_FRAC = 0.1            # bisection stops at this fraction of tol x |value| ...
RES_FLOOR = 0.5e-12       # ... but not below this (s)
DELAY_KINDS = ('cell_rise', 'cell_fall', 'rise_transition', 'fall_transition')


# ------------------------------------------------------------------ Liberty reader
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.cplx, self.groups = kind, args, {}, {}, []

    def name(self):
        return self.args[0] if self.args else ''

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def walk(self, kind):
        for g in self.groups:
            if g.kind == kind:
                yield g
            yield from g.walk(kind)


def lib_tokens(text):
    """tokens of a Liberty file: ('s', text) quoted, ('w', word), ('p', punctuation);
    comments and backslash-newline continuations dropped"""
    i, n, out = 0, len(text), []
    while i < n:
        c = text[i]
        if c.isspace():
            i += 1
        elif c == '\\' and i + 1 < n and text[i + 1] in '\r\n':
            i += 1
        elif text.startswith('/*', i):
            j = text.find('*/', i + 2)
            if j < 0:
                raise ValueError('Liberty: unterminated comment')
            i = j + 2
        elif text.startswith('//', i):
            j = text.find('\n', i)
            i = n if j < 0 else j
        elif c == '"':
            j, buf = i + 1, []
            while j < n and text[j] != '"':
                if text[j] == '\\' and j + 1 < n:
                    if text[j + 1] in '\r\n':            # a line continued inside a string
                        j += 2
                        continue
                    buf.append(text[j + 1])
                    j += 2
                    continue
                buf.append(text[j])
                j += 1
            if j >= n:
                raise ValueError('Liberty: unterminated string')
            out.append(('s', ''.join(buf)))
            i = j + 1
        elif c in '(){};:,':
            out.append(('p', c))
            i += 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '(){};:,"' and \
                    not (text[j] == '\\' and j + 1 < n and text[j + 1] in '\r\n'):
                j += 1
            out.append(('w', text[i:j]))
            i = j
    return out


def parse_lib(text):
    """the Liberty file as a tree of Groups (the library group is returned)"""
    toks, pos = lib_tokens(text), [0]

    def peek(k=0):
        return toks[pos[0] + k] if pos[0] + k < len(toks) else ('p', '')

    def take(want=None):
        t = peek()
        if want is not None and t != ('p', want):
            raise ValueError('Liberty: expected %r, found %r (token %d)' % (want, t[1], pos[0]))
        pos[0] += 1
        return t

    def body(g):
        while True:
            t = peek()
            if t == ('p', '}'):
                take()
                return
            if t == ('p', ''):
                raise ValueError('Liberty: missing } of %s (%s)' % (g.kind, g.name()))
            if t == ('p', ';'):
                take()
                continue
            if t[0] == 'p':
                raise ValueError('Liberty: unexpected %r in %s (%s)' % (t[1], g.kind, g.name()))
            name = take()[1]
            if peek() == ('p', ':'):
                take()
                val = []
                while peek()[0] != 'p' or peek()[1] not in (';', '}', ''):
                    val.append(take()[1])
                    if peek()[0] != 'p' and peek(1) == ('p', ':'):
                        break                             # no ';' before the next attribute
                if peek() == ('p', ';'):
                    take()
                g.attrs[name] = ' '.join(val)
            elif peek() == ('p', '('):
                take()
                args = []
                while peek() != ('p', ')'):
                    t = take()
                    if t == ('p', ''):
                        raise ValueError('Liberty: missing ) after %s' % name)
                    if t != ('p', ','):
                        args.append(t[1])
                take(')')
                if peek() == ('p', '{'):
                    take()
                    sub = Group(name, args)
                    body(sub)
                    g.groups.append(sub)
                else:
                    if peek() == ('p', ';'):
                        take()
                    g.cplx.setdefault(name, []).append(args)
            else:
                raise ValueError('Liberty: %s followed by %r' % (name, peek()[1]))

    top = Group('file', [])
    body_end = len(toks)
    toks.append(('p', '}'))
    body(top)
    if pos[0] != body_end + 1:
        raise ValueError('Liberty: text after the last group')
    libs = top.sub('library')
    if len(libs) != 1:
        raise ValueError('Liberty: %d library groups' % len(libs))
    return libs[0]


def floats(args):
    """numbers of index/values arguments ("0.1, 0.2", "0.3, 0.4" or 0.1, 0.2) as rows"""
    rows = []
    for a in args:
        r = [float(x) for x in a.replace(',', ' ').split()]
        if r:
            rows.append(r)
    return rows


UNIT_T = {'ps': 1e-12, 'ns': 1e-9, 'us': 1e-6}
UNIT_C = {'ff': 1e-15, 'pf': 1e-12, 'nf': 1e-9}


class Liberty:
    """what the bench and the judge need of one macro's Liberty: units, thresholds, the Q
    delay tables and the D constraint tables, per pin"""
    def __init__(self, path, macro):
        self.path = path
        lib = parse_lib(open(path).read())
        a = lib.attrs
        m = re.fullmatch(r'\s*(\d+(?:\.\d*)?)\s*([pnu]s)\s*', a.get('time_unit', '1ns'))
        if not m:
            raise ValueError('%s: time_unit %s not understood' % (path, a.get('time_unit')))
        self.tu = float(m.group(1)) * UNIT_T[m.group(2)]
        cu = lib.cplx.get('capacitive_load_unit', [['1', 'pf']])[0]
        if len(cu) != 2 or cu[1].lower() not in UNIT_C:
            raise ValueError('%s: capacitive_load_unit %s not understood' % (path, cu))
        self.cu = float(cu[0]) * UNIT_C[cu[1].lower()]

        def pct(k, dflt):
            return float(a.get(k, dflt)) / 100.0
        self.th_in = (pct('input_threshold_pct_rise', 50), pct('input_threshold_pct_fall', 50))
        self.th_out = (pct('output_threshold_pct_rise', 50), pct('output_threshold_pct_fall', 50))
        self.sl_lo = (pct('slew_lower_threshold_pct_rise', 20), pct('slew_lower_threshold_pct_fall', 20))
        self.sl_hi = (pct('slew_upper_threshold_pct_rise', 80), pct('slew_upper_threshold_pct_fall', 80))
        self.derate = float(a.get('slew_derate_from_library', 1.0))
        self.templates = {g.name(): g for g in lib.sub('lu_table_template')}
        cells = [g for g in lib.sub('cell') if g.name() == macro]
        if len(cells) != 1:
            raise ValueError('%s: %d cells named %s' % (path, len(cells), macro))
        self.cell = cells[0]
        self.pins = {}
        for p in self.cell.walk('pin'):
            for nm in p.args:
                self.pins[nm] = p
        self.clk = [n for n, p in self.pins.items() if p.attrs.get('clock') == 'true']
        if len(self.clk) != 1:
            raise ValueError('%s: %s has %d clock pins' % (path, macro, len(self.clk)))
        self.clk = self.clk[0]

    def bits(self, stem):
        idx = sorted(int(m.group(1)) for n in self.pins for m in [re.fullmatch(re.escape(stem) + r'\[(\d+)\]', n)] if m)
        if idx != list(range(len(idx))) or not idx:
            raise ValueError('%s: %s pins are not %s[0..n-1]: %s' % (self.path, stem, stem, idx[:8]))
        return len(idx)

    def table(self, pin, ttype, kind):
        """(axes by variable, values rows) of table `kind` in pin's timing group of timing_type
        ttype related to the clock; axes: {'clk': [...], 'load': [...], 'd': [...]} (s, F)"""
        if pin not in self.pins:
            raise ValueError('%s: no pin %s' % (self.path, pin))
        ts = [t for t in self.pins[pin].sub('timing')
              if t.attrs.get('timing_type') == ttype and t.attrs.get('related_pin') == self.clk]
        if len(ts) != 1:
            raise ValueError('%s: pin %s has %d %s timing groups related to %s' % (self.path, pin, len(ts), ttype, self.clk))
        tabs = ts[0].sub(kind)
        if len(tabs) != 1:
            raise ValueError('%s: pin %s %s has %d %s tables' % (self.path, pin, ttype, len(tabs), kind))
        g = tabs[0]
        tpl = self.templates.get(g.name())
        axes = {}
        for k in ('1', '2'):
            idx = g.cplx.get('index_' + k) or (tpl.cplx.get('index_' + k) if tpl else None)
            if not idx:
                raise ValueError('%s: pin %s %s: no index_%s' % (self.path, pin, kind, k))
            var = tpl.attrs.get('variable_' + k) if tpl else None
            # the Liberty's usual axes when the template names no variable: delay tables CLK
            # transition x Q load, constraint tables CLK transition x D transition
            var = var or {('1', False): 'input_net_transition', ('2', False): 'total_output_net_capacitance',
                          ('1', True): 'related_pin_transition', ('2', True): 'constrained_pin_transition'}[
                              (k, kind.endswith('constraint'))]
            ax = {'input_net_transition': 'clk', 'related_pin_transition': 'clk',
                  'total_output_net_capacitance': 'load', 'constrained_pin_transition': 'd'}.get(var)
            if ax is None:
                raise ValueError('%s: pin %s %s: variable %s not known to the bench' % (self.path, pin, kind, var))
            scale = self.cu if ax == 'load' else self.tu
            axes[ax] = [x * scale for x in floats(idx[0])[0]]
            axes.setdefault('order', []).append(ax)
        vals = floats(g.cplx.get('values', [[]])[0])
        a1, a2 = axes[axes['order'][0]], axes[axes['order'][1]]
        if len(vals) != len(a1) or any(len(r) != len(a2) for r in vals):
            raise ValueError('%s: pin %s %s: values are not %dx%d' % (self.path, pin, kind, len(a1), len(a2)))
        return axes, [[v * self.tu for v in r] for r in vals]

    def entry(self, pin, ttype, kind, point):
        """value (s) at point {'clk': i, 'load'|'d': j} and the axis values there"""
        axes, vals = self.table(pin, ttype, kind)
        o = axes['order']
        return vals[point[o[0]]][point[o[1]]], {k: axes[k][point[k]] for k in o}


# ------------------------------------------------------------------ picks
def picks(seed, lib, corner):
    """the seeded picks of `corner` (see the module's doc)"""
    nq, nd = lib.bits('Q'), lib.bits('D')
    rnd = random.Random(seed)
    used_bits, used = set(), {'cq': set(), 'setup': set(), 'hold': set()}
    qaxes, _ = lib.table('Q[0]', 'rising_edge', 'cell_rise')
    daxes, _ = lib.table('D[0]', 'setup_rising', 'rise_constraint')
    haxes, _ = lib.table('D[0]', 'hold_rising', 'rise_constraint')

    def bit(n):
        free = [b for b in range(n) if b not in used_bits]
        b = rnd.choice(free or list(range(n)))
        used_bits.add(b)
        return b

    def point(kind, axes, extra):
        pts = [(i, j, e) for i in range(len(axes[axes['order'][0]])) for j in range(len(axes[axes['order'][1]]))
               for e in extra]
        free = [p for p in pts if p not in used[kind]] or pts
        p = rnd.choice(free)
        used[kind].add(p)
        return dict(zip(axes['order'], p[:2])), p[2]

    for c in spec.corners():
        qb = bit(nq)
        qp, _ = point('cq', qaxes, [None])
        sb = bit(nd)
        sp, se = point('setup', daxes, ['rise', 'fall'])
        hb = bit(nd)
        hp, he = point('hold', haxes, ['rise', 'fall'])
        # the other D pins' levels during the runs
        levels = [rnd.randint(0, 1) for _ in range(nd)]
        if c == corner:
            return dict(cq=(qb, qp), setup=(sb, sp, se), hold=(hb, hp, he), levels=levels)
    raise KeyError("unknown corner '%s' (known: %s)" % (corner, ', '.join(spec.corners())))


# ------------------------------------------------------------------ netlist and deck
def pwl_text(pts):
    return ' '.join('%.12g %.9g' % p for p in pts)


class Sim:
    """the macro in one deck, models loaded once; a run alters the sources, the loads and
    the saved vectors"""
    def __init__(self, macro, netlist, corner, outdir, bits, levels):
        from ff_func import Ngspice                  # libngspice binding (ctypes)
        self.c = spec.corner(corner)
        self.vdd = float(self.c['vdd'])
        ports = subckt_ports(open(netlist).read(), macro)[0]
        nd = sum(1 for p in ports if p.startswith('D['))
        conn = {'CLK': 'clk', 'VPWR': 'vpwr', 'VGND': 'vgnd'}
        conn.update({'D[%d]' % i: 'd%d' % i for i in range(nd)})
        conn.update({'Q[%d]' % i: 'q%d' % i for i in range(nd)})
        if set(ports) != set(conn):
            raise RuntimeError('ports of %s: %s' % (macro, ' '.join(sorted(set(ports) ^ set(conn)))))
        self.bits = sorted(bits)
        out = ['* macro_timing.py: %s corner %s' % (macro, corner),
               '.lib "%s" %s' % (spec.models(self.c['models'], outdir), self.c['models']),
               '.temp %s' % self.c['temp'],
               '.options klu reltol=%g trtol=%g' % (RELTOL, TRTOL),
               '.include "%s"' % netlist,
               'VPWR vpwr 0 %.4f' % self.vdd, 'VGND vgnd 0 0',
               'VCLK clk 0 pwl(0 0 1 0)']
        for i in range(nd):
            if i in self.bits:
                out.append('VD%d d%d 0 pwl(0 0 1 0)' % (i, i))
            else:
                out.append('VD%d d%d 0 %.4f' % (i, i, levels[i] * self.vdd))
        inst = [conn[p] for p in ports] + [macro]
        out.append('XDUT ' + '\n+ '.join(' '.join(inst[k:k + 12]) for k in range(0, len(inst), 12)))
        out += ['CQ%d q%d 0 1f' % (i, i) for i in range(nd)]
        # only the judged pins are kept
        self.save = 'save clk ' + ' '.join('q%d d%d' % (b, b) for b in self.bits)
        out.append('.' + self.save)
        out.append('.end')
        self.nd = nd
        self.deck = os.path.join(outdir, 'macro_timing.sp')
        open(self.deck, 'w').write('\n'.join(out) + '\n')
        # one thread per ngspice run (OpenMP's default two spin under make -j)
        open(os.path.join(outdir, '.spiceinit'), 'w').write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
        os.chdir(outdir)
        self.log = open(os.path.join(outdir, 'ngspice.log'), 'w')
        self.ng = Ngspice(self.log)
        t = time.process_time()
        self.ng.cmd('source ' + self.deck)
        self.cpu_load = time.process_time() - t
        self.cpu, self.runs, self.simtime, self.load = 0.0, 0, 0.0, None

    def alter(self, clk, dwaves, load):
        ng = self.ng
        if clk is not None:
            ng.cmd('alter @vclk[pwl] = [ %s ]' % pwl_text(clk))
        for b in self.bits:
            if b in dwaves or clk is not None:
                ng.cmd('alter @vd%d[pwl] = [ %s ]' % (b, pwl_text(dwaves.get(b, [(0.0, 0.0), (1.0, 0.0)]))))
        if load is not None and load != self.load:
            for i in range(self.nd):
                ng.cmd('alter cq%d %.6g' % (i, load))
            self.load = load

    @staticmethod
    def bad(r):
        return [x for x in r if 'rror' in x or 'too small' in x or 'singular' in x]

    def waves(self, tstop):
        ng = self.ng
        w = {'time': ng.vec('time'), 'clk': ng.vec('clk')}
        for b in self.bits:
            w['q%d' % b], w['d%d' % b] = ng.vec('q%d' % b), ng.vec('d%d' % b)
        if w['time'][-1] < float('%.9g' % tstop) * (1 - 1e-6):
            raise RuntimeError('ngspice stopped at %g s of %g' % (w['time'][-1], tstop))
        return w

    def run(self, clk, dwaves, load, tstop, pause=None):
        """clk: PWL points (s, V); dwaves {bit: PWL points}; load (F) on every Q.  With pause,
        the transient stops at the first time point past it and waits for branch()"""
        ng = self.ng
        self.alter(clk, dwaves, load)
        self.base, self.base_clk = dict(dwaves), clk
        ng.cmd('destroy all')
        t0 = time.process_time()
        tran = 'tran 1p %.9g 0 %.6g' % (tstop, TMAX)
        for uic in ('', ' uic'):
            if pause is not None:
                ng.cmd('stop when time > %.9g' % pause)
            r = ng.cmd(tran + uic)
            if pause is not None:
                # the stop removed; 'delete all' removes the deck's .save as well: saved again
                ng.cmd('delete all')
                ng.cmd(self.save)
            if not self.bad(r):
                break
            # no DC operating point: every node from 0 V (the first edge writes the flops)
            ng.cmd('destroy all')
        self.cpu += time.process_time() - t0
        self.runs += 1
        self.simtime += tstop if pause is None else pause
        if self.bad(r):
            raise RuntimeError('ngspice: ' + ' | '.join(self.bad(r))[:300])
        if pause is not None:
            tv = ng.vec('time')
            if not tv or tv[-1] < pause or tv[-1] >= tstop:
                raise RuntimeError('ngspice did not pause at %g s' % pause)
            self.paused = (tv[-1], tstop)
            return None
        return self.waves(tstop)

    def advance(self, t):
        """the paused run continued with its own sources to a time point before t (the stretch
        every later trial shares, simulated once instead of in each of them).  It stops after a
        count of time points ('stop after': a 'stop when time' sets a breakpoint there, which
        cuts the step and the order and so changes every later trial), as many as fit before t
        if each step doubles the last (the most the step control allows), capped at TMAX"""
        tp, tstop = self.paused
        ng = self.ng
        t0 = time.process_time()
        tv = ng.vec('time')
        while len(tv) >= 2:
            h, x, k = tv[-1] - tv[-2], tv[-1], 0
            while True:
                h = min(2 * h, TMAX)
                if x + h > t:
                    break
                x, k = x + h, k + 1
            if k == 0:
                break
            ng.cmd('stop after %d' % (len(tv) + k))
            r = ng.cmd('resume')
            ng.cmd('delete all')
            ng.cmd(self.save)
            if self.bad(r):
                raise RuntimeError('ngspice: ' + ' | '.join(self.bad(r))[:300])
            tv = ng.vec('time')
            if tv[-1] >= tstop:
                raise RuntimeError('ngspice did not pause before %g s' % t)
        self.cpu += time.process_time() - t0
        self.simtime += tv[-1] - tp
        self.paused = (tv[-1], tstop)

    def option(self, reltol):
        self.ng.cmd('option reltol=%g' % reltol)

    def branch(self, dwaves, measure, clk=None, tstop=None):
        """the paused transient continued in a forked copy of this process with the D sources
        (and CLK) given, their past unchanged, to tstop (at most the paused run's); measure(waves)
        runs there and returns a JSON value"""
        tp, tmax_stop = self.paused
        tstop = tstop or tmax_stop
        if tstop > tmax_stop * (1 + 1e-9):
            raise RuntimeError('a trial cannot run past the paused run\'s end')
        if clk is not None and ([p for p in clk if p[0] <= tp] != [p for p in self.base_clk if p[0] <= tp]):
            raise RuntimeError('CLK of a trial differs from the paused run before %g s' % tp)
        for b, pts in dwaves.items():
            # the past must be the paused run's: same points up to the pause, none just after it
            old = self.base.get(b, [(0.0, 0.0)])
            if [p for p in pts if p[0] <= tp] != [p for p in old if p[0] <= tp] or \
                    any(p[1] != old[-1][1] for p in pts if p[0] > tp and p[0] <= tp + 1e-12):
                raise RuntimeError('D[%d] of a trial differs from the paused run before %g s' % (b, tp))
        self.log.flush()
        c0 = os.times()
        rfd, wfd = os.pipe()
        pid = os.fork()
        if pid == 0:                                  # the child: continue, measure, report
            os.close(rfd)
            try:
                self.alter(None, dwaves, None)
                if clk is not None:
                    self.ng.cmd('alter @vclk[pwl] = [ %s ]' % pwl_text(clk))
                if tstop < tmax_stop * (1 - 1e-9):
                    self.ng.cmd('stop when time > %.9g' % tstop)
                r = self.ng.cmd('resume')
                if self.bad(r):
                    raise RuntimeError('ngspice: ' + ' | '.join(self.bad(r))[:300])
                out = {'ok': measure(self.waves(tstop))}
            except Exception as e:                    # noqa: BLE001  reported to the parent
                out = {'error': str(e)}
            try:
                self.log.flush()
                os.write(wfd, json.dumps(out).encode())
            finally:
                os._exit(0)
        os.close(wfd)
        data = b''
        while True:
            chunk = os.read(rfd, 1 << 16)
            if not chunk:
                break
            data += chunk
        os.close(rfd)
        os.waitpid(pid, 0)
        c1 = os.times()
        self.cpu += (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
        self.runs += 1
        self.simtime += tstop - tp
        out = json.loads(data.decode() or '{"error": "the forked run died"}')
        if 'error' in out:
            raise RuntimeError(out['error'])
        return out['ok']


# ------------------------------------------------------------------ waveform measures
def cross(tv, yv, level, rising, t0, t1=None):
    """first crossing of level in the given direction within [t0, t1]"""
    for i in range(1, len(tv)):
        if tv[i] < t0:
            continue
        if t1 is not None and tv[i - 1] > t1:
            break
        a, b = yv[i - 1] - level, yv[i] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            return tv[i - 1] + (level - yv[i - 1]) * (tv[i] - tv[i - 1]) / (yv[i] - yv[i - 1])
    return None


class Bench:
    def __init__(self, sim, lib):
        self.sim, self.lib, self.vdd = sim, lib, sim.vdd
        self.push = spec.num('limits', 'liberty', 'ff_push')
        self.cap = spec.num('limits', 'liberty', 'ff_capture')

    def ramp(self, slew, rising):
        """full 0-100 % time of a linear input ramp whose table slew is `slew` (s)"""
        k = 0 if rising else 1
        return slew * self.lib.derate / (self.lib.sl_hi[k] - self.lib.sl_lo[k])

    def clock(self, cslew, W, n):
        """CLK: n pulses, each high W after its rising ramp and low W after its falling one;
        returns (PWL, [threshold crossing of each rising edge], [start of each fall], end of
        the last fall)"""
        cr, cf = self.ramp(cslew, True), self.ramp(cslew, False)
        pts, edges, falls, t = [(0.0, 0.0)], [], [], TLEAD
        for _ in range(n):
            pts += [(t, 0.0), (t + cr, self.vdd)]
            edges.append(t + self.lib.th_in[0] * cr)
            f = t + cr + W
            pts += [(f, self.vdd), (f + cf, 0.0)]
            falls.append(f)
            t = f + cf + W
        return pts, edges, falls, falls[-1] + cf

    def dwave(self, dslew, v0, changes):
        """D from level v0, changing at the given threshold-crossing times (alternating)"""
        pts, v = [(0.0, v0 * self.vdd)], v0
        for tc in changes:
            r = self.ramp(dslew, v == 0)
            th = self.lib.th_in[0 if v == 0 else 1]
            a = tc - th * r
            if a <= pts[-1][0]:
                raise RuntimeError('D changes overlap (bench window too short)')
            pts += [(a, v * self.vdd), (a + r, (1 - v) * self.vdd)]
            v = 1 - v
        return pts

    def measure_edge(self, w, b, e, v, t1):
        """clock-to-Q (s, first threshold crossing of Q towards v after the CLK crossing at e),
        Q's transition, CLK's measured crossing"""
        tv, q, ck = w['time'], w['q%d' % b], w['clk']
        lib, vdd = self.lib, self.vdd
        tc = cross(tv, ck, lib.th_in[0] * vdd, True, e - 1e-9 if e > 1e-9 else 0.0, t1)
        k = 0 if v else 1
        tq = cross(tv, q, lib.th_out[k] * vdd, bool(v), e, t1)
        tr = None
        if tq is not None:
            lo, hi = lib.sl_lo[k] * vdd, lib.sl_hi[k] * vdd
            a = cross(tv, q, lo if v else hi, bool(v), tc if tc else e, t1)
            z = cross(tv, q, hi if v else lo, bool(v), tc if tc else e, t1)
            if a is not None and z is not None:
                tr = (z - a) / lib.derate
        return (tq - tc) if (tq is not None and tc is not None) else None, tr, tc

    def settled(self, w, b, t, v):
        return abs(at(w['time'], w['q%d' % b], t) - v * self.vdd) <= self.cap * self.vdd

    # ---------------------------------------------------------- clock-to-Q table point
    def clkq(self, b, cslew, load):
        """one run of three edges: the first writes 0, the second captures 1 (cell_rise), the
        third 0 (cell_fall); D changes a relaxed time before each edge; the window doubles
        until Q settles within each phase"""
        W = WIN0
        for _ in range(WIN_TRIES):
            clk, e, f, tend = self.clock(cslew, W, 3)
            tend += W / 2
            R = self.relax(W, cslew, cslew)
            d = self.dwave(cslew, 0, [e[1] - R, e[2] - R])
            w = self.sim.run(clk, {b: d}, load, tend)
            ok = self.settled(w, b, f[0], 0) and self.settled(w, b, f[1], 1) and self.settled(w, b, f[2], 0) \
                and self.settled(w, b, tend, 0)
            if ok:
                r = self.measure_edge(w, b, e[1], 1, f[1])
                fa = self.measure_edge(w, b, e[2], 0, f[2])
                if None not in r[:2] + fa[:2]:
                    return dict(cell_rise=r[0], rise_transition=r[1], cell_fall=fa[0], fall_transition=fa[1], W=W)
            W *= 2
        raise RuntimeError('Q[%d] did not settle within a %.1f ns window' % (b, W / 2 * 1e9))

    # ---------------------------------------------------------- setup / hold
    def relax(self, W, cslew, dslew):
        """relaxed data edge: this long before the clock crossing (both ramps clear of each other)"""
        return W / 2 + self.ramp(dslew, True) / 2 + self.ramp(cslew, True) / 2

    def constraint(self, mode, b, v, cslew, dslew, load, tol):
        """the setup or hold time of D[b] for capturing v (see the module's doc).  One
        transient runs the first edge (writes !v) and pauses before the earliest data edge of
        the search; every trial continues it in a forked copy.  The relaxed trial keeps CLK
        high for the window W; the others end sooner, from how long Q took to settle there"""
        self.sim.option(SEARCH_RELTOL)
        W = WIN0
        cr, cf = self.ramp(cslew, True), self.ramp(cslew, False)
        dr = max(self.ramp(dslew, True), self.ramp(dslew, False))
        for _ in range(WIN_TRIES):
            clk, e, f, tend = self.clock(cslew, W, 2)
            tend += W / 2
            e2 = e[1]
            a2 = e2 - cr * self.lib.th_in[0]
            R = self.relax(W, cslew, dslew)
            if mode == 'setup':
                base = []                                # D still !v at the pause
                first = e2 - R
                hfail = None
            else:
                base = [e2 - R]                          # D goes to v long before the edge
                hfail = max(-R / 2, -R + 2 * dr)         # the earliest departure searched
                first = e2 + hfail
            pause = first - dr - 0.02e-9
            self.sim.run(clk, {b: self.dwave(dslew, 1 - v, base)}, load, tend, pause=pause)

            def trial(changes, clk=clk, tend=tend, e2=e2, a2=a2):
                def measure(w):
                    q0 = self.settled(w, b, a2, 1 - v)
                    cq, _, tc = self.measure_edge(w, b, e2, v, tend)
                    held = self.settled(w, b, tend, v)
                    band = (1 - self.cap) * self.vdd if v else self.cap * self.vdd
                    ts = cross(w['time'], w['q%d' % b], band, bool(v), e2)
                    tds, lvl = [], 1 - v
                    for ch in changes:
                        td = cross(w['time'], w['d%d' % b], self.lib.th_in[0 if lvl == 0 else 1] * self.vdd,
                                   lvl == 0, ch - 0.5e-9)
                        tds.append(None if td is None or tc is None else td - tc)
                        lvl = 1 - lvl
                    return dict(q0=q0, cq=cq, held=held, tds=tds, settle=None if ts is None else ts - e2)
                r = self.sim.branch({b: self.dwave(dslew, 1 - v, changes)}, measure, clk=clk, tstop=tend)
                if not r['q0']:
                    raise RuntimeError('Q[%d] was not %d before the judged edge' % (b, 1 - v))
                return r
            ref = trial([e2 - R])
            if ref['cq'] is not None and ref['held'] and ref['settle'] is not None:
                break
            W *= 2
        else:
            raise RuntimeError('%s of D[%d]=%d: relaxed capture failed in a %.1f ns window' % (mode, b, v, W / 2 * 1e9))
        cq0, S = ref['cq'], ref['settle']
        lim = self.push * cq0
        # the trials' CLK: high until Q of a pushed-out capture has settled (twice the relaxed
        # settling plus the data ramp), then falls; the run ends one settling time later
        Wh = 2 * S + dr
        if Wh < W:
            tclk = clk[:6] + [(clk[6][0], self.vdd), (clk[6][0] + cr + Wh, self.vdd), (clk[6][0] + cr + Wh + cf, 0.0)]
            tend_t = tclk[-1][0] + S
        else:
            tclk, tend_t = clk, tend
        log = ['relaxed clock-to-Q %.2f ps, Q in the capture band %.2f ps after CLK (D %.3f ns before CLK; window '
               '%.2f ns; the first edge ran once, paused at %.3f ns, every trial continued from there with CLK high '
               '%.3f ns)' % (cq0 * 1e12, S * 1e12, R * 1e9, W * 1e9, pause * 1e9, min(Wh, W) * 1e9)]
        if mode == 'setup':
            pas, fail = R, -cq0
            def changes(x):
                return [e2 - x]
        else:
            pas, fail = S + dr, hfail
            def changes(x):
                return [e2 - R, e2 + x]
        trials = []

        def run(x):
            r = trial(changes(x), clk=tclk, tend=tend_t)
            good = r['cq'] is not None and r['held'] and r['cq'] <= lim
            # the push-out on a log scale (about linear in the data edge near the limit); None
            # where Q was not captured and held, or not pushed out measurably
            h = None
            if r['cq'] is not None and r['held'] and r['cq'] - cq0 > PUSH_MIN * (lim - cq0):
                h = math.log((r['cq'] - cq0) / (lim - cq0))
            trials.append('%s %.4f ps: %s' % (mode, x * 1e12, 'not captured' if r['cq'] is None else
                                              'clock-to-Q %.2f ps%s%s' % (r['cq'] * 1e12, '' if r['held'] else ', not held',
                                                                         ', pass' if good else ', fail')))
            return good, h, r
        if mode == 'setup':
            hp, rp = None, ref                           # the relaxed run is the pass end
            trials.append('setup %.4f ps: clock-to-Q %.2f ps, pass (the relaxed run)' % (pas * 1e12, cq0 * 1e12))
        else:
            okp, hp, rp = run(pas)
            if not okp:
                raise RuntimeError('hold of D[%d]=%d: fails with D leaving %.1f ps after CLK' % (b, v, pas * 1e12))
        okf, hf, _ = run(fail)
        if okf:
            raise RuntimeError('%s of D[%d]=%d: still passes at %.1f ps (the data edge on the wrong side)'
                               % (mode, b, v, fail * 1e12))

        def res(lo, hi):
            m = min(abs(lo), abs(hi)) if lo * hi > 0 else 0.0
            return max(RES_FLOOR, RES_FRAC * tol * m)
        side = None
        while pas - fail > res(fail, pas):
            wdt = pas - fail
            if hf is not None and hp is not None and hf > hp and wdt > 2 * res(fail, pas):
                # both ends pushed out: false position on the log push-out (Illinois), a
                # tenth inside the bracket at least; otherwise bisection
                x = pas - hp * wdt / (hp - hf)
                x = min(max(x, fail + 0.1 * wdt), pas - 0.1 * wdt)
            else:
                x = (pas + fail) / 2
            # every trial left has its data edge inside the bracket: the paused run moves on
            # to just before the earliest (the first pause's margin), never past the trials'
            # CLK fall; every trial's clock-to-Q and the results are unchanged (64x8 tt:
            # ngspice's Newton iterations, setup 7638 -> 7060, hold 8206 -> 7059)
            self.sim.advance(min(e2 - pas if mode == 'setup' else e2 + fail, tclk[7][0]) - dr - 0.02e-9)
            good, h, r = run(x)
            if good:
                pas, hp, rp = x, h, r
                if side == 'pass' and hf is not None:
                    hf /= 2
                side = 'pass'
            else:
                fail, hf = x, h
                if side == 'fail' and hp is not None:
                    hp /= 2
                side = 'fail'
        log.append('the last trials continued from %.3f ns (the pause moved on as the bracket narrowed)'
                   % (self.sim.paused[0] * 1e9))
        meas = rp['tds'][0] if mode == 'setup' else rp['tds'][1]
        meas = None if meas is None else (-meas if mode == 'setup' else meas)
        return dict(value=pas, fail=fail, res=res(fail, pas), ref=cq0, cq=rp['cq'], lim=lim, W=W,
                    measured=meas, trials=trials, log=log)


# ------------------------------------------------------------------ result files
def write(path, lines):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + '.tmp', 'w') as f:
        f.write('\n'.join(lines) + '\n')
    os.replace(path + '.tmp', path)


def cpu_all():
    """CPU seconds of this process and of its finished forked runs"""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def simulate(argv):
    a = bench_args(argv, {'--lib': None, '--out': None, '--seed': str(SEED), '--pex': None, '--result': None},
                   ['--lib', '--out'])
    if a is None:
        print(__doc__)
        return 2
    macro, corner, opts = a
    outdir = os.path.abspath(opts['--out'])
    os.makedirs(outdir, exist_ok=True)
    result = os.path.abspath(opts['--result'] or os.path.join(outdir, 'result.txt'))
    mdir = macro_dir(macro)
    pex = os.path.abspath(opts['--pex'] or os.path.join(mdir, macro + '.pex.spice'))
    libpath = os.path.abspath(opts['--lib'])
    t0, c0 = time.time(), cpu_all()
    rows, sim = [], None
    try:
        seed = int(opts['--seed'])
        tol = spec.num('limits', 'liberty', 'tol')
        lib = Liberty(libpath, macro)
        pk = picks(seed, lib, corner)
        qb, qp = pk['cq']
        sb, sp, se = pk['setup']
        hb, hp, he = pk['hold']
        if not os.path.isfile(pex):
            raise RuntimeError('no extraction %s' % os.path.relpath(pex, ROOT))
        sim = Sim(macro, pex, corner, outdir, {qb, sb, hb}, pk['levels'])
        if sim.nd != lib.bits('D'):
            raise RuntimeError('%d D pins in the netlist, %d in the Liberty' % (sim.nd, lib.bits('D')))
        bench = Bench(sim, lib)
        ns, pf = 1e9, 1e12
        # clock-to-Q
        _, pt = lib.entry('Q[%d]' % qb, 'rising_edge', 'cell_rise', qp)
        cs, cl = pt['clk'], pt['load']
        cpu0 = sim.cpu
        m = bench.clkq(qb, cs, cl)
        cpu_cq = sim.cpu - cpu0
        for kind in DELAY_KINDS:
            lv, lpt = lib.entry('Q[%d]' % qb, 'rising_edge', kind, qp)
            if lpt != pt:
                raise RuntimeError('Q[%d] %s has another grid than cell_rise' % (qb, kind))
            rows.append('meas Q[%d] rising_edge %s %d %d clk %.6g load %.6g sim %.6f lib %.6f' % (
                qb, kind, qp['clk'], qp['load'], cs * ns, cl * pf, m[kind] * ns, lv * ns))
        info = ['clock-to-Q Q[%d] at CLK slew %.4g ns, load %.4g pF: one run, window %.2f ns, %.0f s CPU' % (
            qb, cs * ns, cl * pf, m['W'] * ns, cpu_cq)]
        # setup and hold
        for mode, (b, p, edge) in (('setup', (sb, sp, se)), ('hold', (hb, hp, he))):
            ttype = mode + '_rising'
            kind = edge + '_constraint'
            v = (1 if edge == 'rise' else 0) if mode == 'setup' else (0 if edge == 'rise' else 1)
            lv, lpt = lib.entry('D[%d]' % b, ttype, kind, p)
            qaxes, _ = lib.table('Q[%d]' % b, 'rising_edge', 'cell_rise')
            load = qaxes['load'][CONS_LOAD_POINT]
            cpu0 = sim.cpu
            c = bench.constraint(mode, b, v, lpt['clk'], lpt['d'], load, tol)
            rows.append('meas D[%d] %s %s %d %d clk %.6g d %.6g sim %.6f lib %.6f' % (
                b, ttype, kind, p['clk'], p['d'], lpt['clk'] * ns, lpt['d'] * ns, c['value'] * ns, lv * ns))
            info.append('%s D[%d] %s (captures %d) at CLK slew %.4g ns, D slew %.4g ns, Q load %.4g pF (point %d): '
                        '%.4f ns (fails at %.4f, resolution %.3f ps, %d trials, %.0f s CPU; at the result clock-to-Q '
                        '%.2f ps <= %.2f x %.2f ps; the pins\' crossings give %.4f ns)' % (
                            mode, b, kind, v, lpt['clk'] * ns, lpt['d'] * ns, load * pf, CONS_LOAD_POINT,
                            c['value'] * ns, c['fail'] * ns, c['res'] * 1e12, len(c['trials']), sim.cpu - cpu0, c['cq'] * 1e12,
                            bench.push, c['ref'] * 1e12, float('nan') if c['measured'] is None else c['measured'] * ns))
            info += ['  ' + x for x in c['log'] + c['trials']]
        status = 'PASS'
        head = '%s %s %s: %d values measured (clock-to-Q Q[%d], setup D[%d], hold D[%d]; seed %d); ngspice %.0f s CPU ' \
               '(%d runs, %.1f ns simulated, %.1f s/ns; models and deck %.0f s), total %.0f s CPU, %.0f s wall' % (
                   status, macro, corner, len(rows), qb, sb, hb, seed, sim.cpu, sim.runs, sim.simtime * 1e9,
                   sim.cpu / (sim.simtime * 1e9), sim.cpu_load, cpu_all() - c0, time.time() - t0)
    except Exception as e:                          # noqa: BLE001  a bench that cannot measure is a FAIL
        why = e.args[0] if isinstance(e, KeyError) and e.args else str(e)
        head = 'FAIL %s %s: %s' % (macro, corner, str(why).replace('\n', ' | '))
        info = []
        if sim:
            head += ' (after %d runs, %.0f s CPU)' % (sim.runs, sim.cpu)
    lines = [head, 'macro %s' % macro, 'corner %s' % corner, 'lib %s' % os.path.basename(libpath),
             'pex %s' % os.path.basename(pex), 'tmax_ps %g' % (TMAX * 1e12)] + rows + ['# ' + x for x in info]
    write(result, lines)
    print(head)
    return 0 if head.startswith('PASS') else 1


# ------------------------------------------------------------------ judge
def read_meas(path):
    lines = open(path).read().splitlines()
    if not lines or not lines[0].startswith('PASS'):
        raise RuntimeError('%s: the simulation did not pass: %s' % (os.path.basename(path), lines[0] if lines else 'empty'))
    kv, rows = {}, []
    for ln in lines[1:]:
        f = ln.split()
        if not f or f[0] == '#':
            continue
        if f[0] == 'meas':
            pin, ttype, kind, i, j = f[1], f[2], f[3], int(f[4]), int(f[5])
            ax2 = f[8]
            rows.append(dict(pin=pin, ttype=ttype, kind=kind, point={'clk': i, ax2: j},
                             axes={'clk': float(f[7]), ax2: float(f[9])},
                             sim=float(f[f.index('sim') + 1]), lib=float(f[f.index('lib') + 1])))
        else:
            kv[f[0]] = ' '.join(f[1:])
    if not rows:
        raise RuntimeError('%s: no measured value' % os.path.basename(path))
    return kv, rows


def judge_one(meas, libpath):
    """[(ok, text)] per measured value against libpath"""
    kv, rows = read_meas(meas)
    tol = spec.num('limits', 'liberty', 'tol')
    lib = Liberty(libpath, kv['macro'])
    out = []
    for r in rows:
        val, pt = lib.entry(r['pin'], r['ttype'], r['kind'], r['point'])
        scale = {'clk': 1e9, 'd': 1e9, 'load': 1e12}
        grid = all(abs(pt[k] * scale[k] - r['axes'][k]) <= 1e-6 * max(1.0, abs(r['axes'][k])) for k in r['axes'])
        lv, sv = val * 1e9, r['sim']
        err = abs(lv - sv) / abs(sv) if sv else float('inf')
        ok = grid and err <= tol
        key = (r['pin'], r['ttype'], r['kind'])
        what = '%s %s %s %s @(%s)' % (kv['corner'], r['pin'], r['ttype'], r['kind'],
                                      ', '.join('%s %g' % (k, r['axes'][k]) for k in sorted(r['axes'])))
        if not grid:
            out.append((False, '%s: the Liberty\'s grid point is now (%s): simulate again' % (
                what, ', '.join('%s %g' % (k, pt[k] * scale[k]) for k in sorted(pt))), key))
        else:
            out.append((ok, '%s: lib %.4f sim %.4f ns (%+.2f %%)' % (what, lv, sv, 100 * (lv - sv) / abs(sv) if sv else 0),
                        key))
    return out


def judge(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print(__doc__)
        return 2
    out, pairs = argv[0], list(zip(argv[1::2], argv[2::2]))
    line, rows, _, _ = judged(pairs)
    write(out, [line] + rows)
    print(line)
    return 0 if line.startswith('PASS') else 1


def judged(pairs):
    tol = spec.num('limits', 'liberty', 'tol')
    res, errs = [], []
    for meas, libpath in pairs:
        try:
            res += judge_one(meas, libpath)
        except Exception as e:                      # noqa: BLE001
            errs.append('%s: %s' % (os.path.basename(meas), e))
    bad = [t for ok, t, _ in res if not ok]
    worst = max((abs(float(re.search(r'\(([-+0-9.]+) %\)', t).group(1))) for _, t, _ in res
                 if re.search(r'\(([-+0-9.]+) %\)', t)), default=0.0)
    if errs or bad or not res:
        line = 'FAIL macro Liberty vs the whole extracted macro: %s' % '; '.join((errs + bad)[:4] or ['nothing judged'])
    else:
        line = 'PASS macro Liberty vs the whole extracted macro: %d values (%s) within %.3g %% of the simulated, ' \
               'worst %.2f %%' % (len(res), ', '.join(sorted({os.path.basename(p) for _, p in pairs})), 100 * tol, worst)
    return line, [('ok   ' if ok else 'FAIL ') + t for ok, t, _ in res] + ['error ' + e for e in errs], res, errs


# ------------------------------------------------------------------ damaged copies
def set_entry(text, macro, pin, ttype, kind, point, newval, lib):
    """text of the Liberty with one entry of one table replaced (its digits only)"""
    spans = locate(text, macro, pin, ttype, kind)
    axes, _ = lib.table(pin, ttype, kind)
    o = axes['order']
    i, j = point[o[0]], point[o[1]]
    vs, ve = spans['values']
    body = text[vs:ve]
    # the numbers of the values attribute, in order
    nums = list(re.finditer(r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?', body))
    n2 = len(axes[o[1]])
    k = i * n2 + j
    if k >= len(nums):
        raise RuntimeError('values of %s %s %s too short' % (pin, ttype, kind))
    a, z = nums[k].span()
    return text[:vs] + body[:a] + ('%.9f' % (newval / lib.tu)) + body[z:] + text[ve:]


def locate(text, macro, pin, ttype, kind):
    """character spans in text of the table `kind` (its values(...) argument list) in pin's
    timing group ttype, and of the timing group's timing_type value"""
    toks = []
    # positions of the tokens: a small scanner over the same grammar as lib_tokens
    i, n = 0, len(text)
    while i < n:
        c = text[i]
        if c.isspace() or (c == '\\' and i + 1 < n and text[i + 1] in '\r\n'):
            i += 1
        elif text.startswith('/*', i):
            i = text.find('*/', i + 2) + 2
        elif c == '"':
            j = i + 1
            while text[j] != '"':
                j += 2 if text[j] == '\\' else 1
            toks.append((text[i + 1:j], i, j + 1, 's'))
            i = j + 1
        elif c in '(){};:,':
            toks.append((c, i, i + 1, 'p'))
            i += 1
        else:
            j = i
            while j < n and not text[j].isspace() and text[j] not in '(){};:,"':
                j += 1
            toks.append((text[i:j], i, j, 'w'))
            i = j
    # walk groups with a stack of (kind, args, attrs)
    stack, found = [], {}
    k = 0
    while k < len(toks):
        t = toks[k]
        if t[3] == 'w' and k + 1 < len(toks) and toks[k + 1][0] == '(' and toks[k + 1][3] == 'p':
            m = k + 2
            args = []
            while toks[m][0] != ')' or toks[m][3] != 'p':
                if toks[m][0] != ',':
                    args.append(toks[m][0])
                m += 1
            if m + 1 < len(toks) and toks[m + 1][0] == '{' and toks[m + 1][3] == 'p':
                stack.append({'kind': t[0], 'args': args, 'attrs': {}, 'span': None})
                k = m + 2
                continue
            # a complex attribute: remember the values span inside the table group
            if stack and t[0] == 'values':
                stack[-1]['span'] = (toks[k + 1][2], toks[m][1])
            k = m + 1
            continue
        if t[3] == 'w' and k + 1 < len(toks) and toks[k + 1][0] == ':':
            if stack:
                stack[-1]['attrs'][t[0]] = (toks[k + 2][0], toks[k + 2][1], toks[k + 2][2])
            k += 3
            continue
        if t[0] == '}' and t[3] == 'p':
            g = stack.pop()
            if g['kind'] == kind and len(stack) >= 3:
                tg, pg = stack[-1], stack[-2]
                cell = next((s for s in stack if s['kind'] == 'cell'), None)
                if tg['kind'] == 'timing' and pg['kind'] == 'pin' and pin in pg['args'] and cell and \
                        macro in cell['args'] and tg['attrs'].get('timing_type', ('',))[0] == ttype:
                    found['values'] = g['span']
        k += 1
    if 'values' not in found or found['values'] is None:
        raise RuntimeError('no %s table in %s %s' % (kind, pin, ttype))
    return found


def swap_setup_hold(text, macro, pin):
    """the setup_rising and hold_rising timing types of pin exchanged (the tables swap)"""
    # find the pin group by its name and swap within its span
    m = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(pin), text)
    if not m:
        raise RuntimeError('no pin %s' % pin)
    depth, i = 1, m.end()
    while depth:
        if text[i] == '{':
            depth += 1
        elif text[i] == '}':
            depth -= 1
        i += 1
    body = text[m.end():i]
    if body.count('setup_rising') != 1 or body.count('hold_rising') != 1:
        raise RuntimeError('pin %s: not one setup_rising and one hold_rising' % pin)
    body = body.replace('setup_rising', '\0').replace('hold_rising', 'setup_rising').replace('\0', 'hold_rising')
    return text[:m.end()] + body + text[i:]


def damage(argv):
    if len(argv) < 4 or len(argv) % 2 == 1:
        print(__doc__)
        return 2
    out, ddir, pairs = argv[0], os.path.abspath(argv[1]), list(zip(argv[2::2], argv[3::2]))
    os.makedirs(ddir, exist_ok=True)
    tol = spec.num('limits', 'liberty', 'tol')
    step = 0.005
    cases, fails, real = [], [], []
    try:
        for meas, libpath in pairs:
            kv, rows = read_meas(meas)
            macro, corner = kv['macro'], kv['corner']
            text = open(libpath).read()
            lib = Liberty(libpath, macro)
            rl = judged([(meas, libpath)])[0]
            real.append('%s %s' % (corner, rl.split(':')[0].split()[0]))
            base = os.path.splitext(os.path.basename(libpath))[0]
            copies = []
            for r in rows:
                lv, _ = lib.entry(r['pin'], r['ttype'], r['kind'], r['point'])
                key = (r['pin'], r['ttype'], r['kind'])
                tag = '%s_%s_%s' % (r['pin'].replace('[', '').replace(']', ''), r['ttype'], r['kind'])
                if r['kind'] in ('cell_rise', 'cell_fall'):
                    copies.append(('halved', tag, '%s %s entry halved' % (r['pin'], r['kind']), False, [key],
                                   set_entry(text, macro, r['pin'], r['ttype'], r['kind'], r['point'], lv / 2, lib)))
                # one step past the limit on each side and one inside it: the entry set to the
                # simulated value x factor (the limit is around the simulated value; scaling the
                # Liberty's own entry would move it by the Liberty's own error as well)
                for fac, want in ((1 + tol + step, False), (1 - tol - step, False), (1 + tol - step, True)):
                    nv = r['sim'] * 1e-9 * fac
                    copies.append(('x%.3f' % fac, tag, '%s %s = %.3f x simulated' % (r['pin'], r['kind'], fac), want,
                                   [key], set_entry(text, macro, r['pin'], r['ttype'], r['kind'], r['point'], nv, lib)))
            for pin in sorted({r['pin'] for r in rows if r['ttype'] in ('setup_rising', 'hold_rising')}):
                keys = [(r['pin'], r['ttype'], r['kind']) for r in rows if r['pin'] == pin]
                copies.append(('swapped', pin.replace('[', '').replace(']', ''),
                               '%s setup and hold tables swapped' % pin, False, keys, swap_setup_hold(text, macro, pin)))
            for kind, tag, desc, want, keys, newtext in copies:
                if newtext == text:
                    raise RuntimeError('%s: the damaged copy equals the real one' % desc)
                p = os.path.join(ddir, '%s__%s_%s.lib' % (base, tag, kind))
                open(p, 'w').write(newtext)
                _, _, res, errs = judged([(meas, p)])
                if errs:
                    raise RuntimeError('%s: %s' % (desc, errs[0]))
                # the verdict on the damaged entries (the others are the real Liberty's)
                mine = [(ok, t) for ok, t, k in res if k in keys]
                if len(mine) != len(keys):
                    raise RuntimeError('%s: the judge did not report the damaged entry' % desc)
                passed = all(ok for ok, _ in mine)
                ok = passed == want
                cases.append('%s %s %s: judge %s (%s): %s' % ('ok  ' if ok else 'FAIL', corner, desc,
                                                              'PASS' if passed else 'FAIL',
                                                              'must pass' if want else 'must fail',
                                                              '; '.join(t for _, t in mine)))
                if not ok:
                    fails.append('%s %s: judge %s' % (corner, desc, 'PASS' if passed else 'FAIL'))
                else:
                    os.remove(p)                     # kept only where the judge got it wrong
    except Exception as e:                          # noqa: BLE001
        fails.append(str(e))
    if fails or not cases:
        line = 'FAIL damaged macro Liberty copies: %s' % ('; '.join(fails[:3]) or 'none made')
    else:
        nf = sum(1 for c in cases if 'must fail' in c)
        line = 'PASS damaged macro Liberty copies: %d caught (clock-to-Q halved, setup/hold swapped, each entry ' \
               '%.3f and %.3f x simulated), %d one step inside the limit (%.3f x) pass (the real Liberty: %s)' % (
                   nf, 1 + tol + step, 1 - tol - step, len(cases) - nf, 1 + tol - step, ', '.join(real))
    write(out, [line] + cases)
    print(line)
    return 0 if line.startswith('PASS') else 1


if __name__ == '__main__':
    a = sys.argv[1:]
    if a and a[0] == 'judge':
        sys.exit(judge(a[1:]))
    if a and a[0] == 'damage':
        sys.exit(damage(a[1:]))
    sys.exit(simulate(a))
