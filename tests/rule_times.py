#!/usr/bin/env python3
"""The time of each make rule of one `make test` run, summed by stage.

    python3 tests/rule_times.py TIMES START BUILD OUT

TIMES is the file scripts/rule_time.sh (make's SHELL) appends to: one line
per recipe line (target, start, wall, user, sys, status).  Lines that
started before START (epoch seconds: the run's own start) belong to an
earlier run and are left out.  A rule's wall time is from its first line's
start to its last line's end; its CPU is the sum of its lines' user and
sys.  The report names the run: commit, command, host (processor, the cores
the run could use, the host's cores) and the run's wall time.
"""
import os
import re
import subprocess
import sys
import time

# stage of a target, by its path under the build folder: first match wins
STAGES = [
    ("console", r"^test/(console|badinput|macro_badinput)\.txt$"),
    ("macro characterization", r"^(char/[^/]+/us_hs333__regbank[^/]*\.tbl|lib/us_hs333__regbank.*\.lib|macros/[^/]+/\.views)$"),
    ("macro re-simulation, power", r"^test/us_hs333__regbank[^/]*/(macro_timing|macro_power|lib_power)"),
    ("macro sims", r"^test/(us_hs333__regbank[^/]*/sim_|macro_damage/sim)"),
    ("macro build", r"^(macros/|png/us_hs333__regbank)"),
    ("macro checks", r"^(test/us_hs333__regbank|test/macro_damage/|reports/regbank|figures/regbank)"),
    ("block flow", r"^flow/"),
    ("block checks", r"^test/block/"),
    ("characterization", r"^(char/|lib/|cells/[^/]+/\.specify$)"),
    ("Liberty checks", r"^test/(libcheck|lib_equal)"),
    ("flip-flop benches", r"^(test/ffb/|kit/|test/ff_|figures/ff|test/us_hs333__(msdff|dice_tspc|cpser)_[0-9]+/sim_)"),
    ("cells", r"^(cells/|png/|lef/|platform/|spec/|check-env$)"),
    ("cell checks", r"^test/"),
    ("reports", r"^(reports/|figures/)"),
]
# the recursive make of `make test` (its time is everything's)
SKIP = {"test", "test-run", "release"}


def stage_of(rel):
    for name, pat in STAGES:
        if re.search(pat, rel):
            return name
    return "other"


def host():
    model, mhz = "?", "?"
    try:
        with open("/proc/cpuinfo") as f:
            for line in f:
                k, _, v = line.partition(":")
                k, v = k.strip(), v.strip()
                if k == "model name" and model == "?":
                    model = v
                elif k == "cpu MHz" and mhz == "?":
                    mhz = "%.0f MHz" % float(v)
    except OSError:
        pass
    usable = len(os.sched_getaffinity(0))
    return "%s, %s; %d of the host's %d cores usable" % (model, mhz, usable, os.cpu_count())


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    times, start, build, out = argv[1], float(argv[2]), os.path.abspath(argv[3]), argv[4]
    rules = {}
    bad = 0
    with open(times) as f:
        for n, line in enumerate(f, 1):
            p = line.rstrip("\n").split("\t")
            if len(p) != 6:
                sys.exit("%s:%d: not target/start/wall/user/sys/status: %r" % (times, n, line))
            t, s, w, u, y, rc = p[0], float(p[1]), float(p[2]), float(p[3]), float(p[4]), p[5]
            if s < start or t in SKIP:
                continue
            r = rules.setdefault(t, [s, s + w, 0.0])
            r[0] = min(r[0], s)
            r[1] = max(r[1], s + w)
            r[2] += u + y
            bad += rc != "0"
    if not rules:
        sys.exit("%s: no rule of the run that started at %.0f" % (times, start))
    end = max(r[1] for r in rules.values())
    stages = {}
    rows = []
    for t, (s, e, cpu) in rules.items():
        rel = os.path.relpath(t, build) if t.startswith(build + "/") else t
        st = stage_of(rel)
        g = stages.setdefault(st, [0, 0.0, 0.0, s, e])
        g[0] += 1
        g[1] += e - s
        g[2] += cpu
        g[3] = min(g[3], s)
        g[4] = max(g[4], e)
        rows.append((st, rel, e - s, cpu, s - start))
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                cwd=os.path.dirname(os.path.abspath(__file__))).stdout.strip() or "?"
    except OSError:
        commit = "?"
    cpu_all = sum(r[3] for r in rows)
    lines = [
        "Time of each make rule in one `make test` (scripts/rule_time.sh records, tests/rule_times.py writes)",
        "run: commit %s, make -j%s test, %s" % (commit, os.environ.get("US_JOBS", "?"),
                                              time.strftime("%Y-%m-%d", time.gmtime(start))),
        "host: %s" % host(),
        "wall %.1f min from the first rule's start to the last rule's end; CPU %.1f min in %d rules%s"
        % ((end - start) / 60, cpu_all / 60, len(rows), "" if not bad else " (%d recipe lines failed)" % bad),
        "",
        "By stage (wall: the sum of its rules' wall times; span: its first start to its last end; min)",
        "%-28s %5s %9s %9s %13s" % ("stage", "rules", "wall", "CPU", "span"),
    ]
    for st, (n, w, c, s, e) in sorted(stages.items(), key=lambda kv: -kv[1][2]):
        lines.append("%-28s %5d %9.1f %9.1f %6.1f-%6.1f" % (st, n, w / 60, c / 60, (s - start) / 60, (e - start) / 60))
    lines += ["", "Every rule of 20 s or more, wall or CPU (seconds; start: minutes into the run)",
              "%-28s %-58s %8s %8s %6s" % ("stage", "rule (under build/)", "wall", "CPU", "start")]
    small = {}
    for st, rel, w, c, s in sorted(rows, key=lambda r: (-r[3], r[1])):
        if w >= 20 or c >= 20:
            lines.append("%-28s %-58s %8.1f %8.1f %6.1f" % (st, rel, w, c, s / 60))
        else:
            g = small.setdefault(st, [0, 0.0, 0.0])
            g[0] += 1
            g[1] += w
            g[2] += c
    for st, (n, w, c) in sorted(small.items(), key=lambda kv: -kv[1][2]):
        lines.append("%-28s %-58s %8.1f %8.1f %6s" % (st, "(%d shorter rules)" % n, w, c, ""))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
