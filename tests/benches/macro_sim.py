#!/usr/bin/env python3
"""Functional bench of a regbank macro's extraction with parasitic capacitance.

    python3 tests/benches/macro_sim.py NAME CORNER --out DIR [--netlist F] [--verilog F]
                                       [--damage swapq[:A,B] | tied[:K]]

NAME     macro (build/macros/NAME/NAME.pex.spice and NAME.v, or under $US_OUT, unless --netlist / --verilog)
CORNER   a corner of the spec (model section, supply, temperature)
DIR      this run's own folder (deck, .spiceinit, logs, the Verilog testbench, report.txt)

The D bus is driven through the spec's sequences (limits macro sim_patterns, in that order)
at the period limits macro sim_period (ns).  The sequences (B bits, R rows, i = column x R + row):
  zeros, ones    every D 0, every D 1
  checker        D[i] = i mod 2; checker_inv its complement
  addr           for each bit k of the index (k = 0 .. log2 B - 1): D[i] = bit k of i, then its
                 complement.  Any two bits differ in some cycle, each way round: a swapped, tied
                 or crossed pair of bits fails (k = 0 is checker, checker_inv)
  walk1          a single 1 on D[0], D[1], ... D[B-1] (B cycles)
  walk1_cols     a single 1 in every column, walking up its rows, each column one row ahead of
                 its left neighbour (R cycles): every bit captures a 1 while its neighbours in
                 the column and in the row hold 0, as in walk1
Cycle k
starts with the rising CLK edge that captures vector k; CLK falls at half period and D moves
to the next vector at three quarters, so D is a quarter period away from both clock edges.
A cycle before the first edge lets the circuit settle from its operating point; Q is unknown
there and not checked.  The reference is the macro's own Verilog model, run by iverilog/vvp on
the same vectors and clock (with its specify block's delays, -gspecify, where the model has
one; it is sampled just before each next edge).  Every Q is checked over every cycle from `limits ff settle` x
period after the edge to the next edge: a 1 above logic_hi x VDD, a 0 below logic_lo x VDD
(limits sim).

--damage runs the same bench on a copy of the netlist with the nets of Q[A] and Q[B] exchanged
inside the top cell, as if the two pins' labels were swapped (swapq; default the two middle
bits, which sit in different columns), or with the net of D[K+1] merged into D[K] (tied,
default K = B/2-1); the first line is then PASS when the bench fails on the damaged bits only,
FAIL otherwise.

First line on stdout (and of DIR/report.txt): PASS or FAIL and the reason; exit 1 on FAIL.
"""
import os, re, subprocess, sys, time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec                                         # noqa: E402  the library's spec
from ff_func import Ngspice, at, wave               # noqa: E402  libngspice binding, interpolation, ramps

SLEW = 0.1e-9        # CLK and D transition time (s): a buffered on-chip edge, not an ideal step
PATTERNS = ('zeros', 'ones', 'checker', 'checker_inv', 'addr', 'walk1', 'walk1_cols')


def subckt_ports(text, name):
    """ports of `.subckt name` (continuation lines joined), and the line span it occupies"""
    lines = text.split('\n')
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == '.subckt' and f[1] == name:
            j = i + 1
            while j < len(lines) and lines[j].startswith('+'):
                f += lines[j][1:].split()
                j += 1
            return f[2:], (i, j)
    raise RuntimeError('no .subckt %s in the netlist' % name)


def bus(ports, stem):
    """indices of stem[i] ports, checked to be 0..n-1"""
    idx = sorted(int(m.group(1)) for p in ports for m in [re.fullmatch(re.escape(stem) + r'\[(\d+)\]', p)] if m)
    if idx != list(range(len(idx))):
        raise RuntimeError('%s bus on the .subckt line is not %s[0..n-1]: %s' % (stem, stem, idx))
    return len(idx)


