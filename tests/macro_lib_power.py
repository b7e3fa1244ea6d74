#!/usr/bin/env python3
"""The macro Liberty's clock power and leakage against the power bench (issue 14).

    macro_lib_power.py RESULT POWER LIB

POWER  tests/benches/macro_power.py's result at a corner (its '# key value' lines)
LIB    the macro's Liberty of the same corner (us::liberty, from us/char_macro.tcl's tree
       transient and the cells' leakage): a deck and a method of its own, so the bench is an
       independent measurement of the two entries

Judged, each within limits liberty tol (a fraction of the bench's value):
  clock energy per cycle   every entry of CLK's internal_power rise_power + fall_power (one per
                           CLK transition of its index) against the bench's clock-only energy per
                           cycle of the tree and the flip-flops, E0 = 2 E(12.5 %) - E(25 %): the
                           bench's energy is linear in the data activity (each toggling bit adds
                           its own), so its value at no activity is the line through those two
  leakage                  cell_leakage_power against the bench's mean over all Q = 1 and all Q = 0
The judgement proves it can fail: the Liberty's clock power halved, and each figure set one
step (0.005) past the tolerance on either side of the bench's value, must fail; one step inside
must pass.  First line of RESULT: PASS or FAIL; exit 1 on FAIL.
"""
import os, re, sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
import spec                                         # noqa: E402  the library's spec

STEP = 0.005      # the failing cases' step past the tolerance (a fraction, as the re-simulation's)


def bench_figures(path):
    d = {}
    for ln in open(path):
        m = re.match(r'#\s+(\S+)\s+([-+0-9.eE]+)\s*$', ln)
        if m:
            d[m.group(1)] = float(m.group(2))
    for k in ('tree_12.5', 'ff_12.5', 'tree_25', 'ff_25', 'leak_nW'):
        if k not in d:
            raise RuntimeError('%s: no %s' % (path, k))
    e12, e25 = d['tree_12.5'] + d['ff_12.5'], d['tree_25'] + d['ff_25']
    return 2 * e12 - e25, d['leak_nW']


def lib_figures(path):
    """CLK's rise_power + fall_power entries (pJ) and cell_leakage_power (nW)"""
    txt = open(path).read()
    k = txt.find('pin ("CLK")')
    if k < 0:
        raise RuntimeError('%s: no pin CLK' % path)
    clk = txt[k:txt.find('bus (', k)]
    vals = {}
    for t in ('rise_power', 'fall_power'):
        m = re.search(t + r'\s*\([^)]*\)\s*\{[^}]*?values\s*\(\s*"([^"]*)"', clk, re.S)
        if not m:
            raise RuntimeError('%s: no CLK %s' % (path, t))
        vals[t] = [float(x) for x in m.group(1).split(',')]
    if len(vals['rise_power']) != len(vals['fall_power']):
        raise RuntimeError('%s: CLK rise and fall power of different lengths' % path)
    m = re.search(r'\bcell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;', txt)
    if not m:
        raise RuntimeError('%s: no cell_leakage_power' % path)
    return [r + f for r, f in zip(vals['rise_power'], vals['fall_power'])], float(m.group(1))


def judge(clk, leak, e0, lk, tol):
    """[(ok, text)] of every judged figure"""
    out = []
    for i, e in enumerate(clk):
        err = (e - e0) / e0
        out.append((abs(err) <= tol, 'CLK energy per cycle, transition %d: lib %.4f bench %.4f pJ (%+.2f %%)'
                    % (i, e, e0, 100 * err)))
    err = (leak - lk) / lk
    out.append((abs(err) <= tol, 'leakage: lib %.2f bench %.2f nW (%+.2f %%)' % (leak, lk, 100 * err)))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    result, power, lib = argv
    try:
        tol = spec.num('limits', 'liberty', 'tol')
        e0, lk = bench_figures(power)
        clk, leak = lib_figures(lib)
        rows = judge(clk, leak, e0, lk, tol)
        bad = [t for ok, t in rows if not ok]
        # the failing cases: the judgement on damaged figures
        cases = [('CLK power halved', [e / 2 for e in clk], leak, False)]
        for f, name, want in ((1 + tol + STEP, 'one step above', False), (1 - tol - STEP, 'one step below', False),
                              (1 + tol - STEP, 'one step inside', True)):
            cases.append(('clock energy %s (%.3f x bench)' % (name, f), [e0 * f] * len(clk), lk, want))
            cases.append(('leakage %s (%.3f x bench)' % (name, f), [e0] * len(clk), lk * f, want))
        wrong = ['the judgement %s on %s' % ('fails' if want else 'passes', n)
                 for n, c, l, want in cases if all(ok for ok, _ in judge(c, l, e0, lk, tol)) != want]
    except (OSError, RuntimeError, KeyError, ValueError) as e:
        open(result, 'w').write('FAIL %s\n' % e)
        print('FAIL %s' % e)
        return 1
    if bad or wrong:
        head = 'FAIL macro clock power and leakage vs the power bench: %s' % '; '.join(bad + wrong)
    else:
        head = ('PASS macro clock power and leakage vs the power bench (%s): %d values within %g %%; '
                'damaged figures caught: %s' % (os.path.basename(lib), len(rows), 100 * tol,
                                                 ', '.join(n for n, _, _, want in cases if not want)))
    open(result, 'w').write('\n'.join([head] + ['%s %s' % ('ok  ' if ok else 'FAIL', t) for ok, t in rows]) + '\n')
    print(head)
    return 0 if head.startswith('PASS') else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
