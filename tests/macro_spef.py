"""A regbank macro as OpenSTA reads it (issue 14, "Verilog and skew"):
a structural Verilog netlist from the macro's LVS source (the netlist
written from the parameters), and a SPEF of its wiring from Magic's
extraction with parasitic C (the .pex.spice the simulations use).

    python3 tests/macro_spef.py NAME MACRO_DIR CELLS_DIR OUT_DIR

  MACRO_DIR  build/macros/NAME: NAME.spice (LVS source), NAME.pex.spice,
             NAME.v (the macro's ports and their directions)
  CELLS_DIR  build/cells: <cell>/<cell>.v gives each cell's signal pins
             and their directions (the ports under USE_POWER_PINS are its
             supplies)
  OUT_DIR    writes NAME_struct.v, NAME.spef and spef.txt (the result: its
             first line PASS or FAIL with the totals per net)

Netlist: every instance of the LVS source that has a signal pin (the clock
buffers rb and cb_<k>, the flip-flops ff_<b>); fill, tap and decap cells
have supply pins only and are left out, as are the supplies.  An X line's
nodes are taken in the order of the cell's .subckt ports, read from the
.subckt definitions in the .pex.spice (the cell's ports must be exactly its
Verilog's ports with USE_POWER_PINS).

SPEF: one *D_NET per signal net of the netlist.  The extraction names a
net by a port (CLK, D[b], Q[b]) or by an instance pin (rb/X); each net of
the netlist is matched to the extraction's node through the instance pins
it connects (the .pex.spice X lines list each instance's nodes in the same
port order), one node per net and one net per node, and a node named like
a port must be that port's net.  *CAP is one lumped capacitance per net:
the top cell's C lines only (the cells' own capacitances are inside their
.subckt and in their Liberty): caps to the supplies (ground caps), plus
coupling caps to other signal nets and to the cells' internal nodes,
lumped to ground at their full value (no Miller factor); Magic's negative
adjustment caps are summed as they are.  The extraction has no
resistance: the lumped cap sits on the net's driver (the input port or
the one output pin) and *RES joins the driver to each other pin of the net
by a 0-ohm resistor, connectivity only (with the pins left out of the
network OpenSTA drops their pin capacitance from the driver's load).  The
result fails unless every net's total is positive.
"""
import os
import re
import sys

SCALE = {'a': 1e-3, 'f': 1.0, 'p': 1e3, 'n': 1e6, 'u': 1e9, 'm': 1e12}   # -> fF


def fail(out_dir, msg):
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, 'spef.txt'), 'w') as f:
        f.write('FAIL spef: %s\n' % msg)
    sys.exit(1)


def cap_ff(tok):
    """a SPICE capacitance ('0.00884f', '-0', '1.2e-15') in fF"""
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum])?F?', tok, re.I)
    if not m:
        raise ValueError('capacitance %r' % tok)
    v = float(m.group(1))
    s = (m.group(2) or '').lower()
    if s == '':
        return v * 1e15
    if s == 'meg':
        return v * 1e21
    return v * SCALE[s]


def spice_cards(path):
    """the file's lines with '+' continuations joined, comments dropped"""
    cards = []
    with open(path) as f:
        for ln in f:
            ln = ln.rstrip('\n')
            if ln.startswith('+') and cards:
                cards[-1] += ' ' + ln[1:].strip()
            elif ln.strip() and not ln.lstrip().startswith('*'):
                cards.append(ln.strip())
    return cards


def subckts(path):
    """{name: {'ports': [...], 'x': [(inst, [nodes], cell)], 'c': [(a, b, fF)]}}"""
    out, cur = {}, None
    for c in spice_cards(path):
        t = c.split()
        k = t[0].lower()
        if k == '.subckt':
            cur = {'ports': [p for p in t[2:] if '=' not in p], 'x': [], 'c': []}
            out[t[1]] = cur
        elif k == '.ends':
            cur = None
        elif cur is None:
            continue
        elif k[0] == 'x':
            tt = [p for p in t if '=' not in p]
            cur['x'].append((tt[0][1:], tt[1:-1], tt[-1]))
        elif k[0] == 'c':
            cur['c'].append((t[1], t[2], cap_ff(t[3])))
    return out


