#!/usr/bin/env python3
"""A KLayout script of the checks (written for `klayout -b -r SCRIPT -rd NAME=VALUE ...`) run in
Python with KLayout's standalone module instead of the KLayout application, whose start alone
costs about 3 s of CPU here (its Ruby and Python bindings), against 0.2 s for the module:

    $PYTHON_EXE scripts/kpy.py SCRIPT [-rd NAME=VALUE ...]

The script's `import pya` gets one module holding klayout.tl, .db, .rdb and .lay (what the
application's pya holds for these scripts); each -rd NAME=VALUE is a global variable of the
script, as with the application.  Exit status 1 when the script raises.
"""
import runpy
import sys
import types

import klayout.db
import klayout.lay
import klayout.rdb
import klayout.tl


def main(argv):
    if not argv or argv[0].startswith('-'):
        sys.exit(__doc__)
    script, rest, names = argv[0], argv[1:], {}
    while rest:
        if rest[0] != '-rd' or len(rest) < 2 or '=' not in rest[1]:
            sys.exit('kpy.py: expected -rd NAME=VALUE, got %s' % ' '.join(rest[:2]))
        k, v = rest[1].split('=', 1)
        names[k] = v
        rest = rest[2:]
    pya = types.ModuleType('pya')
    for m in (klayout.tl, klayout.db, klayout.rdb, klayout.lay):
        for k in dir(m):
            if not k.startswith('__'):
                setattr(pya, k, getattr(m, k))
    sys.modules['pya'] = pya
    sys.argv = [script]
    runpy.run_path(script, init_globals=names, run_name='__main__')


if __name__ == '__main__':
    main(sys.argv[1:])
