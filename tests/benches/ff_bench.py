#!/usr/bin/env python3
"""Flip-flop benches on extracted netlists (ngspice shared library, models loaded once
per process; the binding and helpers are those of ff_func.py).

    python3 tests/benches/ff_bench.py CELL CORNER NETLIST RESULT BENCH

CELL    msdff_1 | dice_tspc_1 | cpser_1 | dfxtp_1 (the kit's, storage nodes found from
        the extraction's connectivity)
CORNER  a corner of the spec (as ff_func.py: models, supply, temperature from spec/us_hs333.tcl)
BENCH   timing  clock-to-Q rise/fall (relaxed), setup and hold by the thesis's definition
                (clock-to-Q grows to `limits liberty ff_push` x relaxed, the factor the
                Liberty's setup/hold use), both data polarities; D-to-Q
        power   clock / data / internal power at 100, 50, 25, 12.5 % data activity (Q
                checked against D every cycle at `limits sim logic_hi/logic_lo`)
        strike  critical charge of every single storage node and of the neighbouring
                node pairs of the thesis's Table 4.5, both stored values, both clock phases
RESULT  text file; first line PASS or FAIL, then "key value" lines read by
        tests/ff_report.py. Exit 1 on FAIL (no convergence, no setup/hold found,
        relaxed capture wrong, reference strike run wrong).

Test bench (all benches): CLK and D are driven through inverters of their own supplies
(VCK, VDS) from ideal ramps, so the clock and data power are the energy those supplies
deliver; an identical unloaded twin of each driver (VCK0, VDS0) runs on the same
stimulus and its energy is subtracted (the driver's own drain capacitance and
crossover current). The cell alone is on VPWR (internal power, includes driving Q).
Q drives five inv_1 loads on their own supply (VLD, not counted). Times are measured
at the cell's pins at VDD/2.
"""
import math, os, sys, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ff_func as F                                   # noqa: E402  Ngspice, flatten, helpers

# ---------------------------------------------------------------- figures of the benches
TEDGE = 50e-12            # ideal ramp into the drivers (the pin slopes are the drivers')
CLKDRV = (4.48, 2.96)     # clock driver inverter W p/n (um): inv_4 sizing, a clock buffer
DATDRV = (2.24, 1.48)     # data driver inverter W p/n (um): inv_2 sizing
# coarse-then-fine searches: coarse runs with a 10 ps step cap (about 1 % off in clock-to-Q
# and Qcrit, 4x faster), then the bracket, widened by a guard and re-checked, is finished
# with the fine 2 ps cap; every reported figure comes from a fine run
TFINE, TCOARSE = 2e-12, 10e-12
TFSTRIKE = 5e-12          # fine cap of the strike runs: Qcrit within 1 % of a 2 ps run, 2x faster
TPOWER = 10e-12           # step cap of the power run (energy within 1 % of a 5 ps run)
# timing runs: first edge writes !v, the second (measured) edge captures v
TE1, TF1, TE2, TSTOP = 0.1e-9, 0.7e-9, 1.7e-9, 2.7e-9
RELAX = 0.8e-9            # relaxed setup and hold: data edge this far from the clock edge
SLO, HLO = -0.4e-9, -0.6e-9   # setup / hold search ends (must fail there, else not found)
TRES = 1e-12              # setup / hold bisection resolution
TCBR, TGUARD = 16e-12, 8e-12  # coarse setup/hold search down to 16 ps, then +-8 ps guard
# thesis: setup/hold where clock-to-Q = KSLOW x relaxed; the spec's factor, shared with
# the Liberty characterization and its check
KSLOW = F.spec.num('limits', 'liberty', 'ff_push')
# power runs: clock period, cycles per activity (16 = whole periods of every pattern)
TP, NCYC = 2e-9, 16
ACTS = [1, 2, 4, 8]       # D toggles every n cycles: 100, 50, 25, 12.5 % activity
# strikes: double-exponential current pulse as ff_func.py (tau rise/fall TR, TF)
TR, TF = F.TR, F.TF
QMIN, QMAX = 0.5, 100.0   # fC search range; no flip at QMAX = "no flip"
QTOL = 0.01               # bisect until hi-lo <= 1 % of hi
QCBR, QGUARD = 1.03, 1.02 # coarse Qcrit search down to a ratio of 1.03, then a 2 % guard
# strike runs: write at SE (CLK rises), strike at 0.9 ns while CLK=1 (checked at 1.6 ns);
# CLK falls at 1.7 ns, strike at 1.9 ns while CLK=0 (checked at 2.7 ns)
SE, SFALL = 0.2e-9, 1.7e-9
SPH = {'hi': (0.9e-9, 1.6e-9, 1.65e-9), 'lo': (1.9e-9, 2.7e-9, 2.75e-9)}   # strike, check, stop

