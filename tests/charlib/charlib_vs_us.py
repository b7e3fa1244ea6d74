#!/usr/bin/env python3
"""CharLib beside us::char, and our tt Liberty beside the kit's (issue 5).

Run through tests/charlib/run.sh (it makes the venv with CharLib).  Steps:

  1. for each cell of CELLS: read its index points from our tt Liberty,
     write a CharLib YAML config and a wrapper netlist into
     build/charlib/<cell>/, run CharLib on it (timed, simulations counted),
     then run our characterizer on the same cell and corner into a scratch
     folder build/charlib/us/<cell>/ (timed; build/char is not touched);
  2. compare CharLib's tables with ours (build/lib/..tt_025C_1v80.lib);
  3. our delays at three grid points beside the kit's sky130_fd_sc_hs cells;
  4. write reports/charlib_vs_us.txt.

  python3 charlib_vs_us.py                  # all of the above
  python3 charlib_vs_us.py --one <cell> <dir>   # internal: one CharLib run

Definitions that differ between CharLib (1.0.0) and us, and what is done:
  * input slew: CharLib drives a linear ramp whose 0-100 % time is the
    number it is given; ours (index_1) is the 20-80 % time.  CharLib is
    given index_1 / 0.6, so the ramps are identical; its Liberty then
    carries the 0-100 % numbers in index_1, and tables are compared by
    grid position.
  * thresholds: CharLib's logic_thresholds are set to ours (50 % delay,
    20-80 % transition).
  * body pins: CharLib knows only a vdd and a vss node and leaves every
    other port floating, so it is given a wrapper subcircuit that ties
    VPB to VPWR and VNB to VGND (as our benches do).
  * input capacitance: CharLib's is a small-signal AC figure with the input
    at 0 V; ours is the charge of a full input edge / VDD (Miller charge
    included).  Not the same quantity; the difference is shown as is.
  * PySpice: CharLib 1.0.0 reads .meas results from the analysis object,
    which only its own modified PySpice (not on PyPI) provides.  With the
    PyPI PySpice a small shim (install_meas_shim below) reads the values
    ngspice prints for each .meas and hands them to CharLib unchanged, and
    runs each simulation in a forked child (see there why).
"""
import argparse
import os
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIB = 'us_hs333'
CELLS = {'inv_1': ('A', 'Y', 'Y=!A'), 'buf_4': ('A', 'X', 'X=A')}
KIT_CELLS = ['inv_1', 'buf_4', 'clkbuf_8', 'inv_16']
KIT_POINTS = [(1, 1), (3, 3), (5, 5)]   # (slew index, load index) of our grid
TABLES = ['cell_rise', 'cell_fall', 'rise_transition', 'fall_transition']
OUR_LIB = ROOT / 'build' / 'lib' / f'{LIB}__tt_025C_1v80.lib'
WORK = ROOT / 'build' / 'charlib'
REPORT = ROOT / 'reports' / 'charlib_vs_us.txt'
SLEW_20_80_TO_0_100 = 1 / 0.6
VDD, TEMP = 1.80, 25


# ------------------------------------------------------------ Liberty reading
def cell_text(path, cell):
    """Text of the group cell ("<cell>") of a Liberty file (brace matched),
    found without parsing the whole file (the kit's is 70 MB)."""
    text = Path(path).read_text()
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise SystemExit(f'error: no cell {cell} in {path}')
    depth, i = 0, m.end() - 1
    while True:
        c = text[i]
        if c == '{':
            depth += 1
        elif c == '}':
            depth -= 1
            if depth == 0:
                return text[m.start():i + 1]
        i += 1


