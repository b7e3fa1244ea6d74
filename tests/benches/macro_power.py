#!/usr/bin/env python3
"""Clock-tree and flip-flop power of a regbank macro on its whole extraction (issue 14).

    macro_power.py MACRO CORNER --out DIR [--pex FILE] [--result FILE]

MACRO   us_hs333__regbank_<bits>x<cols> (build/macros/MACRO/MACRO.pex.spice, or under $US_OUT,
        unless --pex)
CORNER  a corner of the spec (model section, supply, temperature)
DIR     this run's folder: the netlist copy, deck, .spiceinit, log; the result goes to FILE
        (default DIR/result.txt), first line PASS or FAIL

The definitions mirror tests/benches/ff_bench.py's power bench (its constants are imported:
clock period TP, the activities ACTS, the ideal ramp TEDGE, the driver sizes): CLK and every D
are driven through inverters of their own supplies (VCK, VDS) from ideal ramps, and an unloaded
twin of each driver (VCK0, VDS0) on the same stimulus is subtracted, so the clock-pin and data
power are what those drivers' supplies deliver to the macro's pins.  Every D bit follows
ff_bench's pattern (D changes a quarter period before the rising edge, toggling every n
cycles: 100, 50, 25, 12.5 % activity), bit b shifted by b cycles, and the bits that toggle in
the same cycle set to alternate levels in a lead cycle, so that every measured cycle has as many
rising as falling D (the per-bit activity is ff_bench's, the macro's load the same every cycle);
each activity is that lead cycle and then WINDOW[n] measured cycles, in which every bit toggles
WINDOW[n]/n times.  Every Q carries the block's output load
(block_sdc load) and is checked against D in every measured cycle (limits sim logic_hi/lo), just
before the next rising edge (the macro's clock-to-Q is longer than half the period).

The macro's supply is split in a copy of the netlist: the clock tree's clkbuf instances (rb and
cb_*) have their VPWR and VPB moved to a supply of their own (VPWRT, a new port of the top
cell); the rest of VPWR is the flip-flops (with the taps, decaps and fills, which draw leakage
only).  The clock tree's wiring capacitance to VPWR stays on VPWR, as extracted.

Leakage of the whole macro (VPWR + VPWRT; Gear integration, see below): every flip-flop captures 1, CLK stays low for
LEAK_HOLD, then every flip-flop captures 0 and CLK stays low again; the mean supply current over
the last tenth of each hold (the stack nodes take that long to settle: us/char_ff.tcl's
ff_leak) times VDD, with a step ceiling of a hundredth of the hold.
"""
import json, os, re, sys, time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec                                         # noqa: E402  the library's spec
import ff_bench as FB                               # noqa: E402  the flip-flop bench's power definitions
from ff_func import Ngspice, at, wave               # noqa: E402  libngspice binding, interpolation, ramps
from macro_sim import bench_args, macro_dir, subckt_ports   # noqa: E402  command line, folder, ports

TP, ACTS, TEDGE = FB.TP, FB.ACTS, FB.TEDGE
WINDOW = {1: 2, 2: 2, 4: 4, 8: 8}   # measured cycles per activity (toggle every n cycles)
LEAK_HOLD = 1e-6                    # CLK low this long before the leakage is read (us/char_ff.tcl)
TREE = re.compile(r'X(rb|cb_\d+)$')  # the clock tree's instances in the macro's top cell
# the power run's step ceiling (default tolerances): on the 16-bit macro against ff_bench's
# 10 ps (TPOWER), the tree, flip-flop and total energies within 0.1 %, the data and CLK-pin
# energies (differences of a driver and its twin, 1-3 % of the total) within 2.5 and 5 %, in
# half the points (a coarser ceiling with tightened tolerances made more points); the
# leakage run's tolerance is tightened (LEAK_RELTOL: the currents are nA)
TMAX = 25e-12
LEAK_RELTOL = 1e-4


