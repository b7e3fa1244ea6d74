#!/usr/bin/env python3
"""Pre-layout flip-flop benches on the schematic netlist (ngspice shared library,
models loaded once per run).

    python3 tests/benches/ff_func.py CELL CORNER [--netlist F] [--period T] [--qmax FC] [--fixed] [--out DIR] TEST...

CELL    dice_tspc_1 | cpser_1 | msdff_1      (netlisted from cells/CELL/*.sch unless --netlist)
CORNER  a corner of the spec (spec/us_hs333.tcl `corners`: model section, supply, temperature)
TEST    func    random sequence of NBITS clocked bits with distractor pulses on D while
                CLK=1; Q checked over every cycle from `limits ff settle` x T after the edge
                to the next edge against `limits sim logic_hi/logic_lo`; clock-to-Q from
                the same run
        strike  charge injected into each storage node, both stored values, both clock
                phases; critical charge bisected to 1 %
        margin  keeper widths scaled up by kkeep until a write fails
        (--fixed: strike only at --qmax, report FLIP or no flip, no bisection)
Results: DIR/<cell>_<corner>_<test>.txt (DIR default build/ff); exit 1 if func fails.
"""
import ctypes, ctypes.util, os, random, re, subprocess, sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
import spec                                         # noqa: E402  the library's spec (limits, corners)

BENCH = os.path.join(ROOT, 'tests', 'benches', 'ff_tb.sp.in')
RCFILE = os.path.join(os.environ['PDK_ROOT'], spec.get('kit', 'pdk'), 'libs.tech', 'xschem', 'xschemrc')


def corner_of(name):
    """a corner of the spec: model section, supply (V, float), temperature (C, text)"""
    c = spec.corner(name)
    return dict(lib=c['models'], vdd=float(c['vdd']), temp=c['temp'])


# storage nodes (strike targets) and, for the margin test, the keepers that fight a write
CELLS = {
    'dice_tspc_1': dict(nodes=['X0', 'X1', 'X2', 'X3'], keepers=['XM10', 'XM11', 'XM16', 'XM17']),
    'cpser_1': dict(nodes=['Y0', 'Y1', 'Y2', 'Y3'], keepers=['XM12', 'XM13', 'XM14', 'XM15']),
    'msdff_1': dict(nodes=['m1', 'm2', 'm3', 's1', 's2', 's3'], keepers=['XM9', 'XM10', 'XM17', 'XM18']),
    # the kit's sky130_fd_sc_hs__dfxtp_1 extracted from its GDS into build/ (comparison
    # only, --netlist required): its internal nodes carry no names, so func only
    'dfxtp_1': dict(nodes=[], keepers=[]),
}
TR, TF = 5e-12, 50e-12        # strike pulse time constants
NBITS, SEED = 40, 6           # functional run: bits, random seed
T = 2e-9                      # functional clock period (--period)
TEDGE = 50e-12                # CLK / D transition time
# logic thresholds (fraction of VDD): the extracted-netlist simulation's, from the spec
LO, HI = spec.num('limits', 'sim', 'logic_lo'), spec.num('limits', 'sim', 'logic_hi')
QMAX = 100.0                  # largest strike charge tried (fC, --qmax)
FIXED = False                 # --fixed: strike at QMAX only, no bisection