# storage nodes and the neighbouring pairs (Table 4.5 for DICE and SERS; for the
# plain latches, the two cross-coupled nodes of each latch)
CELLS = {
    'dice_tspc_1': dict(nodes=['X0', 'X1', 'X2', 'X3'],
                        pairs=[('X0', 'X2'), ('X1', 'X3'), ('X2', 'X3'), ('X1', 'X2')]),
    'cpser_1': dict(nodes=['Y0', 'Y1', 'Y2', 'Y3'],
                    pairs=[('Y0', 'Y2'), ('Y1', 'Y3'), ('Y2', 'Y3'), ('Y1', 'Y2')]),
    'msdff_1': dict(nodes=['m1', 'm2', 'm3', 's1', 's2', 's3'], pairs=[('m1', 'm2'), ('s1', 's2')]),
    'dfxtp_1': None,      # found by latch_pairs()
}
RAILS = {'VPWR', 'VGND', 'VPB', 'VNB'}


def latch_pairs(path):
    """Storage nodes of an unnamed extraction: pairs (a, b) where b is driven by a static
    inverter of gate a (PMOS VPWR-b, NMOS VGND-b), and a device gated by b reaches a
    through its channel, directly or through one internal stack node (a clocked feedback)."""
    dev = []
    inside = False
    for ln in open(path):
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == '.subckt':
            inside = True
            continue
        if f[0].lower() == '.ends':
            break
        if inside and f[0][0] in 'Xx' and 'fet' in ln:
            d, g, s, typ = f[1], f[2], f[3], next(x for x in f if 'fet' in x)
            dev.append((d, g, s, 'p' if 'pfet' in typ else 'n'))
    pins = {'CLK', 'D', 'Q'}
    inv = {}
    for d, g, s, t in dev:
        for a, b in ((d, s), (s, d)):
            if a in ('VPWR' if t == 'p' else 'VGND') and b not in RAILS:
                inv.setdefault((g, b), set()).add(t)
    chan = {}
    for d, g, s, t in dev:
        chan.setdefault(s, []).append((d, g))
        chan.setdefault(d, []).append((s, g))
    pairs = []
    for (a, b), ts in sorted(inv.items()):
        if ts != {'p', 'n'} or a in RAILS | pins or b in pins:
            continue
        back = False
        for d, g, s, t in dev:
            if g != b:
                continue
            for x in (d, s):
                if x == a or any(y == a for y, _ in chan.get(x, []) if x not in RAILS):
                    back = True
        if back and (b, a) not in pairs:
            pairs.append((a, b))
    return pairs


def safe(n):
    """ngspice-friendly node name for an extracted net (a_561_463# -> a_561_463)"""
    return n.replace('#', '')