def split_tree(text, macro, outpath):
    """the netlist with the tree's VPWR/VPB on VPWRT; returns (path, tree instance names)"""
    lines = text.split('\n')
    ports, (i, j) = subckt_ports(text, macro)
    end = next(n for n in range(j, len(lines)) if lines[n].lower().startswith('.ends'))
    # instance lines (joined with their continuations) of the top cell
    inst, n = [], j
    while n < end:
        k = n + 1
        while k < end and lines[k].startswith('+'):
            k += 1
        if lines[n][:1] in 'Xx':
            inst.append((n, k))
        n = k
    tree, newlines = [], {}
    for a, b in inst:
        f = ' '.join([lines[a]] + [x[1:] for x in lines[a + 1:b]]).split()
        if not TREE.match(f[0]):
            continue
        cell = f[-1]
        if 'clkbuf' not in cell:
            raise RuntimeError('%s is a %s, not a clock buffer' % (f[0], cell))
        cports, _ = subckt_ports(text, cell)
        nets = f[1:-1]
        if len(nets) != len(cports):
            raise RuntimeError('%s: %d nets for %d ports of %s' % (f[0], len(nets), len(cports), cell))
        for p in ('VPWR', 'VPB'):
            if p not in cports:
                raise RuntimeError('%s has no %s port' % (cell, p))
            k = cports.index(p)
            if nets[k] != 'VPWR':
                raise RuntimeError('%s: %s is on %s, not VPWR' % (f[0], p, nets[k]))
            nets[k] = 'VPWRT'
        newlines[a] = (b, ' '.join([f[0]] + nets + [cell]))
        tree.append(f[0][1:])
    if not tree or 'rb' not in tree:
        raise RuntimeError('no clock tree (Xrb, Xcb_*) in the top cell of %s' % macro)
    out = []
    n = 0
    while n < len(lines):
        if n == i:                                   # the top .subckt line: VPWRT appended
            out.append(' '.join(['.subckt', macro] + ports + ['VPWRT']))
            n = j
            continue
        if n in newlines:
            b, ln = newlines[n]
            out.append(ln)
            n = b
            continue
        out.append(lines[n])
        n += 1
    open(outpath, 'w').write('\n'.join(out))
    return outpath, ports + ['VPWRT'], tree


def inv(name, a, y, sup, w):
    return ('XMP%s %s %s %s %s sky130_fd_pr__pfet_01v8 L=0.15 W=%g nf=1 m=1\n'
            'XMN%s %s %s vgnd vgnd sky130_fd_pr__nfet_01v8 L=0.15 W=%g nf=1 m=1' % (name, y, a, sup, sup, w[0], name, y, a, w[1]))


def stimulus(nbits):
    """CLK and every D bit as level lists [(t, 0|1)] at the drivers' outputs, and the sections
    (activity n, first measured cycle, measured cycles)"""
    clk, d = [(0.0, 0)], [[(0.0, 0)] for _ in range(nbits)]
    secs, k = [], 0
    state = [0] * nbits
    for n in ACTS:
        if nbits % (2 * n):
            raise RuntimeError('%d bits: not a multiple of %d (activity 1/%d)' % (nbits, 2 * n, n))
        secs.append((n, k + 1, WINDOW[n]))
        for j in range(1 + WINDOW[n]):
            clk += [(k * TP, 0), (k * TP + TP / 2, 1)]
            for b in range(nbits):
                if j == 0:
                    # the lead cycle sets the bits that toggle together to alternate levels,
                    # so that every measured cycle has as many rising as falling D
                    state[b] = (b // n) % 2
                elif (k + b) % n == 0:
                    # bit b toggles at the cycles where (cycle + b) is a multiple of n
                    state[b] = 1 - state[b]
                d[b].append((k * TP + TP / 4, state[b]))
            k += 1
    clk.append((k * TP, 0))
    return clk, d, secs, k


def pwl(pts):
    rows = ['%.12g %.6g' % p for p in pts]
    return 'pwl(' + '\n+ '.join(' '.join(rows[i:i + 4]) for i in range(0, len(rows), 4)) + ')'


def write(path, lines):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + '.tmp', 'w') as f:
        f.write('\n'.join(lines) + '\n')
    os.replace(path + '.tmp', path)