def damage(text, name, kind, nbits, outdir):
    """a damaged copy of the netlist; returns (path, description, the bits concerned)"""
    _, (i, j) = subckt_ports(text, name)
    lines = text.split('\n')
    end = next(n for n in range(j, len(lines)) if lines[n].lower().startswith('.ends'))
    what, arg = (kind.split(':', 1) + [''])[:2]

    def rename(m):
        """nets renamed inside the top cell (its .subckt line kept); capacitors whose two
        ends became one net are dropped"""
        for n in range(j, end):
            f = [m.get(x, x) for x in lines[n].split()]
            if f and f[0][:1] in 'Cc' and len(f) >= 3 and f[1] == f[2]:
                f = ['*'] + f
            lines[n] = ' '.join(f)
    if what == 'swapq':
        # the nets behind the two pins exchanged: the pin named Q[a] now carries bit b's flop.
        # (Swapping the names on the .subckt line alone only reorders ports, which the bench,
        # connecting ports by name, would not see.)
        a, b = [int(x) for x in arg.split(',')] if arg else (nbits // 2 - 1, nbits // 2)
        if a == b or not (0 <= a < nbits and 0 <= b < nbits):
            raise RuntimeError('swapq:%d,%d: need two different bits of 0..%d' % (a, b, nbits - 1))
        rename({'Q[%d]' % a: 'Q[%d]' % b, 'Q[%d]' % b: 'Q[%d]' % a})
        desc, bits = 'nets of Q[%d] and Q[%d] swapped inside the top cell' % (a, b), {a, b}
    elif what == 'tied':
        k = int(arg) if arg else nbits // 2 - 1
        if not 0 <= k < nbits - 1:
            raise RuntimeError('tied:%d: K must be in 0..%d' % (k, nbits - 2))
        rename({'D[%d]' % (k + 1): 'D[%d]' % k})
        desc, bits = 'D[%d] tied to D[%d] inside the top cell' % (k + 1, k), {k, k + 1}
    else:
        raise RuntimeError("unknown damage '%s' (swapq[:A,B] or tied[:K])" % kind)
    path = os.path.join(outdir, '%s_damaged.pex.spice' % name)
    open(path, 'w').write('\n'.join(lines))
    return path, desc, bits


def vectors(names, nbits, rows):
    """[(pattern name, D vector as a list of bits, D[0] first)]; rows: the macro's rows (D[i] is
    in column i // rows, row i % rows)"""
    out = []
    for p in names:
        if p == 'zeros':
            out.append((p, [0] * nbits))
        elif p == 'ones':
            out.append((p, [1] * nbits))
        elif p == 'checker':                       # D[0..] = 0101...
            out.append((p, [i % 2 for i in range(nbits)]))
        elif p == 'checker_inv':                   # D[0..] = 1010...
            out.append((p, [1 - i % 2 for i in range(nbits)]))
        elif p == 'addr':                          # bit k of the index, then its complement
            for k in range(max(1, (nbits - 1).bit_length())):
                v = [(i >> k) & 1 for i in range(nbits)]
                out += [(p, v), (p, [1 - b for b in v])]
        elif p == 'walk1':                         # a single 1 on D[0], D[1], ... D[B-1]
            out += [(p, [int(i == j) for i in range(nbits)]) for j in range(nbits)]
        elif p == 'walk1_cols':                    # cycle j: column c's 1 on row (j + c) mod rows
            if rows < 1 or nbits % rows:
                raise RuntimeError('walk1_cols: %d bits do not fill %d rows' % (nbits, rows))
            out += [(p, [int(i % rows == (j + i // rows) % rows) for i in range(nbits)]) for j in range(rows)]
        else:
            raise RuntimeError("unknown pattern '%s' in the spec's limits macro sim_patterns (known: %s)"
                               % (p, ' '.join(PATTERNS)))
    return out


class Timing:
    """Times (s) of the bench, shared by the deck and the Verilog testbench."""
    def __init__(self, period, n):
        self.T, self.n = period, n
        self.edges = [(k + 1) * period for k in range(n)]       # a settling cycle before edge 0
        self.tstop = self.edges[-1] + period

    def d_change(self, k):      # vector k (k >= 1) goes onto D three quarters into cycle k-1
        return self.edges[k] - self.T / 4

    def window(self, k, settle):
        end = self.edges[k + 1] if k + 1 < self.n else self.tstop
        return self.edges[k] + settle * self.T, end


def levels_pwl(changes, vdd):
    """changes [(t, 0/1)] with the initial level at t=0 -> PWL text with SLEW ramps"""
    rows = ['%.6g %.6g' % p for p in wave(changes, vdd, SLEW)]
    return 'pwl(' + '\n+ '.join(' '.join(rows[i:i + 4]) for i in range(0, len(rows), 4)) + ')'


def reference(name, verilog, vecs, tm, outdir):
    """Q of the Verilog model after every edge (list of bit lists, D[0] first): a generated
    testbench applies the same vectors on the same clock and prints Q just before each next
    edge (before edge 0 too, as -1, where Q is unknown and not used)"""
    nb = len(vecs[0][1])
    def lit(v):
        return "%d'b%s" % (nb, ''.join(str(b) for b in reversed(v)))
    ev = [(0.0, 'D = %s;' % lit(vecs[0][1]))]
    for k in range(len(vecs)):
        ev.append((tm.edges[k], 'CLK = 1;'))
        ev.append((tm.edges[k] + tm.T / 2, 'CLK = 0;'))
        if k:
            ev.append((tm.d_change(k), 'D = %s;' % lit(vecs[k][1])))
    # sample the window's end (1 ps before the next edge; the settling cycle before edge 0 too)
    ends = [tm.edges[0]] + [tm.window(k, 0)[1] for k in range(len(vecs))]
    for k, t in enumerate(ends):
        ev.append((t - 1e-12, '$display("Q %d %%b", Q);' % (k - 1)))
    ev.sort(key=lambda e: e[0])
    body, now = [], 0
    for t, s in ev:
        ps = int(round(t * 1e12))
        body.append('    #%d %s' % (ps - now, s) if ps > now else '    %s' % s)
        now = ps
    tb = os.path.join(outdir, 'tb_ref.v')
    open(tb, 'w').write('\n'.join([
        '// generated by tests/benches/macro_sim.py: the stimulus of the SPICE deck on the Verilog model',
        '`timescale 1ps / 1ps',
        'module tb_ref;',
        '  reg CLK = 0;',
        '  reg [%d:0] D;' % (nb - 1),
        '  wire [%d:0] Q;' % (nb - 1),
        '  %s dut (.CLK(CLK), .D(D), .Q(Q));' % name,
        '  initial begin'] + body + ['    $finish;', '  end', 'endmodule', '']))
    vvp = os.path.join(outdir, 'tb_ref.vvp')
    for cmd in (['iverilog', '-g2012', '-gspecify', '-o', vvp, '-s', 'tb_ref', tb, verilog], ['vvp', '-n', vvp]):
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode:
            raise RuntimeError('Verilog model: %s failed: %s' % (cmd[0], (r.stderr or r.stdout).strip()[-300:]))
    out = r.stdout
    qs = {}
    for ln in out.splitlines():
        f = ln.split()
        if len(f) == 3 and f[0] == 'Q':
            qs[int(f[1])] = f[2]
    ref = []
    for k in range(len(vecs)):
        s = qs.get(k)
        if s is None or len(s) != nb or set(s) - set('01'):
            raise RuntimeError('Verilog model: Q after edge %d is %s (not 0/1)' % (k, s))
        ref.append([int(c) for c in reversed(s)])
    return ref


def deck(name, netlist, ports, nbits, vecs, tm, corner, outdir):
    vdd = float(corner['vdd'])
    conn = {'CLK': 'clk', 'VPWR': 'vpwr', 'VGND': 'vgnd'}
    conn.update({'D[%d]' % i: 'd%d' % i for i in range(nbits)})
    conn.update({'Q[%d]' % i: 'q%d' % i for i in range(nbits)})
    missing = [p for p in ports if p not in conn]
    if missing or set(conn) - set(ports):
        raise RuntimeError('ports of %s: unexpected %s, missing %s' % (
            name, ' '.join(missing) or '-', ' '.join(sorted(set(conn) - set(ports))) or '-'))
    inst = [conn[p] for p in ports]
    clk = [(0.0, 0)]
    for e in tm.edges:
        clk += [(e, 1), (e + tm.T / 2, 0)]
    load = spec.num('block_sdc', 'load') * 1e-12       # the block's output load (pF) on every Q
    out = ['* regbank bench: %s corner %s (generated by tests/benches/macro_sim.py)' % (name, corner['models']),
           '.lib "%s" %s' % (spec.models(corner['models'], outdir), corner['models']),
           '.temp %s' % corner['temp'],
           # KLU: about a third faster than the default sparse solver on the 16-bit macro
           '.options klu',
           '.include "%s"' % netlist,
           'VPWR vpwr 0 %.3f' % vdd,
           'VGND vgnd 0 0',
           'VCLK clk 0 ' + levels_pwl(clk, vdd)]
    for i in range(nbits):
        ch = [(0.0, vecs[0][1][i])] + [(tm.d_change(k), vecs[k][1][i]) for k in range(1, len(vecs))]
        out.append('VD%d d%d 0 %s' % (i, i, levels_pwl(ch, vdd)))
    inst.append(name)
    out.append('XDUT ' + '\n+ '.join(' '.join(inst[k:k + 12]) for k in range(0, len(inst), 12)))
    out += ['CQ%d q%d 0 %g' % (i, i, load) for i in range(nbits)]
    # only what is judged is kept (the macro has thousands of internal nodes)
    out.append('.save ' + ' '.join('v(q%d)' % i for i in range(nbits)))
    out.append('.end')
    path = os.path.join(outdir, '%s.sp' % name)
    open(path, 'w').write('\n'.join(out) + '\n')
    return path


def simulate(deckpath, tm, nbits, outdir):
    # num_threads=1: OpenMP's two spinning threads per run slow every bench under make -j
    open(os.path.join(outdir, '.spiceinit'), 'w').write('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
    os.chdir(outdir)                                  # .spiceinit is read from the working directory
    log = open(os.path.join(outdir, 'ngspice.log'), 'w')
    ng = Ngspice(log)
    ng.cmd('source ' + deckpath)
    # steps no longer than 1/40 period between edges: Q is judged on the raw time points
    tran = 'tran 10p %g 0 %g' % (tm.tstop, tm.T / 40)
    def bad(r):
        return [x for x in r if 'rror' in x or 'too small' in x or 'singular' in x]
    r = ng.cmd(tran)
    if bad(r):
        # no DC operating point: start from all nodes at 0 V; the settling cycle and the
        # first vectors write every flop before it is judged
        ng.cmd('destroy all')
        r = ng.cmd(tran + ' uic')
    if bad(r):
        raise RuntimeError('ngspice: ' + ' | '.join(bad(r))[:300])
    tv = ng.vec('time')
    if not tv or tv[-1] < tm.tstop * (1 - 1e-6):
        raise RuntimeError('ngspice stopped at %g s of %g' % (tv[-1] if tv else 0, tm.tstop))
    log.close()
    return tv, [ng.vec('q%d' % i) for i in range(nbits)]


def judge(tv, qs, ref, vecs, tm, vdd, settle):
    """Q of every bit over every cycle's window against the reference; also the slowest Q
    edge (VDD/2 crossing after the CLK source's midpoint) among the bits that toggle"""
    hi, lo = spec.num('limits', 'sim', 'logic_hi') * vdd, spec.num('limits', 'sim', 'logic_lo') * vdd
    j = dict(fails=[], rows=[], hi=hi, lo=lo, worst1=(None, ''), worst0=(None, ''), slow=(None, ''))
    i0 = ie = 0
    for k, (pat, d) in enumerate(vecs):
        ta, tb = tm.window(k, settle)
        if ta >= tb:
            raise RuntimeError('limits ff settle = %g leaves no window to check Q in' % settle)
        while ie < len(tv) and tv[ie] < tm.edges[k]:
            ie += 1
        while i0 < len(tv) and tv[i0] <= ta:
            i0 += 1
        i1 = i0
        while i1 < len(tv) and tv[i1] < tb:
            i1 += 1
        bad = []
        for b, q in enumerate(qs):
            seg = [at(tv, q, ta)] + q[i0:i1] + [at(tv, q, tb)]
            where = '%s cycle %d Q[%d]' % (pat, k + 1, b)
            e = ref[k][b]
            v = min(seg) if e else max(seg)
            w = j['worst1'] if e else j['worst0']
            if w[0] is None or (v < w[0] if e else v > w[0]):
                j['worst1' if e else 'worst0'] = (v, where)
            if (v <= hi) if e else (v >= lo):
                bad.append('Q[%d]=%.2f' % (b, v))
                j['fails'].append((k, pat, b, v, e))
            if k and e != ref[k - 1][b]:
                for i in range(max(ie, 1), i1):
                    if (q[i - 1] - vdd / 2) * (q[i] - vdd / 2) <= 0 and q[i] != q[i - 1]:
                        tx = tv[i - 1] + (vdd / 2 - q[i - 1]) * (tv[i] - tv[i - 1]) / (q[i] - q[i - 1])
                        dt = tx - tm.edges[k] - SLEW / 2
                        if j['slow'][0] is None or dt > j['slow'][0]:
                            j['slow'] = (dt, where)
                        break
        j['rows'].append('cycle %3d %-11s D=%s Q expected %s %s' % (
            k + 1, pat, ''.join(map(str, reversed(d))), ''.join(map(str, reversed(ref[k]))),
            'ok' if not bad else 'FAIL ' + ' '.join(bad)))
    return j


def bench_args(argv, opts, need):
    """the command line of a macro bench (this one's, macro_timing.py's, macro_power.py's):
    (MACRO, CORNER, options) with the --name value pairs of opts (their defaults as given), or
    None when MACRO CORNER or an option named in need is missing (the caller prints its usage)"""
    opts, args, it = dict(opts), [], iter(argv)
    for a in it:
        if a in opts:
            opts[a] = next(it, None)
        else:
            args.append(a)
    if len(args) != 2 or not all(opts[k] for k in need):
        return None
    return args[0], args[1], opts


def figure(mdir, name, key):
    """an integer figure of the built macro (its .figures file, us::macro's)"""
    path = os.path.join(mdir, name + '.figures')
    for ln in open(path):
        f = ln.split()
        if len(f) == 2 and f[0] == key:
            return int(f[1])
    raise RuntimeError('no %s in %s' % (key, path))


def macro_dir(name):
    """the built macro's folder (under $US_OUT, or build/)"""
    return os.path.join(os.environ.get('US_OUT') or os.path.join(ROOT, 'build'), 'macros', name)


def main(argv):
    a = bench_args(argv, {'--out': None, '--netlist': None, '--verilog': None, '--damage': None}, ['--out'])
    if a is None:
        print(__doc__)
        return 2
    name, cname, opts = a
    outdir = os.path.abspath(opts['--out'])
    os.makedirs(outdir, exist_ok=True)
    report = os.path.join(outdir, 'report.txt')
    mdir = macro_dir(name)
    netlist = os.path.abspath(opts['--netlist'] or os.path.join(mdir, name + '.pex.spice'))
    verilog = os.path.abspath(opts['--verilog'] or os.path.join(mdir, name + '.v'))
    dmg = opts['--damage']
    t0 = time.time()
    try:
        corner = spec.corner(cname)
        vdd = float(corner['vdd'])
        period = spec.num('limits', 'macro', 'sim_period') * 1e-9
        settle = spec.num('limits', 'ff', 'settle')
        if not 0 <= settle < 1:
            raise RuntimeError('limits ff settle = %g leaves no window to check Q in' % settle)
        text = open(netlist).read()
        ports, _ = subckt_ports(text, name)
        nbits = bus(ports, 'D')
        if bus(ports, 'Q') != nbits or nbits == 0:
            raise RuntimeError('%d D ports but %d Q ports' % (nbits, bus(ports, 'Q')))
        vecs = vectors(spec.split(spec.get('limits', 'macro', 'sim_patterns')), nbits, figure(mdir, name, 'rows'))
        if not vecs:
            raise RuntimeError('limits macro sim_patterns names no sequence')
        if dmg:
            netlist, ddesc, dbits = damage(text, name, dmg, nbits, outdir)
            ports, _ = subckt_ports(open(netlist).read(), name)
        tm = Timing(period, len(vecs))
        ref = reference(name, verilog, vecs, tm, outdir)
        dk = deck(name, netlist, ports, nbits, vecs, tm, corner, outdir)
        ts = time.time()
        tv, qs = simulate(dk, tm, nbits, outdir)
        tsim = time.time() - ts
        j = judge(tv, qs, ref, vecs, tm, vdd, settle)
    except Exception as e:                          # noqa: BLE001  any failure is a FAIL line
        why = e.args[0] if isinstance(e, KeyError) and e.args else str(e)
        line = 'FAIL %s %s: %s' % (name, cname, str(why).replace('\n', ' | '))
        open(report, 'w').write(line + '\n')
        print(line)
        return 1
    fails, hi, lo = j['fails'], j['hi'], j['lo']
    slow = 'slowest Q edge %.2f ns after CLK (%s)' % (j['slow'][0] * 1e9, j['slow'][1]) if j['slow'][0] is not None \
        else 'no Q edge seen'
    stats = 'period %g ns, Q judged from %.2f ns after the edge, %s; ngspice %.0f s (%d points), total %.0f s' % (
        period * 1e9, settle * period * 1e9, slow, tsim, len(tv), time.time() - t0)
    if fails:
        k, pat, b, v, e = fails[0]
        fbits = sorted({f[2] for f in fails})
        on = 'Q[%s]' % ','.join(map(str, fbits)) if len(fbits) <= 8 else '%d of %d Q' % (len(fbits), nbits)
        res = 'FAIL %s %s cycle %d Q[%d]=%.2f V expected %d (%s %.2f V); %d wrong (cycle, Q) on %s; %s' % (
            cname, pat, k + 1, b, v, e, '>' if e else '<', hi if e else lo, len(fails), on, stats)
    else:
        fbits = []
        (v1, w1), (v0, w0) = j['worst1'], j['worst0']
        res = 'PASS %s %d cycles x %d Q checked (%s), %s; worst 1 %s, worst 0 %s' % (
            cname, len(vecs), nbits, ' '.join(spec.split(spec.get('limits', 'macro', 'sim_patterns'))), stats,
            'none' if v1 is None else '%.3f V (%s, > %.2f)' % (v1, w1, hi),
            'none' if v0 is None else '%.3f V (%s, < %.2f)' % (v0, w0, lo))
    status = 1 if fails else 0
    if dmg:
        if not fails:
            line = 'FAIL damaged netlist (%s) not caught: %s' % (ddesc, res)
        elif not set(fbits) <= dbits:
            line = 'FAIL damaged netlist (%s): the bench blames other bits too: %s' % (ddesc, res)
        else:
            line = 'PASS damaged netlist (%s) caught: %s' % (ddesc, res)
        status = 0 if line.startswith('PASS') else 1
        res = line
    head = '%s %s: %d bits, %s, VDD %.2f V, %s C, Q load %g fF; D and Q below from bit %d down to 0' % (
        name, cname, nbits, os.path.relpath(netlist, ROOT), vdd, corner['temp'], spec.num('block_sdc', 'load') * 1e3,
        nbits - 1)
    open(report, 'w').write('\n'.join([res, head] + j['rows']) + '\n')
    print(res)
    return status


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
