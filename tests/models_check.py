#!/usr/bin/env python3
"""The model section every deck loads (us::spec::models in Tcl, spec.models in Python):

    python3 tests/models_check.py RESULT

For each corner of the spec: both readers write the same file, whose lines are the kit
library's `.lib <section>` .. `.endl <section>` lines, each .include made absolute and naming
a file that exists.  Refused by both, with a message naming it: a section the library lacks
(the made-up nocorner), and a section that calls another library (a damaged copy of the
library).  First line of RESULT: PASS or FAIL and why.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'tests'))
import spec                                         # noqa: E402


def tcl_models(section, outdir, lib=None):
    """us::spec::models in tclsh; (returncode, output)"""
    script = 'source %s\n' % os.path.join(ROOT, 'us', 'spec.tcl')
    if lib:
        script += 'proc us::spec::modellib {} { return {%s} }\n' % lib
    script += 'if {[catch {us::spec::models %s %s} r]} { puts $r; exit 1 }\nputs $r\n' % (section, outdir)
    r = subprocess.run(['tclsh'], input=script, capture_output=True, text=True)
    return r.returncode, (r.stdout + r.stderr).strip()


def kit_section(lib, section):
    lines, on = [], False
    for ln in open(lib).read().split('\n'):
        f = [x.lower() for x in ln.split()[:2]]
        on = on or f == ['.lib', section]
        if on:
            lines.append(ln)
        if on and f == ['.endl', section]:
            return lines
    return None


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    res, bad, ok = argv[1], [], 0
    tmp = tempfile.mkdtemp()
    lib = spec.modellib()
    for c in spec.corners():
        sec = spec.corner(c)['models']
        want = kit_section(lib, sec)
        if not want:
            bad.append('%s: no section %s in the kit library' % (c, sec))
            continue
        rc, tpath = tcl_models(sec, os.path.join(tmp, 'tcl'))
        try:
            ppath = spec.models(sec, os.path.join(tmp, 'py'))
        except Exception as e:                      # noqa: BLE001
            bad.append('%s: spec.models failed: %s' % (c, e))
            continue
        if rc or not os.path.isfile(tpath):
            bad.append('%s: us::spec::models failed: %s' % (c, tpath[-200:]))
            continue
        t, p = open(tpath).read(), open(ppath).read()
        if t != p:
            bad.append('%s: the Tcl and Python section files differ' % c)
            continue
        got = p.rstrip('\n').split('\n')[1:]       # after the header comment
        if len(got) != len(want):
            bad.append('%s: %d lines, the kit section has %d' % (c, len(got), len(want)))
            continue
        for g, w in zip(got, want):
            m = re.match(r'^\s*\.inc(lude)?\s+"?([^"\s]+)"?', w, re.I)
            if m:
                inc = os.path.join(os.path.dirname(lib), m.group(2))
                if g != '.include "%s"' % inc or not os.path.isfile(inc):
                    bad.append('%s: include %s copied as %s' % (c, m.group(2), g))
                    break
            elif g != w:
                bad.append('%s: line %r copied as %r' % (c, w, g))
                break
        else:
            ok += 1
    # refused: a section the library lacks, one that calls another library
    rc, out = tcl_models('nocorner', os.path.join(tmp, 'no'))
    try:
        spec.models('nocorner', os.path.join(tmp, 'no'))
        bad.append('nocorner accepted by spec.models')
    except RuntimeError as e:
        if 'nocorner' not in str(e):
            bad.append('nocorner refused without naming it: %s' % e)
    if not rc or 'nocorner' not in out:
        bad.append('nocorner accepted by us::spec::models (%s)' % out[-100:])
    dmg = os.path.join(tmp, 'dmg.lib.spice')
    sec = spec.corner(spec.corners()[0])['models']
    text = open(lib).read().replace('.lib %s\n' % sec, '.lib %s\n.lib "other.lib" %s\n' % (sec, sec), 1)
    open(dmg, 'w').write(text)
    rc, out = tcl_models(sec, os.path.join(tmp, 'dmg'), dmg)
    if not rc or 'calls another library' not in out:
        bad.append('a section calling another library accepted by us::spec::models (%s)' % out[-100:])
    old = spec.modellib
    spec.modellib = lambda: dmg
    try:
        spec.models(sec, os.path.join(tmp, 'dmgpy'))
        bad.append('a section calling another library accepted by spec.models')
    except RuntimeError as e:
        if 'calls another library' not in str(e):
            bad.append('the damaged library refused for another reason: %s' % e)
    finally:
        spec.modellib = old
    line = ('PASS model sections of %d corners: the kit\'s lines, includes absolute, Tcl and Python alike; '
            'nocorner and a section calling another library refused by both' % ok) if not bad else \
        'FAIL model sections: ' + '; '.join(bad)
    os.makedirs(os.path.dirname(os.path.abspath(res)), exist_ok=True)
    open(res, 'w').write(line + '\n')
    print(line)
    return 0 if not bad else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))