def energy(tv, iv, vdd, t0, t1):
    """energy (J) a source delivers over [t0, t1] (ngspice: branch current into its + node)"""
    e = 0.0
    for k in range(1, len(tv)):
        a, b = max(tv[k - 1], t0), min(tv[k], t1)
        if b <= a:
            continue
        ia = at(tv, iv, a) if a != tv[k - 1] else iv[k - 1]
        ib = at(tv, iv, b) if b != tv[k] else iv[k]
        e += -(ia + ib) / 2 * (b - a)
    return e * vdd


def main(argv):
    a = bench_args(argv, {'--out': None, '--pex': None, '--result': None}, ['--out'])
    if a is None:
        print(__doc__)
        return 2
    macro, cname, opts = a
    outdir = os.path.abspath(opts['--out'])
    os.makedirs(outdir, exist_ok=True)
    result = os.path.abspath(opts['--result'] or os.path.join(outdir, 'result.txt'))
    mdir = macro_dir(macro)
    pex = os.path.abspath(opts['--pex'] or os.path.join(mdir, macro + '.pex.spice'))
    t0 = time.time()
    rows = []
    try:
        c = spec.corner(cname)
        vdd = float(c['vdd'])
        if not os.path.isfile(pex):
            raise RuntimeError('no extraction %s' % os.path.relpath(pex, ROOT))
        net, ports, tree = split_tree(open(pex).read(), macro, os.path.join(outdir, macro + '_tree_supply.pex.spice'))
        nb = sum(1 for p in ports if p.startswith('D['))
        conn = {'CLK': 'clk', 'VPWR': 'vpwr', 'VPWRT': 'vpwrt', 'VGND': 'vgnd'}
        conn.update({'D[%d]' % i: 'd%d' % i for i in range(nb)})
        conn.update({'Q[%d]' % i: 'q%d' % i for i in range(nb)})
        if set(ports) != set(conn):
            raise RuntimeError('ports of %s: %s' % (macro, ' '.join(sorted(set(ports) ^ set(conn)))))
        clk, d, secs, ncyc = stimulus(nb)
        tstop = ncyc * TP
        load = spec.num('block_sdc', 'load') * 1e-12
        v = '%.4f' % vdd
        deck = ['* macro_power.py: %s %s' % (macro, cname), '.lib "%s" %s' % (spec.models(c['models'], outdir), c['models']),
                '.temp %s' % c['temp'], '.options klu', '.include "%s"' % net,
                'VPWR vpwr 0 %s' % v, 'VPWRT vpwrt 0 %s' % v, 'VGND vgnd 0 0',
                'VCK vck 0 %s' % v, 'VCK0 vck0 0 %s' % v, 'VDS vds 0 %s' % v, 'VDS0 vds0 0 %s' % v,
                '* ideal ramps, inverted (the drivers invert them back)',
                'VCLKI clki 0 ' + pwl(wave([(t, 1 - x) for t, x in clk], vdd, TEDGE)),
                inv('CK', 'clki', 'clk', 'vck', FB.CLKDRV), inv('CK0', 'clki', 'clk0', 'vck0', FB.CLKDRV)]
        for b in range(nb):
            deck.append('VDI%d di%d 0 %s' % (b, b, pwl(wave([(t, 1 - x) for t, x in d[b]], vdd, TEDGE))))
            deck.append(inv('D%d' % b, 'di%d' % b, 'd%d' % b, 'vds', FB.DATDRV))
            deck.append(inv('DT%d' % b, 'di%d' % b, 'dtw%d' % b, 'vds0', FB.DATDRV))   # its unloaded twin
        inst = [conn[p] for p in ports] + [macro]
        deck.append('XDUT ' + '\n+ '.join(' '.join(inst[k:k + 12]) for k in range(0, len(inst), 12)))
        deck += ['CQ%d q%d 0 %g' % (i, i, load) for i in range(nb)]
        deck.append('.save v(clk) ' + ' '.join('v(d%d) v(q%d)' % (i, i) for i in range(nb)) +
                    ' i(vpwr) i(vpwrt) i(vck) i(vck0) i(vds) i(vds0)')
        deck.append('.end')
        dk = os.path.join(outdir, 'macro_power.sp')
        open(dk, 'w').write('\n'.join(deck) + '\n')
        open(os.path.join(outdir, '.spiceinit'), 'w').write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
        os.chdir(outdir)
        log = open(os.path.join(outdir, 'ngspice.log'), 'w')
        ng = Ngspice(log)
        c0 = time.process_time()
        ng.cmd('source ' + dk)
        cload = time.process_time() - c0

        def tran(tstop, tmax):
            r = ng.cmd('tran 1p %.9g 0 %.6g' % (tstop, tmax))
            bad = [x for x in r if 'rror' in x or 'too small' in x or 'singular' in x]
            if bad:
                ng.cmd('destroy all')
                r = ng.cmd('tran 1p %.9g 0 %.6g uic' % (tstop, tmax))
                bad = [x for x in r if 'rror' in x or 'too small' in x or 'singular' in x]
            if bad:
                raise RuntimeError('ngspice: ' + ' | '.join(bad)[:300])
            tv = ng.vec('time')
            if tv[-1] < float('%.9g' % tstop) * (1 - 1e-6):
                raise RuntimeError('ngspice stopped at %g s of %g' % (tv[-1], tstop))
            return tv
        # ---------------------------------------------------------------- power run
        c1 = time.process_time()
        tv = tran(tstop, TMAX)
        cpow = time.process_time() - c1
        I = {n: ng.vec('%s#branch' % n) for n in ('vpwr', 'vpwrt', 'vck', 'vck0', 'vds', 'vds0')}
        hi, lo = spec.num('limits', 'sim', 'logic_hi') * vdd, spec.num('limits', 'sim', 'logic_lo') * vdd
        fails, res = [], {}
        qv = [ng.vec('q%d' % b) for b in range(nb)]
        dv = [ng.vec('d%d' % b) for b in range(nb)]
        npts = len(tv)
        for n, k0, m in secs:
            ta, tb = k0 * TP, (k0 + m) * TP
            bad = 0
            for j in range(m):
                te = (k0 + j) * TP + TP / 2                  # the rising edge of the cycle
                for b in range(nb):
                    want = at(tv, dv[b], te) > vdd / 2
                    # Q just before the next rising edge (the macro's clock-to-Q, two buffer
                    # levels and the flip-flop, is longer than ff_bench's high phase check allows)
                    q = at(tv, qv[b], te + 0.95 * TP)
                    bad += not ((q > hi) if want else (q < lo))
            if bad:
                fails.append('activity %g %%: Q wrong in %d (cycle, bit)' % (100.0 / n, bad))
            e = {s: energy(tv, I[s], vdd, ta, tb) / m for s in I}
            tree_e, ff_e = e['vpwrt'], e['vpwr']
            clk_e = e['vck'] - e['vck0']
            data_e = e['vds'] - e['vds0']
            tot = tree_e + ff_e + clk_e + data_e
            a = '%g' % (100.0 / n)
            res[a] = dict(tree=tree_e, ff=ff_e, clk=clk_e, data=data_e, tot=tot)
            rows.append('activity %5s %%: clock tree %.3f pJ (%.1f uW), flip-flops %.3f pJ (%.1f uW), data %.3f pJ '
                        '(%.1f uW), CLK pin %.4f pJ (%.2f uW); total %.3f pJ per cycle, %.1f uW at %g MHz (%d cycles)' % (
                            a, tree_e * 1e12, tree_e / TP * 1e6, ff_e * 1e12, ff_e / TP * 1e6, data_e * 1e12,
                            data_e / TP * 1e6, clk_e * 1e12, clk_e / TP * 1e6, tot * 1e12, tot / TP * 1e6,
                            1e-6 / TP, m))
        # ---------------------------------------------------------------- leakage run
        H = LEAK_HOLD
        lclk = [(0.0, 0), (TP / 2, 1), (TP, 0), (TP + H, 1), (TP + H + TP / 2, 0)]
        ld = [(0.0, 1), (TP + H / 2, 0)]
        ng.cmd('alter @vclki[pwl] = [ %s ]' % ' '.join('%.12g %.6g' % p for p in wave([(t, 1 - x) for t, x in lclk], vdd, TEDGE)))
        dpts = ' '.join('%.12g %.6g' % p for p in wave([(t, 1 - x) for t, x in ld], vdd, TEDGE))
        for b in range(nb):
            ng.cmd('alter @vdi%d[pwl] = [ %s ]' % (b, dpts))
        ng.cmd('destroy all')
        # Gear integration: the trapezoidal rule's undamped ringing of the supply current
        # (about 10 uA either way from step to step over the hold) would swamp a mean of nA
        ng.cmd('option method=gear reltol=%g' % LEAK_RELTOL)
        lstop = TP + 2 * H
        c2 = time.process_time()
        tl = tran(lstop, H / 100)
        cleak = time.process_time() - c2
        il = [a + b for a, b in zip(ng.vec('vpwr#branch'), ng.vec('vpwrt#branch'))]
        itree = ng.vec('vpwrt#branch')
        leak = {}
        for name, tend, want in (('Q=1', TP + H, 1), ('Q=0', TP + 2 * H, 0)):
            # every Q held at the captured value at the end of the hold
            for b in range(nb):
                q = at(tl, ng.vec('q%d' % b), tend)
                if (q <= hi) if want else (q >= lo):
                    fails.append('leakage run: Q[%d] = %.2f V at the end of the %s hold' % (b, q, name))
                    break
            ta = tend - H / 10
            leak[name] = (energy(tl, il, vdd, ta, tend) / (H / 10), energy(tl, itree, vdd, ta, tend) / (H / 10))
        lmean = (leak['Q=1'][0] + leak['Q=0'][0]) / 2
        rows.append('leakage (CLK low, %g us after the capture, mean over its last tenth): all Q=1 %.2f nW '
                    '(tree %.2f nW), all Q=0 %.2f nW (tree %.2f nW), mean %.2f nW' % (
                        H * 1e6, leak['Q=1'][0] * 1e9, leak['Q=1'][1] * 1e9, leak['Q=0'][0] * 1e9,
                        leak['Q=0'][1] * 1e9, lmean * 1e9))
        log.close()
        keys = ['%s_%s %.6g' % (k, a, res[a][k] * 1e12) for a in res for k in ('tree', 'ff', 'data', 'clk', 'tot')]
        keys += ['leak_q1_nW %.6g' % (leak['Q=1'][0] * 1e9), 'leak_q0_nW %.6g' % (leak['Q=0'][0] * 1e9),
                 'leak_nW %.6g' % (lmean * 1e9)]
        head = '%s %s %s: clock tree (%s on VPWRT) %.1f uW, flip-flops %.1f-%.1f uW, total %.1f uW at 100 %% and ' \
               '%.1f uW at 12.5 %% data activity (%g MHz), leakage %.1f nW; %d points, ngspice %.0f s CPU ' \
               '(power %.0f s for %.0f ns, leakage %.0f s, models and deck %.0f s), %.0f s wall' % (
                   'FAIL' if fails else 'PASS', macro, cname, ' '.join(tree), res['100']['tree'] / TP * 1e6,
                   min(r['ff'] for r in res.values()) / TP * 1e6, max(r['ff'] for r in res.values()) / TP * 1e6,
                   res['100']['tot'] / TP * 1e6, res['12.5']['tot'] / TP * 1e6, 1e-6 / TP, lmean * 1e9, npts,
                   cpow + cleak + cload, cpow, tstop * 1e9, cleak, cload, time.time() - t0)
        if fails:
            head += ': ' + '; '.join(fails[:3])
        lines = [head] + rows + ['# ' + k for k in keys] + [
            '# the tree supply: %s (VPWR and VPB of %s moved to VPWRT in %s)' % (
                ', '.join(tree), ', '.join(tree), os.path.basename(net))]
    except Exception as e:                          # noqa: BLE001  a bench that does not run is a FAIL
        head = 'FAIL %s %s: %s' % (macro, cname, str(e).replace('\n', ' | '))
        lines = [head]
    write(result, lines)
    print(head)
    return 0 if head.startswith('PASS') else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