class Ngspice:
    """Minimal ctypes binding of libngspice (blocking commands, vector read-back)."""
    def __init__(self, log):
        lib = ctypes.util.find_library('ngspice') or 'libngspice.so.0'
        self.ng = ctypes.CDLL(lib)
        self.log = log
        self.lines = []
        PF = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        EX = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        def out(s, i, p):
            t = s.decode(errors='replace')
            self.lines.append(t)
            log.write(t + '\n')
            return 0
        def ex(st, unl, q, i, p):
            return 0
        self._cb = (PF(out), PF(lambda s, i, p: 0), EX(ex))
        self.ng.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, None, None)

        class VecInfo(ctypes.Structure):
            _fields_ = [('v_name', ctypes.c_char_p), ('v_type', ctypes.c_int), ('v_flags', ctypes.c_short),
                        ('v_realdata', ctypes.POINTER(ctypes.c_double)), ('v_compdata', ctypes.c_void_p),
                        ('v_length', ctypes.c_int)]
        self.ng.ngGet_Vec_Info.restype = ctypes.POINTER(VecInfo)

    def cmd(self, c):
        self.lines = []
        self.log.write('>>> ' + c + '\n')
        self.log.flush()
        self.ng.ngSpice_Command(c.encode())
        return self.lines

    def vec(self, name):
        p = self.ng.ngGet_Vec_Info(name.encode())
        if not p:
            raise RuntimeError('no vector ' + name)
        v = p.contents
        return [v.v_realdata[i] for i in range(v.v_length)]


def netlist(cell, outdir):
    sch = os.path.join(ROOT, 'cells', cell, 'us_hs333__%s.sch' % cell)
    # the build's own HOME, as the Makefile gives xschem (its ~/.xschem)
    home = os.path.join(ROOT, 'build', 'home')
    os.makedirs(os.path.join(home, '.xschem'), exist_ok=True)
    subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--rcfile', RCFILE, '--tcl',
                    'set lvs_netlist 1; set top_subckt 1', '-o', outdir, '-N', cell + '.spice', sch],
                   check=True, capture_output=True, env=dict(os.environ, HOME=home))
    return os.path.join(outdir, cell + '.spice')


def flatten(path, keepers):
    """Device lines of the .subckt, bulk nets mapped to the rails, keeper widths scaled."""
    out, inside, ndev = [], False, 0
    for ln in open(path):
        s = ln.strip()
        if s.lower().startswith('.subckt'):
            inside = True
            continue
        if s.lower().startswith('.ends'):
            break
        if not inside or not s or s[0] in '*.':
            continue
        f = s.split()
        f[1:5] = [{'VPB': 'VPWR', 'VNB': 'VGND'}.get(n, n) for n in f[1:5]]
        if f[0] in keepers:
            f = [re.sub(r'^W=([0-9.]+)$', r'W={kkeep*\1}', x) for x in f]
        out.append(' '.join(f))
        ndev += 1
    return '\n'.join(out), ndev


def pwl(points):
    return '[ ' + ' '.join('%.6g %.6g' % p for p in points) + ' ]'


def wave(levels, vdd, tedge=TEDGE):
    """levels: [(t, v01)], v01 in {0,1}; step at t with transition tedge."""
    pts, cur = [(0.0, levels[0][1] * vdd)], levels[0][1]
    for t, v in levels[1:]:
        if v != cur:
            pts += [(t, cur * vdd), (t + tedge, v * vdd)]
            cur = v
    return pts


def spwl(levels, vdd):
    """pwl() text for the deck, continuation lines of 4 points"""
    pts = wave(levels, vdd)
    rows = ['%.6g %.6g' % p for p in pts]
    return 'pwl(' + '\n+ '.join(' '.join(rows[i:i + 4]) for i in range(0, len(rows), 4)) + ')'


def at(tv, yv, t):
    """linear interpolation of y at time t"""
    lo, hi = 0, len(tv) - 1
    while hi - lo > 1:
        m = (lo + hi) // 2
        if tv[m] <= t:
            lo = m
        else:
            hi = m
    if tv[hi] == tv[lo]:
        return yv[lo]
    return yv[lo] + (yv[hi] - yv[lo]) * (t - tv[lo]) / (tv[hi] - tv[lo])


def crossing(tv, yv, level, t0, t1):
    for i in range(1, len(tv)):
        if tv[i] < t0:
            continue
        if tv[i - 1] > t1:
            break
        if (yv[i - 1] - level) * (yv[i] - level) <= 0 and yv[i] != yv[i - 1]:
            return tv[i - 1] + (level - yv[i - 1]) * (tv[i] - tv[i - 1]) / (yv[i] - yv[i - 1])
    return None