def parse_groups(text):
    """Liberty text -> nested [type, args, attrs(dict), groups(list)]."""
    text = re.sub(r'/\*.*?\*/', ' ', text, flags=re.S).replace('\\\n', ' ')
    toks = re.findall(r'"[^"]*"|[^\s{}();:,"]+|[{}();:,]', text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def stmts():
        nonlocal pos
        attrs, groups = {}, []
        while pos < len(toks):
            name = toks[pos]; pos += 1
            if name == '}':
                break
            t = toks[pos]; pos += 1
            if t == ':':
                val = []
                while toks[pos] != ';':
                    val.append(unq(toks[pos])); pos += 1
                pos += 1
                attrs[name] = ' '.join(val)
            elif t == '(':
                args = []
                while toks[pos] != ')':
                    if toks[pos] != ',':
                        args.append(unq(toks[pos]))
                    pos += 1
                pos += 1
                if toks[pos] == '{':
                    pos += 1
                    a, g = stmts()
                    groups.append([name, args, a, g])
                else:
                    if toks[pos] == ';':
                        pos += 1
                    attrs[name] = args
        return attrs, groups

    _, g = stmts()
    return g[0]


def nums(v):
    return [float(x) for s in v for x in s.replace(',', ' ').split()]


def read_cell(path, cell):
    """-> dict: pins {pin: cap}, tables {name: (index_1, index_2, rows)}"""
    g = parse_groups(cell_text(path, cell))
    out = {'cap': {}, 'tables': {}}
    for pin in (x for x in g[3] if x[0] == 'pin'):
        if pin[2].get('direction') == 'input':
            out['cap'][pin[1][0]] = float(pin[2]['capacitance'])
        for tim in (x for x in pin[3] if x[0] == 'timing'):
            for tab in tim[3]:
                if tab[0] in TABLES and tab[0] not in out['tables']:
                    i1, i2 = nums(tab[2]['index_1']), nums(tab[2]['index_2'])
                    v = nums(tab[2]['values'])
                    rows = [v[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
                    out['tables'][tab[0]] = (i1, i2, rows)
    return out


def lib_attrs(path, names):
    """Library-level simple attributes (read from the head of the file)."""
    with open(path) as f:
        head = f.read(200000)
    r = {}
    for n in names:
        m = re.search(r'\b%s\s*:\s*([^;]+);' % n, head)
        r[n] = m.group(1).strip().strip('"') if m else '-'
    return r


def bilinear(i1, i2, rows, x, y):
    """Bilinear interpolation (extrapolation at the edges) in a table."""
    def seg(ax, v):
        k = 0
        while k < len(ax) - 2 and v > ax[k + 1]:
            k += 1
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    return ((1 - fx) * (1 - fy) * rows[a][b] + (1 - fx) * fy * rows[a][b + 1]
            + fx * (1 - fy) * rows[a + 1][b] + fx * fy * rows[a + 1][b + 1])


# ------------------------------------------------------------ CharLib run
class Result:
    """Stands for a PySpice analysis: r['name'] and r.name."""
    def __init__(self, vals):
        self.__dict__['_v'] = vals

    def __getitem__(self, k):
        return self._v[k] if k in self._v else self._v[k.lower()]

    def __getattr__(self, k):
        if k.startswith('_'):
            raise AttributeError(k)
        try:
            return self[k]
        except KeyError:
            raise AttributeError(k)


def install_meas_shim():
    """Two changes to how the PyPI PySpice runs CharLib's decks, none to the
    decks or to what CharLib does with the results:
      * .meas results: the '<name> = <value>' lines ngspice prints for the
        deck's .meas statements are stored on the analysis under <name>
        (CharLib 1.0.0 expects its own PySpice fork to do this);
      * each simulation runs in a forked child: the shared ngspice 45 keeps
        every circuit it has loaded, and loading the next one gets slower
        each time (15, 31, 46, 97 s for the same deck here), which would make
        CharLib's one-deck-per-point flow quadratic.  A child starts from the
        parent's empty ngspice, so every simulation costs one model load,
        as a fresh ngspice would."""
    import pickle
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator as S
    orig = S._run
    S.nsim = 0

    def in_child(self, analysis_method, args, kwargs):
        ng = self._ngspice_shared
        ng.clear_output()
        analysis = orig(self, analysis_method, *args, **kwargs)
        names = [ln.split()[2].lower() for ln in str(self).splitlines()
                 if ln.lower().startswith('.meas')]
        found = {}
        for ln in ng.stdout.splitlines():
            mm = re.match(r'^\s*(\w+)\s*=\s*([-+0-9.eE]+)', ln)
            if mm and mm.group(1).lower() in names:
                found[mm.group(1).lower()] = float(mm.group(2))
        missing = [n for n in names if n not in found]
        if missing:
            raise RuntimeError(f'ngspice gave no value for .meas {missing}; deck:\n{self}\n'
                               f'ngspice said:\n{ng.stdout[-1500:]}\n{ng.stderr[-1500:]}')
        # what CharLib reads back: node and branch waveforms, the sweep
        # variable (time / frequency) and the measures, as a picklable dict
        vals = dict(found)
        for group in (analysis.nodes, analysis.branches):
            for k, v in group.items():
                vals[k.lower()] = v
        for k in ('time', 'frequency'):
            try:
                vals[k] = getattr(analysis, k)
            except (AttributeError, IndexError):
                pass
        return Result(vals)

    def _run(self, analysis_method, *args, **kwargs):
        S.nsim += 1
        r, w = os.pipe()
        pid = os.fork()
        if pid == 0:
            os.close(r)
            try:
                payload = ('ok', in_child(self, analysis_method, args, kwargs))
            except BaseException as e:
                payload = ('error', f'{type(e).__name__}: {e}')
            try:
                data = pickle.dumps(payload)
            except Exception as e:
                data = pickle.dumps(('error', f'result not picklable: {e}'))
            with os.fdopen(w, 'wb') as f:
                f.write(data)
            os._exit(0)
        os.close(w)
        with os.fdopen(r, 'rb') as f:
            data = f.read()
        _, status = os.waitpid(pid, 0)
        if not data:
            raise RuntimeError(f'simulation child died (status {status})')
        kind, val = pickle.loads(data)
        if kind != 'ok':
            raise RuntimeError(val)
        return val
    S._run = _run
    return S


def write_config(cell, d):
    full = f'{LIB}__{cell}'
    a, z, fn = CELLS[cell]
    pex = ROOT / 'build' / 'cells' / full / f'{full}.pex.spice'
    ports = next(ln.split()[2:] for ln in pex.read_text().splitlines()
                 if ln.lower().startswith('.subckt'))
    if sorted(ports) != sorted([a, z, 'VPWR', 'VGND', 'VPB', 'VNB']):
        raise SystemExit(f'error: unexpected ports {ports} in {pex}')
    ours = read_cell(OUR_LIB, full)
    i1, i2, _ = ours['tables']['cell_rise']
    d.mkdir(parents=True, exist_ok=True)
    # CharLib finds the cell's .subckt line by the upper-case cell name, and
    # ngspice names are case-blind, so the wrapper is <CELL>_CL
    wrap = d / f'{full}_wrap.spice'
    tie = {'VPB': 'VPWR', 'VNB': 'VGND'}
    wrap.write_text(
        f'* wrapper for CharLib: body pins tied to the rails\n'
        f'.include {pex}\n'
        f'.subckt {full.upper()}_CL {a} {z} VPWR VGND\n'
        f'XW {" ".join(tie.get(p, p) for p in ports)} {full}\n'
        f'.ends\n')
    slews = [round(s * SLEW_20_80_TO_0_100, 9) for s in i1]
    model = Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/combined/sky130.lib.spice'
    (d / 'charlib.yml').write_text(f"""# generated by tests/charlib/charlib_vs_us.py
settings:
  lib_name: charlib_{cell}
  results_dir: {d / 'results'}
  units: {{time: ns, voltage: V, current: uA, capacitive_load: pF, leakage_power: nW}}
  named_nodes:
    vdd: {{name: VPWR, voltage: {VDD}}}
    vss: {{name: VGND, voltage: 0}}
  # ours: delay 50 % -> 50 %, transition 20 % - 80 %
  logic_thresholds: {{low: 0.2, high: 0.8, high_to_low: 0.5, low_to_high: 0.5}}
  temperature: {TEMP}
  cell_defaults:
    models: ["{model} tt"]
    plots: none
cells:
  {full.upper()}:
    netlist: {wrap}
    inputs: [{a}]
    outputs: [{z}]
    functions: [{fn}]
    # 0-100 % ramp times = our 20-80 % index_1 / 0.6
    slews: [{', '.join(repr(s) for s in slews)}]
    loads: [{', '.join(repr(x) for x in i2)}]
""")


def one_charlib(cell, d):
    """Run CharLib (its own `charlib run` entry) on the config in d."""
    S = install_meas_shim()
    from charlib.characterizer.run import run_charlib
    t0 = time.time()
    run_charlib(argparse.Namespace(library=str(d), debug=False,
                                   multithreaded=False, comparewith=''))
    dt = time.time() - t0
    (d / 'timing.txt').write_text(f'{dt:.1f} {S.nsim}\n')


def start_charlib_cell(cell):
    d = WORK / cell
    write_config(cell, d)
    for f in list((d / 'results').glob('*.lib')) + [d / 'timing.txt']:
        f.unlink(missing_ok=True)
    log = open(d / 'charlib.log', 'w')
    p = subprocess.Popen([sys.executable, __file__, '--one', cell, str(d)],
                         stdout=log, stderr=subprocess.STDOUT)
    return p, log


def finish_charlib_cell(cell, p, log):
    d = WORK / cell
    rc = p.wait()
    log.close()
    if rc:
        tail = (d / 'charlib.log').read_text().splitlines()[-15:]
        raise SystemExit(f'error: CharLib failed on {cell} (rc {rc}), '
                         f'{d / "charlib.log"} ends:\n' + '\n'.join(tail))
    dt, n = (d / 'timing.txt').read_text().split()
    return float(dt), int(n)


def run_ours(cell):
    """us::char on one cell at tt into build/charlib/us/<cell> (cells linked
    to build/cells, as tests/libcheck.tcl check 6 does)."""
    d = WORK / 'us' / cell
    subprocess.call(['rm', '-rf', str(d)])
    (d / 'char' / 'tt').mkdir(parents=True)
    os.symlink(ROOT / 'build' / 'cells', d / 'cells')
    (d / 'run.tcl').write_text(
        f'source {ROOT / "us" / "template.tcl"}; source {ROOT / "us" / "char.tcl"}\n'
        f'set us::outdir {d}\nputs [us::char {cell} -corners tt]\n')
    t0 = time.time()
    p = subprocess.run(['tclsh', str(d / 'run.tcl')], capture_output=True, text=True)
    dt = time.time() - t0
    if p.returncode:
        raise SystemExit(f'error: us::char {cell} failed: {p.stdout[-800:]}{p.stderr[-800:]}')
    log = d / 'char' / 'tt' / f'{LIB}__{cell}.log'
    m = re.search(r'(\d+) simulations \((\d+) tran, (\d+) op\)',
                  log.read_text() if log.is_file() else '')
    if not m:
        raise SystemExit(f'error: us::char {cell}: no simulation count in its output')
    ref = ROOT / 'build' / 'char' / 'tt' / f'{LIB}__{cell}.tbl'
    same = ref.is_file() and ref.read_bytes() == (d / 'char' / 'tt' / f'{LIB}__{cell}.tbl').read_bytes()
    return dt, int(m.group(1)), int(m.group(2)), same


# ------------------------------------------------------------ comparison
def compare(cell):
    full = f'{LIB}__{cell}'
    ours = read_cell(OUR_LIB, full)
    cl = read_cell(WORK / cell / 'results' / f'charlib_{cell}.lib', full.upper())
    lines = []
    for t in TABLES:
        i1, i2, a = ours['tables'][t]
        j1, j2, b = cl['tables'][t]
        if len(j1) != len(i1) or any(abs(y - x) > 1e-9 for x, y in zip(i2, j2)) \
           or any(abs(y - x * SLEW_20_80_TO_0_100) > 1e-6 for x, y in zip(i1, j1)):
            raise SystemExit(f'error: {cell} {t}: CharLib grid {j1} x {j2} is not ours')
        rel = [((b[r][c] - a[r][c]) / a[r][c], r, c)
               for r in range(len(i1)) for c in range(len(i2))]
        worst = max(rel, key=lambda e: abs(e[0]))
        _, r, c = worst
        lines.append(f'{cell:6} {t:15} {100 * statistics.median(abs(e[0]) for e in rel):6.2f} '
                     f'{100 * worst[0]:+7.2f}   ({i1[r]:g}, {i2[c]:g})  '
                     f'us {a[r][c]:.4f} CL {b[r][c]:.4f}')
    for pin, cap in ours['cap'].items():
        cc = cl['cap'][pin]
        lines.append(f'{cell:6} {"cap " + pin:15} {"":6} {100 * (cc - cap) / cap:+7.1f}   '
                     f'us {cap:.5f} pF (edge charge/VDD)  CL {cc:.5f} pF (AC, A=0 V)')
    return lines


def kit_table():
    kit = Path(os.environ['FLOW_HOME']) / 'platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib'
    lines = []
    for cell in KIT_CELLS:
        ours = read_cell(OUR_LIB, f'{LIB}__{cell}')['tables']
        theirs = read_cell(kit, f'sky130_fd_sc_hs__{cell}')['tables']
        for si, li in KIT_POINTS:
            i1, i2, _ = ours['cell_rise']
            s, l = i1[si], i2[li]
            o = [ours[t][2][si][li] for t in ('cell_rise', 'cell_fall')]
            k = [bilinear(*theirs[t], s, l) for t in ('cell_rise', 'cell_fall')]
            inside = all(tt[0][0] <= s <= tt[0][-1] and tt[1][0] <= l <= tt[1][-1]
                         for tt in (theirs['cell_rise'], theirs['cell_fall']))
            lines.append(f'{cell:8} {s:5g} {l:7g}  {o[0]:.4f} {o[1]:.4f}  {k[0]:.4f} {k[1]:.4f}'
                         f'  {o[0] / k[0]:.2f} {o[1] / k[1]:.2f}' + ('' if inside else '  (kit extrapolated)'))
    th = ['slew_lower_threshold_pct_rise', 'slew_upper_threshold_pct_rise',
          'slew_lower_threshold_pct_fall', 'slew_upper_threshold_pct_fall',
          'slew_derate_from_library', 'input_threshold_pct_rise', 'output_threshold_pct_rise']
    a, b = lib_attrs(OUR_LIB, th), lib_attrs(kit, th)

    def short(x):
        return '/'.join(f'{float(x[n]):g}' for n in th)
    return lines, short(a), short(b)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == '--one':
        one_charlib(sys.argv[2], Path(sys.argv[3]))
        return
    for f in [OUR_LIB] + [ROOT / 'build/cells' / f'{LIB}__{c}' / f'{LIB}__{c}.pex.spice' for c in CELLS]:
        if not f.is_file():
            raise SystemExit(f'error: {f} missing (run make first)')
    # the CharLib runs (single-threaded each, ~40 min) go side by side, one
    # process per cell; ours run after them, one after the other
    print(f'CharLib on {", ".join(CELLS)} (in parallel) ...', flush=True)
    if os.environ.get('CHARLIB_REUSE') and all(
            (WORK / c / 'timing.txt').is_file() for c in CELLS):
        print('  CHARLIB_REUSE set: taking the last CharLib results', flush=True)
        cl = {c: (float((WORK / c / 'timing.txt').read_text().split()[0]),
                  int((WORK / c / 'timing.txt').read_text().split()[1])) for c in CELLS}
    else:
        procs = {cell: start_charlib_cell(cell) for cell in CELLS}
        cl = {cell: finish_charlib_cell(cell, *procs[cell]) for cell in CELLS}
    times = []
    for cell in CELLS:
        dt, n = cl[cell]
        print(f'  CharLib {cell}: {dt:.1f} s, {n} simulations', flush=True)
        print(f'us::char {cell} ...', flush=True)
        ut, un, utran, same = run_ours(cell)
        print(f'  {ut:.1f} s, {un} simulations; .tbl same as build/char: {same}', flush=True)
        times.append((cell, dt, n, ut, un, utran, same))
    cmp_lines = [ln for cell in CELLS for ln in compare(cell)]
    kit_lines, th_us, th_kit = kit_table()

    import charlib  # noqa: F401  (version for the report)
    from importlib.metadata import version
    R = []
    R.append('CharLib vs us::char, and us vs kit -- tests/charlib/run.sh (generated)')
    R.append(f'CharLib {version("charlib")} + PySpice {version("PySpice")} (PyPI) on shared ngspice; '
             'tt models, 1.80 V, 25 C, extracted')
    R.append('netlists build/cells/*/…pex.spice; same 7x7 grid as build/lib/us_hs333__tt_025C_1v80.lib.')
    R.append('CharLib given slew/0.6 (its ramp number is the 0-100 % time; ours 20-80 %),')
    R.append('thresholds 50 % delay / 20-80 % transition as ours, VPB/VNB tied by a wrapper.')
    R.append('')
    R.append('Timing per cell (wall s; the two CharLib runs side by side, then ours one by one):')
    R.append('cell    CharLib s  sims  sims/s  |  us::char s  sims  sims/s  | speed-up')
    for cell, dt, n, ut, un, utran, same in times:
        R.append(f'{cell:6} {dt:9.1f} {n:5d} {n / dt:7.2f}  | {ut:10.1f} {un:5d} {un / ut:7.2f}  | {dt / ut:6.1f}x')
    R.append('CharLib: 1 AC (cap) + 2 x 49 tran, one deck per point, models read for each (~7 s);')
    R.append('us: one ngspice per cell, models read once, each tran an `alter` with both edges')
    R.append('(rise+fall point), + settle retries, cap and leakage op; wall incl. tclsh start.')
    R.append('us scratch .tbl byte-identical to build/char/tt: '
             + ', '.join(f'{t[0]} {"yes" if t[6] else "NO"}' for t in times))
    R.append('')
    R.append('CharLib vs us per table: |rel diff| median %, max (signed %, CL-us)/us, at (slew, load)')
    R.append('cell   table           median     max   point')
    R.extend(cmp_lines)
    R.append('')
    R.append('Our tt delay beside the kit sky130_fd_sc_hs__<cell> tt_025C_1v80 (bilinear in its table)')
    R.append('cell     slew    load   us rise/fall    kit rise/fall  ratio us/kit r f')
    R.extend(kit_lines)
    R.append('slew lo/hi rise, lo/hi fall, derate, in/out delay threshold (%):')
    R.append(f'  us  {th_us}')
    R.append(f'  kit {th_kit}   -> same definitions, slews comparable as they are')
    REPORT.write_text('\n'.join(R) + '\n')
    print(REPORT.read_text())


if __name__ == '__main__':
    main()