class Bench:
    def __init__(self, cell, corner, netl, scratch):
        self.cell, self.corner = cell, corner
        c = F.corner_of(corner)
        self.vdd = c['vdd']
        cfg = CELLS[cell]
        if cfg is None:
            pr = latch_pairs(netl)
            cfg = dict(nodes=[safe(n) for p in pr for n in p], pairs=[tuple(safe(n) for n in p) for p in pr],
                       found=pr)
        self.cfg = cfg
        dut, self.ndev = F.flatten(netl, [])
        dut = dut.replace('#', '')
        v = '%.2f' % self.vdd
        inv = lambda n, a, y, sup, w: ('XMP%s %s %s %s %s sky130_fd_pr__pfet_01v8 L=0.15 W=%g nf=1 m=1\n'
                                       'XMN%s %s %s VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=%g nf=1 m=1'
                                       % (n, y, a, sup, sup, w[0], n, y, a, w[1]))
        strikes = []
        for n in cfg['nodes']:
            strikes.append('VQ_%s q_%s 0 0' % (n, n))
            strikes.append('BS_%s %s 0 I = v(q_%s)*1e-15/(%g-%g)*(exp(-max(time-v(t0c)*1e-9,0)/%g)'
                           '-exp(-max(time-v(t0c)*1e-9,0)/%g))' % (n, n, n, TF, TR, TF, TR))
        pclk, pd = self.power_stimulus()
        deck = ['* ff_bench.py: %s %s' % (cell, corner), '.lib "%s" %s' % (F.spec.models(c['lib'], scratch), c['lib']),
                '.temp %s' % c['temp'],
                'VPWR VPWR 0 %s' % v, 'VGND VGND 0 0', 'VLD VLD 0 %s' % v,
                'VCK VCK 0 %s' % v, 'VCK0 VCK0 0 %s' % v, 'VDS VDS 0 %s' % v, 'VDS0 VDS0 0 %s' % v,
                '* ideal ramps (inverted: the driver inverts them back)',
                'VCLKI CLKI 0 ' + F.spwl([(t, 1 - x) for t, x in pclk], self.vdd),
                'VDI DI 0 ' + F.spwl([(t, 1 - x) for t, x in pd], self.vdd),
                inv('CK', 'CLKI', 'CLK', 'VCK', CLKDRV), inv('CK0', 'CLKI', 'CLK0', 'VCK0', CLKDRV),
                inv('DD', 'DI', 'D', 'VDS', DATDRV), inv('DD0', 'DI', 'D0', 'VDS0', DATDRV),
                dut]
        for i in range(1, 6):
            deck.append(inv('L%d' % i, 'Q', 'L%d' % i, 'VLD', (1.12, 0.74)))
        deck += ['VT0 t0c 0 1'] + strikes + ['.end']
        os.makedirs(scratch, exist_ok=True)
        self.deck = os.path.join(scratch, '%s_%s.sp' % (cell, corner))
        open(self.deck, 'w').write('\n'.join(deck) + '\n')
        # num_threads=1: ngspice's OpenMP default is 2 threads, and two spinning threads per bench
        # under make -j on few cores slow every bench several-fold
        open(os.path.join(scratch, '.spiceinit'), 'w').write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
        os.chdir(scratch)
        self.log = open(os.path.join(scratch, '%s_%s.log' % (cell, corner)), 'w')
        self.ng = F.Ngspice(self.log)
        self.ng.cmd('source ' + self.deck)
        self.nruns = 0
        self.tmax = TFINE

    # ------------------------------------------------------------ one transient
    def run(self, clk, d, tstop, tmax=None, q=None, t0=0.0, vecs=()):
        """clk, d: level lists [(t, 0|1)] at the driver outputs, or None for the deck's
        stimulus; q: {node: signed fC}"""
        self.nruns += 1
        tmax = tmax or self.tmax
        if clk is not None:
            self.ng.cmd('alter @vclki[pwl] = ' + F.pwl(F.wave([(t, 1 - x) for t, x in clk], self.vdd)))
            self.ng.cmd('alter @vdi[pwl] = ' + F.pwl(F.wave([(t, 1 - x) for t, x in d], self.vdd)))
        for n in self.cfg['nodes']:
            self.ng.cmd('alter vq_%s dc = %g' % (n.lower(), (q or {}).get(n, 0.0)))
        self.ng.cmd('alter vt0 dc = %g' % (t0 * 1e9))
        self.ng.cmd('destroy all')
        r = self.ng.cmd('tran 1p %g 0 %g' % (tstop, tmax))
        bad = lambda r: [x for x in r if 'rror' in x or 'too small' in x]
        if bad(r):
            self.ng.cmd('destroy all')
            r = self.ng.cmd('tran 1p %g 0 %g uic' % (tstop, tmax))
        if bad(r):
            raise RuntimeError('ngspice: ' + ' | '.join(bad(r)))
        w = {'time': self.ng.vec('time')}
        for n in ['clk', 'd', 'q'] + [x.lower() for x in self.cfg['nodes']] + list(vecs):
            w[n] = self.ng.vec(n)
        return w

    # ------------------------------------------------------------ timing
    def capture(self, v, tdon, tdoff):
        """D = !v, goes to v at tdon, back to !v at tdoff (None: stays); CLK edges at TE1
        (writes !v) and TE2. Returns (clk-Q at TE2 or None, setup, hold at the pins)"""
        clk = [(0.0, 0), (TE1, 1), (TF1, 0), (TE2, 1)]
        d = [(0.0, 1 - v), (tdon, v)] + ([(tdoff, 1 - v)] if tdoff is not None else [])
        w = self.run(clk, d, TSTOP)
        tv, h = w['time'], self.vdd / 2
        tc = F.crossing(tv, w['clk'], h, TE2 - 0.2e-9, TE2 + 0.3e-9)
        td_on = F.crossing(tv, w['d'], h, tdon, tdon + 0.3e-9)
        td_off = F.crossing(tv, w['d'], h, tdoff, tdoff + 0.3e-9) if tdoff is not None else None
        q0 = F.at(tv, w['q'], TE2 - 0.01e-9)
        qend = F.at(tv, w['q'], TSTOP - 0.02e-9)
        okq0 = (q0 < F.LO * self.vdd) if v else (q0 > F.HI * self.vdd)
        if not okq0:
            raise RuntimeError('first edge did not write %d (Q=%.2f V)' % (1 - v, q0))
        tq = F.crossing(tv, w['q'], h, TE2, TSTOP)
        okend = (qend > F.HI * self.vdd) if v else (qend < F.LO * self.vdd)
        cq = (tq - tc) if (tq is not None and okend and tc is not None) else None
        return cq, (tc - td_on) if td_on else None, (td_off - tc) if td_off else None

    def search(self, f, lo, hi, cdone, fdone, mid, widen):
        """f(x) True at hi, False at lo (both already checked). Coarse bisection (TCOARSE)
        until cdone(lo, hi), then the bracket is widened by widen(x, +-1), re-checked and
        extended until it holds with the fine step, and bisected until fdone(lo, hi).
        Returns hi, the smallest x found true in a fine run."""
        def bis(lo, hi, done):
            while not done(lo, hi):
                m = mid(lo, hi)
                if f(m):
                    hi = m
                else:
                    lo = m
            return lo, hi
        lo0, hi0, fine = lo, hi, self.tmax
        self.tmax = TCOARSE
        try:
            lo, hi = bis(lo, hi, cdone)
        finally:
            self.tmax = fine
        lo, hi = widen(lo, -1), widen(hi, 1)
        while True:                          # the fine run must fail at lo ...
            if lo <= lo0 or not f(lo):
                lo = max(lo, lo0)
                break
            lo = widen(lo, -1)
        while True:                          # ... and pass at hi
            if hi >= hi0 or f(hi):
                hi = min(hi, hi0)
                break
            hi = widen(hi, 1)
        return bis(lo, hi, fdone)[1]

    def bisect(self, f, lo, hi):
        """f(x) True (pass) at hi, False at lo; the smallest passing x to TRES"""
        return self.search(f, lo, hi, lambda a, b: b - a <= TCBR, lambda a, b: b - a <= TRES,
                           lambda a, b: (a + b) / 2, lambda x, sg: x + sg * TGUARD)

    def timing(self):
        res, fails = {}, []
        for v, e in ((1, 'rise'), (0, 'fall')):
            cq0, s0, _ = self.capture(v, TE2 - RELAX, None)
            if cq0 is None:
                return False, ['relaxed capture of %d failed' % v], res
            res['clkq_%s' % e] = cq0
            lim = KSLOW * cq0
            # setup: D reaches v "s" before the clock edge (ideal ramp times)
            ok = lambda s: (lambda r: r[0] is not None and r[0] <= lim)(self.capture(v, TE2 - s, None))
            if ok(SLO):
                fails.append('setup %s: still captured in time with D %.0f ps after the edge' % (e, -SLO * 1e12))
            else:
                s = self.bisect(ok, SLO, RELAX)
                cq, sp, _ = self.capture(v, TE2 - s, None)
                if cq is None or cq > lim:
                    fails.append('setup %s: not converged (clock-to-Q %s at the result)' % (e, cq))
                    continue
                res['setup_%s' % e] = sp
                res['clkq_setup_%s' % e] = cq
                res['dq_%s' % e] = cq0 + sp
            # hold: D is v from RELAX before the edge and returns to !v "h" after it
            okh = lambda h: (lambda r: r[0] is not None and r[0] <= lim)(self.capture(v, TE2 - RELAX, TE2 + h))
            if okh(HLO):
                fails.append('hold %s: still captured with D back %.0f ps before the edge' % (e, -HLO * 1e12))
            elif not okh(RELAX):
                fails.append('hold %s: relaxed hold fails' % e)
            else:
                h = self.bisect(okh, HLO, RELAX)
                cq, _, hp = self.capture(v, TE2 - RELAX, TE2 + h)
                if cq is None or cq > lim:
                    fails.append('hold %s: not converged (clock-to-Q %s at the result)' % (e, cq))
                    continue
                res['hold_%s' % e] = hp
                res['clkq_hold_%s' % e] = cq
        rows = []
        for k in sorted(res):
            rows.append('%s %.1f' % (k, res[k] * 1e12))
        return not fails, fails + rows, res

    # ------------------------------------------------------------ power
    @staticmethod
    def power_stimulus():
        """sections of 1 + NCYC cycles, one per activity: CLK rises at T/2 of each cycle,
        D changes at T/4 (a quarter period before the edge)"""
        clk, d = [(0.0, 0)], [(0.0, 0)]
        k = 0
        for n in ACTS:
            for j in range(NCYC + 1):
                clk += [(k * TP, 0), (k * TP + TP / 2, 1)]
                d.append((k * TP + TP / 4, ((j + 1) // n) % 2 if n > 1 else (j + 1) % 2))
                k += 1
        clk.append((k * TP, 0))
        return clk, d

    def power(self):
        w = self.run(None, None, len(ACTS) * (NCYC + 1) * TP, tmax=TPOWER,
                     vecs=['vpwr#branch', 'vck#branch', 'vck0#branch', 'vds#branch', 'vds0#branch'])
        tv = w['time']

        def energy(name, t0, t1):
            i = w[name]
            e = 0.0
            for k in range(1, len(tv)):
                if tv[k - 1] >= t0 and tv[k] <= t1:
                    e += -(i[k] + i[k - 1]) / 2 * (tv[k] - tv[k - 1])
            return e * self.vdd

        res, rows, fails = {}, [], []
        for s, n in enumerate(ACTS):
            t0 = (s * (NCYC + 1) + 1) * TP        # after the section's first cycle
            t1 = t0 + NCYC * TP
            # Q must follow D in every measured cycle (the bench is also a function check)
            bad = 0
            for j in range(NCYC):
                tq = t0 + j * TP + TP / 2 + 0.45 * TP   # just before the next D change... end of high phase
                dv = F.at(tv, w['d'], t0 + j * TP + TP / 2)
                qv = F.at(tv, w['q'], tq)
                bad += not ((qv > F.HI * self.vdd) if dv > self.vdd / 2 else (qv < F.LO * self.vdd))
            if bad:
                fails.append('activity %.1f %%: Q wrong in %d cycles' % (100.0 / n, bad))
            pc = (energy('vck#branch', t0, t1) - energy('vck0#branch', t0, t1)) / (t1 - t0)
            pdat = (energy('vds#branch', t0, t1) - energy('vds0#branch', t0, t1)) / (t1 - t0)
            pint = energy('vpwr#branch', t0, t1) / (t1 - t0)
            a = '%g' % (100.0 / n)
            res['pclk_%s' % a], res['pdata_%s' % a], res['pint_%s' % a] = pc, pdat, pint
            res['ptot_%s' % a] = pc + pdat + pint
            rows.append('activity %s %%: clock %.2f uW, data %.2f uW, internal %.2f uW, total %.2f uW, '
                        '%.1f fJ per cycle' % (a, pc * 1e6, pdat * 1e6, pint * 1e6, (pc + pdat + pint) * 1e6,
                                               (pc + pdat + pint) * TP * 1e15))
        for k in sorted(res):
            rows.append('%s %.3f' % (k, res[k] * 1e6))
        return not fails, fails + rows, res

    # ------------------------------------------------------------ strikes
    def strike_run(self, v, phase, q):
        ts, tchk, stop = SPH[phase]
        clk = [(0.0, 0), (SE, 1)] + ([(SFALL, 0)] if phase == 'lo' else [])
        w = self.run(clk, [(0.0, v)], stop, q=q, t0=ts)
        return w, tchk

    def flipped(self, w, ref, tchk):
        """upset (the definition of the critical charge, not a limit): Q or a storage node
        on the other side of VDD/2 than in the unstruck run"""
        for n in ['q'] + [x.lower() for x in self.cfg['nodes']]:
            if (F.at(w['time'], w[n], tchk) > self.vdd / 2) != (F.at(ref['time'], ref[n], tchk) > self.vdd / 2):
                return True
        return False

    def qcrit(self, v, phase, ref, nodes):
        """nodes struck together, each in the direction that upsets it, with equal charge;
        returns (Qcrit per node in fC or None = no flip at QMAX, runs)"""
        ts, tchk, _ = SPH[phase]
        sign = {n: (1 if F.at(ref['time'], ref[n.lower()], ts) > self.vdd / 2 else -1) for n in nodes}
        fl = lambda qq: self.flipped(self.strike_run(v, phase, {n: sign[n] * qq for n in nodes})[0], ref, tchk)
        if not fl(QMAX):
            return None, sign
        if fl(QMIN):
            raise RuntimeError('flips at %g fC: %s' % (QMIN, nodes))
        hi = self.search(fl, QMIN, QMAX, lambda a, b: b / a <= QCBR, lambda a, b: b - a <= QTOL * b,
                         lambda a, b: math.sqrt(a * b), lambda x, sg: x * QGUARD ** sg)
        return hi, sign

    def strike(self):
        rows, res = [], {}
        self.tmax = TFSTRIKE
        for v in (0, 1):
            for phase in ('lo', 'hi'):
                ref, tchk = self.strike_run(v, phase, None)
                qr = F.at(ref['time'], ref['q'], tchk)
                if not ((qr > F.HI * self.vdd) if v else (qr < F.LO * self.vdd)):
                    return False, ['reference run D=%d CLK=%s: Q wrong (%.2f V)' % (v, phase, qr)], res
                for grp in [(n,) for n in self.cfg['nodes']] + list(self.cfg['pairs']):
                    qc, sign = self.qcrit(v, phase, ref, grp)
                    key = 'qcrit_%s_D%d_%s' % ('+'.join(grp), v, phase)
                    res[key] = qc
                    kind = ','.join('%s %s' % (n, '1->0' if sign[n] > 0 else '0->1') for n in grp)
                    rows.append('%s %s   (D=%d CLK=%d %s)' % (key, 'none' if qc is None else '%.3f' % qc,
                                                               v, phase == 'hi', kind))
                    self.log.flush()
        return True, rows, res


def main(argv):
    if len(argv) != 5 or argv[0] not in CELLS or argv[4] not in ('timing', 'power', 'strike'):
        print(__doc__)
        return 2
    if argv[1] not in F.spec.corners():
        print("unknown corner '%s' (known: %s)" % (argv[1], ', '.join(F.spec.corners())))
        return 2
    cell, corner, netl, result, bench = argv
    netl, result = os.path.abspath(netl), os.path.abspath(result)
    scratch = os.path.join(os.path.dirname(result), 'ffb_%s_%s_%s' % (cell, corner, bench))
    t0 = time.time()
    head, rows = 'FAIL', []
    try:
        b = Bench(cell, corner, netl, scratch)
        ok, rows, _ = getattr(b, bench)()
        head = 'PASS' if ok else 'FAIL'
        extra = ''
        if 'found' in b.cfg:
            extra = ', storage pairs from connectivity: ' + ' '.join('%s/%s' % p for p in b.cfg['found'])
        if 'found' in b.cfg and not b.cfg['found']:
            head, rows = 'FAIL', ['no storage nodes found in ' + netl] + rows
        info = '%d devices, %d runs, %.0f s wall%s' % (b.ndev, b.nruns, time.time() - t0, extra)
    except Exception as e:          # a bench that does not run is a failure, with its reason
        info = 'error: %s' % e
    line = '%s %s %s %s: %s, %.0f s' % (head, bench, cell, corner, info, time.process_time())
    open(result, 'w').write('\n'.join([line] + rows) + '\n')
    print(line)
    return 0 if head == 'PASS' else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