class Bench:
    def __init__(self, cell, corner, netlist_path, outdir):
        self.cell, self.c, self.outdir = cell, corner_of(corner), outdir
        self.corner = corner
        self.vdd = self.c['vdd']
        dut, self.ndev = flatten(netlist_path, CELLS[cell]['keepers'])
        nodes = CELLS[cell]['nodes']
        strikes = []
        for n in nodes:
            strikes.append('VQ_%s q_%s 0 0' % (n, n))
            strikes.append('BS_%s %s 0 I = v(q_%s)*1e-15/(%g-%g)*(exp(-max(time-v(t0c)*1e-9,0)/%g)'
                           '-exp(-max(time-v(t0c)*1e-9,0)/%g))' % (n, n, n, TF, TR, TF, TR))
        text = open(BENCH).read()
        fclk, fd, self.fbits, self.fdis = self.func_stimulus()
        for k, v in dict(CLKPWL=spwl(fclk, self.vdd), DPWL=spwl(fd, self.vdd), CELL=cell, CORNER=self.c['lib'], MODELLIB=spec.models(self.c['lib'], outdir), TEMP=self.c['temp'],
                         VDD='%.2f' % self.vdd, DUT=dut, STRIKES='\n'.join(strikes),
                         TR='%g' % TR, TF='%g' % TF).items():
            text = text.replace('@%s@' % k, str(v))
        os.makedirs(outdir, exist_ok=True)
        self.deck = os.path.join(outdir, '%s_%s.sp' % (cell, corner))
        open(self.deck, 'w').write(text)
        # num_threads=1: ngspice's OpenMP default is 2 threads, and two spinning threads per bench
        # under make -j on few cores slow every bench several-fold
        open(os.path.join(outdir, '.spiceinit'), 'w').write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
        os.chdir(outdir)          # .spiceinit is read from the working directory
        self.log = open(os.path.join(outdir, '%s_%s.log' % (cell, corner)), 'w')
        self.ng = Ngspice(self.log)
        self.ng.cmd('source ' + self.deck)

    def run(self, clk, d, tstop, tmax=2e-12, strike=None, t0=0.0):
        """clk, d: level lists for short runs (alter, which keeps ~190 numbers of a line);
        None keeps the sources as they are (the functional stimulus written into the deck)"""
        if clk is not None:
            self.ng.cmd('alter @vclk[pwl] = ' + pwl(wave(clk, self.vdd)))
            self.ng.cmd('alter @vd[pwl] = ' + pwl(wave(d, self.vdd)))
        for n in CELLS[self.cell]['nodes']:
            q = strike[1] if strike and strike[0] == n else 0.0
            self.ng.cmd('alter vq_%s dc = %g' % (n.lower(), q))
        self.ng.cmd('alter vt0 dc = %g' % (t0 * 1e9))
        self.ng.cmd('destroy all')
        r = self.ng.cmd('tran 1p %g 0 %g' % (tstop, tmax))
        if any('rror' in x or 'too small' in x for x in r):
            # no DC operating point (seen after "reset") or a time step collapse right at
            # t=0 (msdff_1, ss): start from all nodes at 0 V instead; every bench writes the
            # cell before its first check
            self.ng.cmd('destroy all')
            r = self.ng.cmd('tran 1p %g 0 %g uic' % (tstop, tmax))
        if any('rror' in x or 'too small' in x for x in r):
            raise RuntimeError('ngspice: ' + ' | '.join(x for x in r if 'rror' in x or 'small' in x))
        w = {'time': self.ng.vec('time')}
        for n in ['clk', 'd', 'q'] + [x.lower() for x in CELLS[self.cell]['nodes']]:
            w[n] = self.ng.vec(n)
        return w

    # ------------------------------------------------------------------ func
    @staticmethod
    def func_stimulus():
        """D gets bit k a quarter period before rising edge k; in random cycles a distractor
        pulse of the opposite value sits on D while CLK=1 (0.6T..0.85T)"""
        rnd = random.Random(SEED)
        bits = [rnd.randint(0, 1) for _ in range(NBITS)]
        distract = [rnd.randint(0, 1) for _ in range(NBITS)]
        clk, d = [(0.0, 0)], [(0.0, 1 - bits[0])]
        for k in range(NBITS):
            clk += [(k * T, 0), (k * T + T / 2, 1)]
            d.append((k * T + T / 4, bits[k]))
            if distract[k]:
                d += [(k * T + 0.6 * T, 1 - bits[k]), (k * T + 0.85 * T, bits[k])]
        clk.append((NBITS * T, 0))
        return clk, d, bits, distract

    def func(self):
        """must run before any test that alters the sources"""
        bits, distract = self.fbits, self.fdis
        tstop = NBITS * T + 0.45 * T
        w = self.run(None, None, tstop, tmax=5e-12)
        tv, q, ck = w['time'], w['q'], w['clk']
        ip = self.ng.vec('vpwr#branch')           # current into the + node of VPWR
        t0p = T / 2                                # from the first edge to the end
        e = sum(-(ip[i] + ip[i - 1]) / 2 * (tv[i] - tv[i - 1])
                for i in range(1, len(tv)) if tv[i - 1] >= t0p) * self.vdd
        pwr = e / (tv[-1] - t0p)
        vdd, fails, rows, tcq = self.vdd, [], [], []
        settle = spec.num('limits', 'ff', 'settle')      # Q settled by settle x T after the edge
        for k in range(NBITS):
            r = k * T + T / 2
            t_a, t_b = r + settle * T, min(r + T + 0.02 * T, tstop)
            seg = [q[i] for i in range(len(tv)) if t_a <= tv[i] <= t_b]
            if not seg:                            # a window past the next edge checks nothing
                raise RuntimeError('limits ff settle = %g leaves no window to check Q in' % settle)
            ok = (min(seg) > HI * vdd) if bits[k] else (max(seg) < LO * vdd)
            prev = bits[k - 1] if k else None
            cq = None
            if prev is not None and prev != bits[k]:
                tc = crossing(tv, ck, vdd / 2, r - 0.1 * T, r + 0.1 * T)
                tq = crossing(tv, q, vdd / 2, r, r + settle * T)
                if tc is not None and tq is not None:
                    cq = tq - tc
                    tcq.append((bits[k], cq))
            rows.append('%2d D=%d distractor=%d Q[min,max]=[%.3f,%.3f] %s%s' % (
                k, bits[k], distract[k], min(seg), max(seg), 'ok' if ok else 'FAIL',
                '' if cq is None else ' clk-Q(%s)=%.1f ps' % ('rise' if bits[k] else 'fall', cq * 1e12)))
            if not ok:
                fails.append(k)
        rise = [x for b, x in tcq if b]
        fall = [x for b, x in tcq if not b]
        def stat(x):
            return '%.1f ps (max %.1f, %d edges)' % (1e12 * sum(x) / len(x), 1e12 * max(x), len(x)) if x else 'n/a'
        summ = '%s %s %s T=%g ns: %d bits (%d distractor pulses), %d devices, failures %d (Q past %g/%g VDD from %g T); ' \
               'clk-Q rise %s, fall %s, 5 inv_1 loads; cell supply power %.1f uW (%.1f fJ per cycle)' % (
                   'PASS' if not fails else 'FAIL', self.cell, self.corner, T * 1e9, NBITS, sum(distract),
                   self.ndev, len(fails), LO, HI, settle, stat(rise), stat(fall), pwr * 1e6, pwr * T * 1e15)
        return not fails, summ, rows

    # ------------------------------------------------------------------ strike
    STR = dict(edge=0.5e-9, fall=1.9e-9, stop=3.1e-9, hi=(0.9e-9, 1.8e-9), lo=(2.1e-9, 3.05e-9))

    def strike_run(self, val, phase, node, q):
        s = self.STR
        clk = [(0.0, 0), (s['edge'], 1), (s['fall'], 0)]
        d = [(0.0, val)]
        t0, tchk = s[phase]
        w = self.run(clk, d, s['stop'], strike=(node, q), t0=t0)
        return w, t0, tchk

    def flipped(self, w, ref, tchk):
        """any storage node or Q on the other side of VDD/2 than in the reference run"""
        tv = w['time']
        for n in ['q'] + [x.lower() for x in CELLS[self.cell]['nodes']]:
            if (at(tv, w[n], tchk) > self.vdd / 2) != (at(ref['time'], ref[n], tchk) > self.vdd / 2):
                return True
        return False

    def qglitch(self, w, ref, t0, tchk):
        tv, q = w['time'], w['q']
        qref = at(ref['time'], ref['q'], t0)
        return max(abs(q[i] - qref) for i in range(len(tv)) if t0 <= tv[i] <= tchk)

    def strike(self, nodes=None):
        rows = []
        for val in (0, 1):
            for phase in ('lo', 'hi'):
                ref, t0, tchk = self.strike_run(val, phase, None, 0.0)
                assert (at(ref['time'], ref['q'], tchk) > self.vdd / 2) == bool(val), 'reference run wrong'
                for node in nodes or CELLS[self.cell]['nodes']:
                    vnode = at(ref['time'], ref[node.lower()], t0)
                    sign = 1 if vnode > self.vdd / 2 else -1
                    kind = '1->0' if sign > 0 else '0->1'
                    w, _, _ = self.strike_run(val, phase, node, sign * QMAX)
                    if not self.flipped(w, ref, tchk):
                        rows.append('D=%d CLK=%s node %-3s %s  no flip at %.0f fC  (Q disturbed by %.2f V)' % (
                            val, '1' if phase == 'hi' else '0', node, kind, QMAX, self.qglitch(w, ref, t0, tchk)))
                        continue
                    if FIXED:
                        rows.append('D=%d CLK=%s node %-3s %s  FLIP at %.0f fC' % (
                            val, '1' if phase == 'hi' else '0', node, kind, QMAX))
                        continue
                    lo, hi = 0.0, QMAX
                    qq = 1.0           # bracket from below by doubling
                    while qq < QMAX:
                        w, _, _ = self.strike_run(val, phase, node, sign * qq)
                        if self.flipped(w, ref, tchk):
                            hi = qq
                            break
                        lo = qq
                        qq *= 2
                    while hi - lo > 0.01 * hi:
                        m = (lo + hi) / 2
                        w, _, _ = self.strike_run(val, phase, node, sign * m)
                        if self.flipped(w, ref, tchk):
                            hi = m
                        else:
                            lo = m
                    w, _, _ = self.strike_run(val, phase, node, sign * lo)
                    rows.append('D=%d CLK=%s node %-3s %s  Qcrit = %.3f fC (flip at %.3f, none at %.3f; '
                                'Q disturbed by %.2f V just below)' % (
                                    val, '1' if phase == 'hi' else '0', node, kind, hi, hi, lo,
                                    self.qglitch(w, ref, t0, tchk)))
                    self.log.flush()
        return rows

    # ------------------------------------------------------------------ margin
    def write_ok(self, k):
        """alter the keeper scale, then write 1, 0, 1 (each after the opposite state)"""
        self.ng.cmd('alterparam kkeep = %g' % k)
        self.ng.cmd('reset')
        bits = [1, 0, 1, 0]
        clk, d = [(0.0, 0)], [(0.0, 0)]
        for i, b in enumerate(bits):
            clk += [(i * T + T / 2, 1), (i * T + T, 0)]
            d.append((i * T + T / 4, b))
        w = self.run(clk, d, len(bits) * T, tmax=5e-12)
        res = []
        for i, b in enumerate(bits):
            v1 = at(w['time'], w['q'], i * T + 0.95 * T)       # end of CLK=1
            v2 = at(w['time'], w['q'], i * T + 1.2 * T)        # after CLK fell
            okv = (lambda v: v > HI * self.vdd) if b else (lambda v: v < LO * self.vdd)
            res.append(okv(v1) and okv(v2))
        return all(res[1:]), res

    def margin(self):
        ok, res = self.write_ok(1.0)
        if not ok:
            return ['write fails at nominal size: %s' % res]
        lo, hi = 1.0, None
        k = 2.0
        while k <= 64:
            ok, res = self.write_ok(k)
            if not ok:
                hi = k
                break
            lo = k
            k *= 2
        if hi is None:
            self.write_ok(1.0)
            return ['keepers %s: writes still pass at kkeep = 64 (no contention limit found)'
                    % ' '.join(CELLS[self.cell]['keepers'])]
        while hi - lo > 0.01 * hi:
            m = (lo + hi) / 2
            ok, res = self.write_ok(m)
            if ok:
                lo = m
            else:
                hi = m
        ok, res = self.write_ok(hi)
        which = ['write %d %s' % (b, 'ok' if r else 'FAILS') for b, r in zip([1, 0, 1, 0], res)][1:]
        self.write_ok(1.0)
        return ['keepers %s widened x%.2f still write; at x%.2f: %s' % (
            ' '.join(CELLS[self.cell]['keepers']), lo, hi, ', '.join(which))]


