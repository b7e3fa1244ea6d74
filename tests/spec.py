"""Reader of the library's spec (spec/us_hs333.tcl, a Tcl dict) for the
Python checks and benches; us/spec.tcl is the Tcl one, and both read the
same file (US_SPEC in the environment names another copy).

    import spec
    spec.get('limits', 'sim', 'logic_hi')      -> '0.8'  (a string)
    spec.num('limits', 'sim', 'logic_hi')      -> 0.8
    spec.corner('ss')                          -> {'models': 'ss', 'vdd': '1.60', ...}
    spec.write_figures(path, [(key, value), ...], source)
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def path():
    return os.path.abspath(os.environ.get('US_SPEC') or os.path.join(ROOT, 'spec', 'us_hs333.tcl'))


def split(s):
    """Elements of a Tcl list (braces, double quotes, backslash escapes)."""
    out, i, n = [], 0, len(s)
    while True:
        while i < n and s[i].isspace():
            i += 1
        if i >= n:
            return out
        if s[i] == '{':
            depth, j = 1, i + 1
            while j < n and depth:
                if s[j] == '\\':
                    j += 1
                elif s[j] == '{':
                    depth += 1
                elif s[j] == '}':
                    depth -= 1
                j += 1
            if depth:
                raise ValueError('unbalanced braces in the spec')
            out.append(s[i + 1:j - 1])
            i = j
        elif s[i] == '"':
            j = i + 1
            while j < n and s[j] != '"':
                j += 2 if s[j] == '\\' else 1
            out.append(s[i + 1:j])
            i = j + 1
        else:
            j = i
            while j < n and not s[j].isspace():
                j += 1
            out.append(s[i:j])
            i = j


def as_dict(s):
    e = split(s)
    if len(e) % 2:
        raise ValueError('not a dict: %.60s' % s)
    return dict(zip(e[0::2], e[1::2]))


_cache = {}


def _body():
    p = path()
    if p not in _cache:
        lines = open(p).read().splitlines()
        _cache[p] = '\n'.join(ln for ln in lines if not ln.lstrip().startswith('#'))
    return _cache[p]


def get(*keys):
    v, at = _body(), []
    for k in keys:
        at.append(k)
        d = as_dict(v)
        if k not in d:
            raise KeyError("spec: no '%s' in %s" % (' '.join(at), path()))
        v = d[k]
    return v


def num(*keys):
    return float(get(*keys))


def corner(name):
    cs = as_dict(get('corners'))
    if name not in cs:
        raise KeyError("unknown corner '%s' (known: %s)" % (name, ', '.join(cs)))
    return as_dict(cs[name])


def corners():
    return list(as_dict(get('corners')))


def modellib():
    return os.path.join(os.environ['PDK_ROOT'], get('kit', 'pdk'), get('kit', 'models'))


def models(section, outdir):
    """the file outdir/models_<section>.lib holding that section of the kit's model library
    alone (.lib <section> .. .endl, each .include made absolute): what ngspice loads for
    `.lib <kit library> <section>`, but ngspice reads every section of a library it is given
    (~7 s for sky130A's, 0.3 s for one section).  Written when missing or different; us/spec.tcl's
    us::spec::models writes the same text."""
    import re
    lib = modellib()
    out, on = [], False
    for ln in open(lib).read().split('\n'):
        f = [x.lower() for x in ln.split()[:2]]
        if f == ['.lib', section]:
            on = True
        if not on:
            continue
        m = re.match(r'^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$', ln, re.I)
        if m:
            ln = '.include "%s"' % os.path.join(os.path.dirname(lib), m.group(2))
        elif re.match(r'^\s*\.lib\s', ln, re.I) and f != ['.lib', section]:
            raise RuntimeError('section %s of %s calls another library (%s): not copied' % (section, lib, ln))
        out.append(ln)
        if f == ['.endl', section]:
            break
    if not out or [x.lower() for x in out[-1].split()[:2]] != ['.endl', section]:
        raise RuntimeError("no section '%s' (.lib %s .. .endl %s) in %s" % (section, section, section, lib))
    text = '* section %s of %s (us::spec::models)\n%s\n' % (section, lib, '\n'.join(out))
    path = os.path.join(outdir, 'models_%s.lib' % section)
    if os.path.exists(path) and open(path).read() == text:
        return path
    os.makedirs(outdir, exist_ok=True)
    with open(path + '.tmp', 'w') as f:
        f.write(text)
    os.replace(path + '.tmp', path)
    return path


def write_figures(fpath, figs, source):
    """Measured figures for the targets: one 'key value source' line each
    (value '-' and a note in place of source: not measured)."""
    os.makedirs(os.path.dirname(fpath), exist_ok=True)
    with open(fpath + '.tmp', 'w') as f:
        for k, v in figs:
            f.write('%s %s %s\n' % (k, v, source))
    os.replace(fpath + '.tmp', fpath)