def verilog_ports(path):
    """(signal ports {name: 'input'|'output'|'inout'}, [supply ports]) of a
    module as the views write it: the USE_POWER_PINS branch lists the supplies"""
    txt = open(path).read()
    m = re.search(r'`ifdef\s+USE_POWER_PINS\s*\n(.*?)`else\s*\n(.*?)`endif', txt, re.S)
    if not m:
        raise ValueError('%s: no USE_POWER_PINS port list' % os.path.basename(path))
    withp = [p.strip() for p in m.group(1).split(',') if p.strip()]
    sig = [p.strip() for p in m.group(2).split(',') if p.strip()]
    dirs = {}
    for d, rng, names in re.findall(r'^\s*(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);', txt, re.M):
        for n in names.split(','):
            n = n.strip()
            if rng:
                hi, lo = [int(x) for x in re.findall(r'\d+', rng)]
                for i in range(min(hi, lo), max(hi, lo) + 1):
                    dirs['%s[%d]' % (n, i)] = d
                dirs[n] = d
            else:
                dirs[n] = d
    return withp, sig, dirs


def vname(n):
    """a net name as Verilog writes it: a bus bit stays D[3], anything else
    not a plain identifier is escaped"""
    if re.fullmatch(r'[A-Za-z_][A-Za-z0-9_$]*', n) or re.fullmatch(r'[A-Za-z_][A-Za-z0-9_$]*\[\d+\]', n):
        return n
    return '\\' + n + ' '