def main(argv):
    args, netl, outdir = [], None, os.path.join(ROOT, 'build', 'ff')
    it = iter(argv)
    for a in it:
        if a == '--netlist':
            netl = os.path.abspath(next(it))
        elif a == '--period':
            global T
            T = float(next(it))
        elif a == '--qmax':
            global QMAX
            QMAX = float(next(it))
        elif a == '--fixed':
            global FIXED
            FIXED = True
        elif a == '--out':
            outdir = os.path.abspath(next(it))
        else:
            args.append(a)
    if len(args) < 3 or args[0] not in CELLS:
        print(__doc__)
        return 2
    if args[1] not in spec.corners():
        print("unknown corner '%s' (known: %s)" % (args[1], ', '.join(spec.corners())))
        return 2
    cell, corner, tests = args[0], args[1], args[2:]
    tests.sort(key=lambda t: t != 'func')     # func first: the others alter the sources
    os.makedirs(outdir, exist_ok=True)
    tag = os.path.splitext(os.path.basename(netl))[0] if netl else cell
    if T != 2e-9:
        tag += '_T%gns' % (T * 1e9)
    if QMAX != 100.0:
        tag += '_q%g' % QMAX
    if FIXED:
        tag += '_fixed'
    # own scratch directory per invocation, so that runs in parallel do not share decks
    scratch = os.path.join(outdir, '%s_%s_%s' % (tag, corner, '-'.join(tests)))
    os.makedirs(scratch, exist_ok=True)
    netl = netl or netlist(cell, scratch)
    b = Bench(cell, corner, netl, scratch)
    status = 0
    for t in tests:
        if t == 'func':
            ok, summ, rows = b.func()
            status |= 0 if ok else 1
            lines = [summ] + rows
        elif t == 'strike':
            lines = ['strike %s %s: tau rise %g ps, tau fall %g ps, write at 0.5 ns, strike at 0.9 ns '
                     '(CLK=1) / 2.1 ns (CLK=0)' % (tag, corner, TR * 1e12, TF * 1e12)] + b.strike()
        elif t == 'margin':
            lines = ['margin %s %s' % (tag, corner)] + b.margin()
        else:
            print('unknown test ' + t)
            return 2
        open(os.path.join(outdir, '%s_%s_%s.txt' % (tag, corner, t)), 'w').write('\n'.join(lines) + '\n')
        print('\n'.join(lines[:1] if t == 'func' else lines))
    return status


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
