#!/usr/bin/env python3
"""The per-rule time table's own check (tests/rule_times.py):

    python3 tests/rule_times_check.py RESULT

A rule of two recipe lines (start 100 s, 5 s; start 110 s, 2 s) must come out as 12 s of wall
(its first line's start to its last line's end) and the sum of their CPU, whichever order the
lines stand in the file (a min or max taken the wrong way round changes it); a line that started
before the run is left out; a garbled line and a missing file must fail.  First line of RESULT:
PASS or FAIL and why.
"""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
B = '/nonexistent-build'


def run(lines, tmp, name):
    tsv = os.path.join(tmp, name + '.tsv')
    out = os.path.join(tmp, name + '.txt')
    if lines is not None:
        open(tsv, 'w').write(''.join(l + '\n' for l in lines))
    r = subprocess.run([sys.executable, os.path.join(HERE, 'rule_times.py'), tsv, '50', B, out],
                       capture_output=True, text=True)
    return r.returncode, (open(out).read() if r.returncode == 0 and os.path.exists(out) else r.stderr)


def rule_row(report, rule):
    for ln in report.splitlines():
        f = ln.split()
        if rule in f:
            i = f.index(rule)
            return float(f[i + 1]), float(f[i + 2])
    return None


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    tmp = tempfile.mkdtemp()
    a = '%s/cells/x/.done\t100.000\t5.000\t20.000\t1.000\t0' % B
    b = '%s/cells/x/.done\t110.000\t2.000\t3.000\t0.500\t0' % B
    old = '%s/cells/y/.done\t10.000\t90.000\t90.000\t0.000\t0' % B   # before the run's start (50)
    bad = []
    rows = []
    for name, lines in (('ab', [a, b, old]), ('ba', [old, b, a])):
        rc, rep = run(lines, tmp, name)
        row = rule_row(rep, 'cells/x/.done') if rc == 0 else None
        if row is None:
            bad.append('%s: no row for cells/x/.done (%s)' % (name, rep.strip()[-120:]))
            continue
        rows.append(row)
        if abs(row[0] - 12.0) > 1e-6 or abs(row[1] - 24.5) > 1e-6:
            bad.append('%s: wall %.1f CPU %.1f, not 12.0 and 24.5' % (name, row[0], row[1]))
        if 'cells/y/.done' in rep:
            bad.append('%s: a line from before the run is counted' % name)
    rc, rep = run([a, 'garbled line'], tmp, 'garbled')
    if rc == 0 or 'garbled' not in rep:
        bad.append('a garbled line did not fail naming it')
    rc, rep = run(None, tmp, 'missing')
    if rc == 0:
        bad.append('a missing times file did not fail')
    line = ('PASS rule times: a rule of two lines is 12.0 s wall and 24.5 s CPU in both orders, a line from '
            'before the run left out, a garbled line and a missing file fail') if not bad else 'FAIL rule times: ' + '; '.join(bad)
    open(argv[1], 'w').write(line + '\n')
    print(line)
    return 0 if not bad else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