def main():
    if len(sys.argv) != 5:
        sys.stderr.write(__doc__)
        sys.exit(2)
    name, mdir, cdir, out_dir = sys.argv[1:]
    os.makedirs(out_dir, exist_ok=True)
    lvs_path = os.path.join(mdir, name + '.spice')
    pex_path = os.path.join(mdir, name + '.pex.spice')
    for p in (lvs_path, pex_path, os.path.join(mdir, name + '.v')):
        if not os.path.isfile(p):
            fail(out_dir, 'no %s' % os.path.basename(p))
    lvs = subckts(lvs_path)
    pex = subckts(pex_path)
    if name not in lvs or name not in pex:
        fail(out_dir, 'no .subckt %s in the LVS source or the extraction' % name)
    top, ptop = lvs[name], pex[name]
    # the macro's ports: signal ports and their directions from its Verilog
    mall, msig, mdir_ = verilog_ports(os.path.join(mdir, name + '.v'))
    supplies = [p for p in mall if p not in msig]
    mports = [p for p in top['ports'] if p not in supplies]
    for p in mports:
        if p not in mdir_:
            fail(out_dir, 'port %s of the LVS source is not a port of %s.v' % (p, name))
    if ptop['ports'] != top['ports']:
        fail(out_dir, 'the extraction\'s ports differ from the LVS source\'s')

    # cells: port order from the extraction's .subckt, pins and directions
    # from the cell's Verilog
    cells = {}
    for inst, nodes, cell in top['x']:
        if cell in cells:
            continue
        vpath = os.path.join(cdir, cell, cell + '.v')
        if not os.path.isfile(vpath):
            fail(out_dir, 'no Verilog of cell %s' % cell)
        withp, sig, dirs = verilog_ports(vpath)
        if not sig:
            # supply pins only (fill, tap, decap): left out; Magic writes no
            # .subckt for a cell without devices
            cells[cell] = {'order': [], 'sig': [], 'dir': {}}
            continue
        if cell not in pex:
            fail(out_dir, 'cell %s of the LVS source has no .subckt in the extraction' % cell)
        order = pex[cell]['ports'][:len(nodes)]
        if sorted(order) != sorted(withp):
            fail(out_dir, '%s: the extraction\'s first %d ports %s are not its Verilog ports %s'
                 % (cell, len(nodes), ' '.join(order), ' '.join(withp)))
        cells[cell] = {'order': order, 'sig': sig, 'dir': dirs}

    # the netlist's instances with signal pins, their pins' nets
    insts = []          # (inst, cell, {pin: net})
    for inst, nodes, cell in top['x']:
        c = cells[cell]
        if not c['sig']:
            continue
        pins = dict(zip(c['order'], nodes))
        insts.append((inst, cell, {p: pins[p] for p in c['sig']}))
    nets = {}           # net -> [(inst, pin, dir)]
    for inst, cell, pins in insts:
        for p, n in pins.items():
            if n in supplies:
                fail(out_dir, '%s:%s on supply %s' % (inst, p, n))
            nets.setdefault(n, []).append((inst, p, cells[cell]['dir'][p]))
    for p in mports:
        nets.setdefault(p, [])

    # the extraction's node of every instance pin, matched to the netlist's net
    pinst = {inst: (nodes, cell) for inst, nodes, cell in ptop['x']}
    node_of, net_of = {}, {}
    problems = []
    for inst, cell, pins in insts:
        if inst not in pinst:
            problems.append('instance %s not in the extraction' % inst)
            continue
        nodes, pcell = pinst[inst]
        if pcell != cell:
            problems.append('%s is %s in the extraction, %s in the LVS source' % (inst, pcell, cell))
            continue
        pn = dict(zip(pex[cell]['ports'], nodes))
        for p, n in pins.items():
            x = pn[p]
            if node_of.setdefault(n, x) != x:
                problems.append('net %s is two nodes of the extraction: %s and %s' % (n, node_of[n], x))
            if net_of.setdefault(x, n) != n:
                problems.append('node %s of the extraction is two nets: %s and %s' % (x, net_of[x], n))
    for p in mports:
        if node_of.setdefault(p, p) != p:
            problems.append('port %s is node %s of the extraction' % (p, node_of[p]))
        if net_of.setdefault(p, p) != p:
            problems.append('node %s (a port) is net %s' % (p, net_of[p]))
    for n in nets:
        if n not in node_of:
            problems.append('net %s has no node in the extraction' % n)
    if problems:
        fail(out_dir, '; '.join(problems[:5]) + ('' if len(problems) <= 5 else ' (%d more)' % (len(problems) - 5)))

    # the top cell's C lines: per net, ground caps and coupling caps lumped
    known = set(mports) | set(supplies)
    for inst, (nodes, cell) in pinst.items():
        known.update(nodes)
    part = {n: {'gnd': 0.0, 'net': 0.0, 'int': 0.0, 'other': 0.0, 'neg': 0.0, 'ncap': 0} for n in nets}
    for a, b, v in ptop['c']:
        for x, y in ((a, b), (b, a)):
            n = net_of.get(x)
            if n is None or x == y:
                continue
            t = part[n]
            if y in supplies:
                t['gnd'] += v
            elif y in net_of:
                t['net'] += v
            elif y in known:
                t['int'] += v
            else:
                t['other'] += v
            if v < 0:
                t['neg'] += v
            t['ncap'] += 1
    total = {n: t['gnd'] + t['net'] + t['int'] + t['other'] for n, t in part.items()}
    # the lumped cap sits on the net's driver (an input port or the one
    # output pin): with no resistance every pin of the net sees it alike
    driver = {}
    for n in nets:
        drv = ([n] if n in mports and mdir_[n] == 'input' else []) + \
              ['%s:%s' % (i, p) for i, p, d in nets[n] if d == 'output']
        if len(drv) != 1:
            fail(out_dir, 'net %s has %d drivers (%s)' % (n, len(drv), ' '.join(drv)))
        driver[n] = drv[0]

    # the structural Verilog
    sv = os.path.join(out_dir, name + '_struct.v')
    bus = {}
    for p in mports:
        m = re.fullmatch(r'(.+)\[(\d+)\]', p)
        if m:
            bus.setdefault(m.group(1), []).append(int(m.group(2)))
        else:
            bus.setdefault(p, None)
    wires = sorted(n for n in nets if n not in mports)
    L = ['// %s: structural netlist for OpenSTA, written by tests/macro_spef.py from' % name,
         '// the LVS source %s.spice (the instances with signal pins; fill, tap and' % name,
         '// decap cells and the supplies left out).  Parasitics: %s.spef.' % name,
         'module %s (%s);' % (name, ', '.join(bus))]
    for b, idx in bus.items():
        d = mdir_[b] if b in mdir_ else mdir_['%s[%d]' % (b, idx[0])]
        L.append('  %s %s%s;' % (d, '' if idx is None else '[%d:%d] ' % (max(idx), min(idx)), b))
    for w in wires:
        L.append('  wire %s;' % vname(w))
    for inst, cell, pins in insts:
        conn = ', '.join('.%s(%s)' % (p, vname(n)) for p, n in pins.items())
        L.append('  %s %s (%s);' % (cell, vname(inst), conn))
    L.append('endmodule')
    with open(sv + '.tmp', 'w') as f:
        f.write('\n'.join(L) + '\n')
    os.replace(sv + '.tmp', sv)

    # the SPEF
    sp = os.path.join(out_dir, name + '.spef')
    sdir = {'input': 'I', 'output': 'O', 'inout': 'B'}
    S = ['*SPEF "IEEE 1481-1998"',
         '*DESIGN "%s"' % name,
         '*DATE "from the extraction"',
         '*VENDOR "Uskein"',
         '*PROGRAM "tests/macro_spef.py"',
         '*VERSION "1"',
         '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
         '*DIVIDER /',
         '*DELIMITER :',
         '*BUS_DELIMITER [ ]',
         '*T_UNIT 1 NS',
         '*C_UNIT 1 FF',
         '*R_UNIT 1 OHM',
         '*L_UNIT 1 HENRY',
         '',
         '// Wiring capacitance of %s from Magic\'s extraction %s.pex.spice: the' % (name, name),
         '// top cell\'s C lines only (the cells\' own capacitances are in their Liberty).',
         '// One lumped *CAP per net: caps to VPWR/VGND (ground) plus the coupling caps',
         '// to other signal nets and to the cells\' internal nodes, each LUMPED TO GROUND',
         '// at its full value; Magic\'s negative adjustment caps summed as they are.',
         '// No resistance: the extraction has none.  The lumped cap is on the net\'s driver,',
         '// and *RES joins the driver to every other pin of the net by 0 ohm (connectivity',
         '// only: without it OpenSTA drops the load pins\' capacitance from the net\'s load).',
         '',
         '*PORTS']
    for p in mports:
        S.append('%s %s' % (p, sdir[mdir_[p]]))
    S.append('')
    order = list(mports) + [n for n in sorted(nets, key=lambda s: [int(t) if t.isdigit() else t for t in re.split(r'(\d+)', s)]) if n not in mports]
    for n in order:
        t = part[n]
        S.append('// %s (extraction node %s): ground %.4f, coupling to signal nets %.4f, to cells\' '
                 'internal nodes %.4f, to other nodes %.4f fF (negative caps %.4f fF, %d C lines)'
                 % (n, node_of[n], t['gnd'], t['net'], t['int'], t['other'], t['neg'], t['ncap']))
        S.append('*D_NET %s %.6f' % (n, total[n]))
        S.append('*CONN')
        if n in mports:
            S.append('*P %s %s' % (n, sdir[mdir_[n]]))
        for inst, p, d in nets[n]:
            S.append('*I %s:%s %s' % (inst, p, sdir[d]))
        S.append('*CAP')
        S.append('1 %s %.6f' % (driver[n], total[n]))
        # 0-ohm connections from the driver to every other pin of the net:
        # no resistance, but without them OpenSTA leaves the loads out of
        # the net's network and drops their pin capacitance from the load
        S.append('*RES')
        k = 0
        for pin in ([n] if n in mports else []) + ['%s:%s' % (i, p) for i, p, d in nets[n]]:
            if pin != driver[n]:
                k += 1
                S.append('%d %s %s 0' % (k, driver[n], pin))
        S.append('*END')
        S.append('')
    with open(sp + '.tmp', 'w') as f:
        f.write('\n'.join(S))
    os.replace(sp + '.tmp', sp)

    # the result: totals of the clock nets, the range over D and Q
    bad = [n for n in order if not total[n] > 0]

    def rng(pfx):
        v = [total[n] for n in order if re.fullmatch(re.escape(pfx) + r'\[\d+\]', n)]
        return '%s[*] %.3f..%.3f' % (pfx, min(v), max(v)) if v else '%s[*] none' % pfx
    clk = [n for n in order if n not in mports or not re.search(r'\[\d+\]$', n)]
    figs = ', '.join('%s %.3f' % (n, total[n]) for n in clk)
    line = '%s spef %s: %d nets, %s fF (ground + coupling lumped to ground), %s, %s fF' % (
        'FAIL' if bad else 'PASS', name, len(order), figs, rng('D'), rng('Q'))
    if bad:
        line += '; not positive: ' + ' '.join(bad)
    with open(os.path.join(out_dir, 'spef.txt'), 'w') as f:
        f.write(line + '\n')
        for n in order:
            t = part[n]
            f.write('%s %.4f ground %.4f signal %.4f internal %.4f other %.4f negative %.4f\n'
                    % (n, total[n], t['gnd'], t['net'], t['int'], t['other'], t['neg']))
    print(line)
    sys.exit(1 if bad else 0)


if __name__ == '__main__':
    main()
