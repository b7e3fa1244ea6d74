# Uskein — a standard-cell library for SKY130 (`us_hs333`)

A Tcl package for Magic 8.3 (namespace `us`) that paints standard cells into its
own 3.33 µm row template (`hs333`, 0.48 µm site, 0.37 µm met1 pitch) and signs
each cell off: Magic and KLayout DRC in abutment, netgen LVS against an xschem
schematic, ngspice on the extracted netlist against the Verilog model, and a
KLayout XOR against every same-width cell of the kit's `sky130_fd_sc_hs`.

## Two commands

    make -j$(nproc)          # build the library into build/ (GDS, extraction, LEF, Verilog, tech LEF, Liberty)
    make -j$(nproc) test     # every check; prints the sign-off report and the figures not yet met

Needs only the tools of the machine (see below) and `PDK_ROOT` (with `sky130A`)
and `FLOW_HOME` (OpenROAD-flow-scripts, read for the kit's sky130hs tech LEF
and GDS) in the environment; `make check-env` (scripts/check_env.sh) names
whatever is missing. `.ci/run` installs the Debian packages of any missing
tool, checks the rest and runs the test command; it passes with an empty
HOME (`HOME=$(mktemp -d) bash .ci/run`). Everything generated goes to `build/` (ignored).
`make update` copies the regenerated small views (.mag, .lef, .v, merged LEF,
Liberty, reports) into the tree; `make test` fails if a committed view differs.

## The spec: limits and targets as data

[spec/us_hs333.tcl](spec/us_hs333.tcl) holds, as one Tcl dict, every **limit** a
check judges against (DRC counts, LVS result, simulation thresholds, leakage
bounds, the strike charge, the side bands, the Liberty check's tolerance, the
block's violation counts, slack and skew), every **target** the library aims
at (ratios to the kit's sky130_fd_sc_hs cells, critical charges, the
characterizer's speed, the regbank's area and skew, the time of `make test`),
the **corners** (tt: 1.80 V, 25 C with the nominal RC; ss: 1.60 V, 100 C with
the max RC, sky130A's OpenRCX *.calibre rules) and the routed block's **SDC**
values. Tests read it through `us::spec` (us/spec.tcl), `tclsh
scripts/spec.tcl get ...` or tests/spec.py; none keeps a limit of its own, and
a rule depends only on the part of the spec it reads.

A missed limit fails `make test`. A missed target does not: `make test` ends
with **Figures not yet met** (tests/targets.tcl, [reports/targets.txt](reports/targets.txt)),
each target with its measured value and the report it came from; a target
nobody measured is a row too. `make release TAG=v1.0` runs the tests and
refuses to tag while that list has a row.

## In Magic

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/this/repo/us
    % package require us
    % us::template hs333
    % us::cell clkbuf 8       ;# paints, labels, extracts, writes LEF/Verilog/Liberty
    % us::char dice_tspc -corners {tt ss} -load {inv_1 x5}
    % us::views regbank       ;# LEF abstract, Verilog with specify, Liberty from ngspice

Each command returns the list of files it wrote.

- `us::cell fn ?drive?` paints the cell, saves its .mag, writes its GDS,
  extracts it (.lvs.spice, .pex.spice), writes its LEF and Verilog, then
  characterizes it at the spec's corners (`us::char`, the load being
  `inv_1 x5`, which must be built first unless it is the cell itself) and
  writes a Liberty file per corner into its folder
  (`build/cells/<name>/<name>__tt_025C_1v80.lib`) and the specify block of
  its Verilog from the tt characterization.  Storage cells: `msdff 1`,
  `dice_tspc 1`, `cpser 1`; also `tap`, `fill 4`, ...  The Makefile's batch
  build (scripts/cell.tcl) sets `us::cell_liberty 0`: it characterizes in
  make jobs of its own.
- `us::char cell ?-corners {tt ss}? ?-load {inv_1 x5}?` characterizes a
  built cell in ngspice into one table per corner
  (`build/char/<corner>/<name>.tbl`); the cell is `dice_tspc_1`,
  `us_hs333__dice_tspc_1`, or a function with one drive (`dice_tspc`).
  `us::liberty ?-out FILE? corner cell ...` writes Liberty from the tables.
- `us::views NAME ?-corners {tt ss}?` writes every view of a built cell
  (`inv_1`, or a function with one drive) or macro (`regbank_64x8`, or the
  kind `regbank`: the macro of `us::regbank_defaults`): for a cell its LEF,
  its Verilog with the specify block and its Liberty file per corner, a
  corner's table reused when it is newer than the cell's .pex.spice; for a
  macro, its views by `us::macro_views`.

Output goes to `build/` of the repository (`set us::outdir DIR` to change it).
Bad input is refused with an error naming it before anything is written:
an unknown template, cell, macro or drive (`us::cell inv 3` →
`us::cell: inv has no drive '3' (drives: 1, 2, 4, 8, 12, 16)`), a corner
the spec has no models for (`us::char inv_1 -corners nocorner` →
`us::char: unknown corner 'nocorner' (known: tt, ss)`), a malformed `-load`,
a cell or macro not yet built.  `tests/console.sh` types the commands and
the bad input into Magic's console in `make test` (scripts/console.sh types
lines into Magic's standard input).  The build itself makes dice_tspc_1's
tables by typing `us::char dice_tspc -corners {tt ss} -load {inv_1 x5}` there
(byte-identical to the batch characterization), and the console test judges
that run's log rather than simulating the same command a second time.

## Cells

| cell | function | sites |
|---|---|---|
| us_hs333__tap_1 | N+ tap to VPWR, P+ tap to VGND | 1 |
| us_hs333__fill_1/2/4/8 | rails and nwell | 1/2/4/8 |
| us_hs333__decap_4/8 | NMOS gate to VPWR, PMOS gate to VGND | 4/8 |
| us_hs333__conb_1 | HI and LO tie outputs | 2 |
| us_hs333__inv_1/2/4/8/12/16 | Y = !A | 2/3/5/9/13/16 |
| us_hs333__buf_1/2/4/8/16 | X = A | 4/5/7/12/21 |
| us_hs333__clkinv_2/4/8 | Y = !A, balanced edges | 3/5/9 |
| us_hs333__clkbuf_1/2/4/8/16 | X = A, balanced edges | 4/5/7/12/21 |

Families and their sizing: [docs/families.md](docs/families.md).

Each cell is a folder `cells/<function>_<drive>/` with its xschem schematic and
symbol (the LVS source), its painted `.mag`, LEF and Verilog. The library LEF is
`lef/us_hs333.lef`; the technology LEF with the `us_hs333_site` SITE is made by
the build (`build/lef/us_hs333_tech.tlef`) from the kit's sky130hs tech LEF where it
lies. The template and its figures: [docs/template.md](docs/template.md).
The sign-off report: [reports/signoff.txt](reports/signoff.txt); the families
beside the kit: [reports/family_vs_kit.txt](reports/family_vs_kit.txt).

Liberty (`lib/us_hs333__tt_025C_1v80.lib`, `lib/us_hs333__ss_100C_1v60.lib`) is
characterized by the build from the extracted cells in ngspice (`us/char.tcl`,
`scripts/char.tcl`; 7×7 NLDM tables, index points in `us::charcfg`) into one
table file per cell and corner, which `us/liberty.tcl` writes out as Liberty. The
flip-flops (`us/char_ff.tcl`) get clock-to-Q tables (CLK transition × Q load),
setup and hold tables (CLK × D transition, 2×2) by the thesis's definition
(the data edge moves toward the clock until clock-to-Q is 1.2× its relaxed
value), pin and arc energies and leakage (settled: 1 µs after the capture); their Verilog models carry a specify
block with the tt clock-to-Q, setup and hold.
`tests/libcheck.tcl` checks it in `make test`: OpenSTA reads both files and
reports a path, arcs re-simulated at grid and off-grid points, a halved delay
caught, ss slower than tt for every arc, bad input refused (a made-up corner
among them), determinism, and for the flip-flops an independent bench:
clock-to-Q at a seeded grid point, and each setup/hold entry met at the table
value but not `ff_margin` (0.1 ns) closer. It runs as separate make jobs
(tests/lib.mk: a plan, one simulation job per group of cells or flip-flop and
corner, one job per other check, and a gather that judges them against the
spec), so `make -j` spreads it over the cores.
`make charlib` (about 12 min, not part of `make test`) characterizes inv_1 and
buf_4 again with CharLib (PyPI, in a venv under build/) and puts both, and our
delays beside the kit's, in [reports/charlib_vs_us.txt](reports/charlib_vs_us.txt).

An OpenROAD-flow-scripts platform for the library is in `flow/platform/us_hs333`
(our SITE and tracks, taps in columns every 29.76 µm, one met4 strap on each
tap column: [docs/template.md](docs/template.md) says why).
`make test` places and routes `tests/cases/block` (every row cell, and a
shift register of eight of each flip-flop on one clock that CTS buffers with
our clkbuf cells), signs off the routed GDS (Magic DRC, KLayout deck, netgen
LVS) and times it with OpenSTA at every corner of the spec, each with the
parasitics of the RC corner the spec pairs with it (OpenRCX on the final
database with sky130A's rules: tt with nom, ss with max; tests/block_rc.tcl).
Judged against the spec's `limits block`: setup and hold slack with the SDC's
derates, the clock tree's own skew (a second run with the derates at 1: the
derates' margin is in the slacks), max slew/capacitance/fanout violations and
OpenSTA warnings. `tests/sdc_check.tcl` compares the block's SDC and the
flow's 6_final.sdc value by value with the spec's `block_sdc`, and each STA
corner's Liberty and RC corner with the spec's corners; damaged copies (the
clock period one step off, a derate changed, ss timed with the nominal RC)
must fail it, and so must a spec without a limit.
`make compare-block` runs the same netlist on the kit's cells through the stock
sky130hs platform and writes [reports/block_vs_kit.txt](reports/block_vs_kit.txt).

Storage cells (positive-edge D flip-flops, `CLK D Q`), painted by
`us::flop_cells` (`us/flop.tcl`: a column painter and a small met1/met2/met3
router) from the column lists in `us/cells.tcl`:

| cell | what | devices | sites | state |
|---|---|---|---|---|
| us_hs333__msdff_1 | transmission-gate master-slave (reference) | 22 | 28 | signed off in `make test` |
| us_hs333__dice_tspc_1 | TSPC input stage, DICE storage (hardened) | 23 | 59 | signed off in `make test` |
| us_hs333__cpser_1 | clocked precharge, SERS storage (hardened) | 26 | 61 | signed off in `make test` |

Their sign-off is that of every cell, with the extracted-netlist check being
the functional bench (`tests/benches/ff_func.py`: 40 random bits at 2 ns, Q
checked every cycle, tt and ss); `tests/ff_hard.sh` adds the strike assertion
(20 fC on any one storage node: dice_tspc_1 holds, msdff_1 flips) and two
damaged copies (D/CLK swapped; a DICE cross-coupling gate cut).

`tests/benches/ff_bench.py` measures them on the extractions, one make job per
(cell, corner, bench) in `make test` (`build/test/ffb/`), checked together by
`tests/ff_report.py` (`build/test/ff_bench.txt`, in the sign-off report):
*timing* (clock-to-Q; setup and hold where clock-to-Q reaches 1.2× its relaxed
value, both data polarities; D-to-Q = clock-to-Q + setup), *power* (clock,
data and internal power from separate driver and cell supplies at 100, 50, 25
and 12.5 % data activity, 500 MHz) and *strike* (critical charge of every
storage node and of the neighbouring node pairs of the thesis's Table 4.5,
both stored values, both clock phases, to 1 %). A bench that does not converge
or finds no setup/hold fails the test. The same benches run on the kit's
dfxtp_1 (extracted from its GDS into build/kit for the comparison only: tt
timing, power and strike, ss strike), and `tests/ff_report.py` writes the
ratios the spec's flip-flop targets name (build/figures/ff.txt). Their CPU
is the "flip-flop benches" stage of [reports/times.txt](reports/times.txt); every bench runs ngspice single-threaded
(`set num_threads=1`), as two OpenMP threads per job under `make -j` on few
cores were several times slower. The whole check's time: [below](#the-time-of-make-test).
`make compare-ff` extracts the kit's dfxtp_1 from its GDS (into build/kit, for
the comparison only), runs all four through the functional bench
([reports/ff_vs_dfxtp.txt](reports/ff_vs_dfxtp.txt)) and through the same
benches, and generates [reports/ff_bench.txt](reports/ff_bench.txt) and the
datasheets [docs/datasheet_msdff_1.md](docs/datasheet_msdff_1.md),
[docs/datasheet_dice_tspc_1.md](docs/datasheet_dice_tspc_1.md),
[docs/datasheet_cpser_1.md](docs/datasheet_cpser_1.md) (each cell beside
dfxtp_1 at tt and ss). Reconstruction
of the circuits from the thesis, sizing and measured figures:
[docs/storage_reconstruction.md](docs/storage_reconstruction.md).

## The regbank macro

    % us::template hs333
    % us::macro regbank -bits 64 -cols 8 -tree h -pins met2   ;# optional: -cell dice_tspc_1 (default)

`us::macro` (us/macro.tcl) checks the parameters first (bits a multiple of
cols, rows and cols powers of two, a flip-flop of the library, tree `h`, a
pin layer with a track grid of the template; a wrong one is an error naming
it, and nothing is written) and builds `us_hs333__regbank_<bits>x<cols>`
into `build/macros/<name>/`, its committed views in `macros/regbank_64x8/`
(layout .mag, LEF, Verilog, and the netlist LVS checks it against, written
from the parameters). The parameters are properties of the macro's cell.

- **Floorplan.** `bits/cols` rows of flip-flops (odd rows mirrored, sharing
  rails) and a clock row on top; each column is a channel of fill, a tap, the
  flip-flop and a tap, on the site grid. Size 269.76 × 33.30 µm for 64/8.
- **Clock.** A structural H-tree of clkbuf_4 cells, two levels for every
  flip-flop: CLK (met2 pin, top edge) → root buffer → one buffer per column
  → 8 flip-flops. The root's branches are met3 tracks of the clock row with
  met2 jogs, each half its parent's span; a column's tree is met4 over the
  column, leaves on a met3 pad of each flip-flop's CLK, pairs of rows joined
  at their shared rail. Branches of one level are equal as drawn
  (`tests/macro_tree.tcl` walks the segments: mismatch 0.000 µm).
- **Pins and supplies.** D[i], Q[i] (i = column × rows + row) are met2 pins
  on the template's met2 tracks at the bottom edge, 0.14 × 0.56 µm (met2.1,
  met2.6); VPWR and VGND are met4 straps on the tap columns, 1.18 µm wide so
  that a block's met5 strap lands a via4 on them; each rail has a
  met1–met4 stack inside the tap. The macro uses li1–met4; met5 is free.
- **Routing.** OpenROAD's detailed router joins the D/Q pins to the
  flip-flops on the fixed placement (one thread: the same parameters give
  the same .mag), with the tree and supplies as obstructions; Magic reads
  its DEF back (`def read`). The columns are alike (a column's cells, pins
  and tree are column 0's moved by the column pitch), so the router routes
  one column (its rows, the clock row closed, every column's tree and
  supply shapes brought onto it, a strip of each layer's spacing on its
  right edge) and every column takes those wires moved by its pitches:
  each column's clock net sees the same D/Q wires, so the skew between
  columns is the root tree's alone, and the router does one column's work
  (64x8: 13 s of detailed routing in 6 passes, against 380 s in 33 for
  the whole macro).

`make test` signs off the product and a 16-bit variant (`-bits 16 -cols 4`,
to show the generator is parametric) like a cell (tests/macro.mk): Magic DRC
and the kit's KLayout deck on the GDS as a block sees it, netgen LVS of that
GDS's extraction against the parameters' netlist, ngspice on the extraction
with parasitics at tt and ss against the Verilog model, the pins and the LEF
abstract with damaged copies, the clock tree, bad parameters typed in
Magic's console, and the committed views. Figures beside 64 ×
sky130_fd_sc_hs__dfxtp_1 and DFFRAM: [reports/regbank.txt](reports/regbank.txt).

### Its timing views

    % us::views regbank       ;# the product: Liberty at each corner, Verilog with specify, LEF

The build runs the same command in Magic (scripts/cell.tcl, `US_VIEWS`)
after characterizing the product at each corner in make jobs of their own
(`tclsh scripts/char.tcl us_hs333__regbank_64x8 tt`), and commits
`lib/us_hs333__regbank_64x8__tt_025C_1v80.lib` and `__ss_100C_1v60.lib`:
CLK (clock, capacitance, min_pulse_width high and low, internal power of the
tree and flip-flops against CLK transition), D[63:0] and Q[63:0] as buses
with each bit's setup and hold (CLK × D transition) and clock-to-Q,
transition and internal power (CLK transition × Q load), and leakage.

The whole extracted macro (about 2500 transistors) costs far more in ngspice
than a cell, so `us::char` composes its tables (us/char_macro.tcl says how):
one transient of the whole extraction (D held, one CLK pulse per CLK
transition of the index) gives the arrival and transition at every
flip-flop's CLK pin, the recorded clock edges, the CLK pin's capacitance and
the clock energy; the flip-flop's own bench, driven by those recorded edges
with its Q loaded by each table load plus the Q wire's extracted
capacitance, gives clock-to-Q, transition and energy, and bisects setup,
hold and the shortest CLK pulses by the thesis's definition at the macro's
pins (clock-to-Q from CLK to Q, the tree's arrival included, pushed to 1.2 ×
its relaxed value); each bit then takes its own arrival and wires.
Leakage is the sum of the cells'. A corner is one make job of one core
(its CPU: the "macro characterization" rows of
[reports/times.txt](reports/times.txt); the tree transient is about half).

In `make test` (tests/macro.mk): the committed Liberty equals the
regenerated one; OpenSTA reads both corners without a warning and times
in → D and CLK → Q → out of every bit through the macro in
tests/cases/regbank_sta (the spec's block SDC); an independent bench
(tests/benches/macro_timing.py, a deck of its own on the whole extracted
macro, seeded picks per corner) re-simulates clock-to-Q and transitions at a
grid point and bisects a setup and a hold entry, each within the spec's
Liberty tolerance (10 %), and damaged copies of the Liberty (a clock-to-Q
halved, setup and hold swapped, an entry 10.5 % off either way) fail it; the
clock skew, ngspice (the characterization's tree transient) beside OpenSTA
(a structural netlist of the macro, our cells' Liberty and a SPEF of the
same extraction, tests/macro_spef.py), stays within `limits macro skew_max`
at every corner; tests/benches/macro_power.py splits the power at 100, 50,
25 and 12.5 % data activity into tree, flip-flops and data on the whole
extraction, and the Liberty's clock energy and leakage are judged against
it within the same tolerance, with their failing cases
(tests/macro_lib_power.py). The datasheet [docs/datasheet_regbank_64x8.md](docs/datasheet_regbank_64x8.md)
gives these figures at tt and ss beside sky130_fd_sc_hs__dfxtp_1.

## The time of make test

Every recipe line of `make test` runs through `scripts/rule_time.sh`
(make's SHELL), which records its target's wall and CPU seconds;
`tests/rule_times.py` sums them by rule and by stage (cells,
characterization, cell checks, Liberty checks, flip-flop benches, console,
macro build, sims, characterization, re-simulation and power, checks,
block flow and checks) into [reports/times.txt](reports/times.txt), which
names its run (commit, jobs, host, the cores it could use);
`tests/rule_times_check.py` checks its arithmetic in `make test` (a rule's
wall and CPU in both orders of its lines, a garbled line refused).  `make test`
also records its own time as the spec's `test_time` figure when it starts
from a clean build on 2 cores.

The last clean run, as CI runs it (`HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`, commit d328899, on 2 cores of an 8-core AMD EPYC at 2.2 GHz whose
other 6 cores ran a second clean run for its first half): **33.9 min and
67.4 CPU-minutes on 2 cores, 331 checks**; the same commit on 6 cores
(`taskset -c 2-7`) alongside it: 17.4 min; on all 8 cores alone (commit
ecbe4cf): 14.9 min.  The commit before this work
(907a8a0, the same host and command): 85.4 min and 169.1 CPU-minutes.
The spec's `test_time` target is 30 min, a row of the figures not yet met.
The run uses its 2 cores all the time (67.4 CPU-minutes in 33.9 min), so
its time is its CPU: the characterization of the cells (15.1 min, of which
the flip-flops' 8.5), the macro's whole-extraction benches (its
re-simulation and power bench 12.7, characterization 9.4, functional sims
5.1), the flip-flop benches (8.5) and the cell checks (5.7) are most of it
([reports/times.txt](reports/times.txt) has every rule).

What makes it cheaper than it was, each shown to leave every verdict and
committed figure as it was (or inside the spec's tolerances, as said):

- **One model section per deck.** ngspice reads every section of a
  library file it is given: `.lib sky130.lib.spice tt` cost 7-8 s of CPU
  per ngspice start here, most of a small cell's characterization or
  simulation.  Each deck now loads its corner's section alone, copied with
  absolute includes into the run's folder (`us::spec::models`,
  `spec.models`): the same lines, 0.3 s, byte-identical results.
- **The characterizer's steps** (us/char.tcl's `charcfg` says each with its
  measured effect): the arc benches step at a twentieth of the output
  transition from the second slew row on; a flat corner 10 ps before each
  static-current sample ends the trapezoidal ringing that had put arc
  energies up to 6.6 % off (against a 4x finer reference the new values
  are within 0.6 %); the setup/hold runs (cells and the macro) at a 10 ps
  step floor, their bisection bracketed about the entries already found,
  at the same resolution.  Delays and transitions moved by at most 0.4 %,
  setup/hold by at most 1.7 ps, energies by at most 6.5 % (the spec's
  Liberty tolerance is 10 %); the Liberty check passes.
- **The console's us::char** is the build's own characterization of
  dice_tspc_1 typed in Magic (byte-identical to the batch one), judged
  from its log, not run twice.
- **The macro's functional bench**: the same coverage in 22 cycles instead
  of 68 (each index bit and its complement instead of a walking one over
  64 bits, and a lone 1 per column), the damaged netlist still caught.
- **The macro's router** routes one column and gives every column its
  wires moved by the column pitch (the columns are alike): 6 passes and
  13 s instead of 33 and 380 s for 64x8, the same routed DEF on 1, 2 and 8
  threads, and every column's clock net sees the same D/Q wires, so the
  clock skew fell (2.9/3.7 to 2.4/3.0 ps at tt/ss).  This one changes
  the product: 26 of the 128 D pins of 64x8 sit one met2 track over (on
  column 0's places), and its figures moved with its wires (clock-to-Q
  -1.3 %, data energy at 100 % activity +6.8 %: the datasheet).  (Routing
  the whole macro on met1-met2 was as fast but put the skew past the
  spec's limit at ss, and was left out.)
- **KLayout's start** (3 s of CPU): the checks' pya scripts run in KLayout's
  standalone Python module (scripts/kpy.py), and the DRC deck strips its
  input in its own process.  (The XOR distance of 5 cells to their
  nearest kit cell moved in its fourth decimal, e.g. 4.2950 to 4.2951
  µm², with the module's version; every verdict is as before.)

## Layout of the repository

    us/            the package: template.tcl (all figures), paint.tcl (painter procs),
                   cells.tcl (one generator per function), flop.tcl (column painter and
                   router of the storage cells), arrange.tcl (rows for sign-off),
                   views.tcl (LEF and Verilog writers), us.tcl (us::cell, us::views),
                   spec.tcl (us::spec, the reader of spec/), macro.tcl (us::macro),
                   macro_views.tcl (its LEF, Verilog, us::macro_views), char.tcl,
                   char_ff.tcl, char_macro.tcl, liberty.tcl (the characterizer of
                   cells, flip-flops and macros, and the Liberty writer)
    cells/         one folder per cell: .sch .sym .mag .lef .v
    macros/        one folder per macro: .mag .lef .v and .spice (its LVS netlist)
    scripts/       batch entry (cell.tcl), tech LEF and merged LEF writers, spec.tcl
                   (the spec from the shell), check_env.sh (what the machine lacks),
                   console.sh (lines typed into Magic's console), rule_time.sh (make's
                   SHELL: each rule's wall and CPU seconds in make test)
    spec/          us_hs333.tcl: every limit and target, the corners, the block's SDC values
    tests/         the checks (tests.mk, lib.mk, ff.mk, family.mk, flow.mk drive them),
                   damage tests, benches; targets.tcl (the figures not yet met)
    tests/cases/   the inputs the project writes: the routed block, the Liberty check netlist
    flow/          the OpenROAD-flow-scripts platform
    lib/           Liberty at tt and ss, the library's and the regbank's (committed copies of the build's)
    docs/          template drawing and notes
    reports/       signoff.txt, targets.txt and times.txt (committed copies of the last
                   make test; times.txt: each rule's wall and CPU seconds, by stage)

## Tool versions (as found on the machine the library is built and checked with)

| tool | version |
|---|---|
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| xschem | 3.4.7 |
| ngspice | 45 (models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`; each deck loads its corner's section of it, copied with absolute includes into the run's folder by `us::spec::models` / `spec.models`: ngspice reads every section of a library file it is given, 7-8 s of CPU a load here against 0.3 s for one section, with byte-identical results) |
| KLayout | 0.30.8 (the kit's DRC deck); its standalone Python module 0.30.12 (`$PYTHON_EXE`, PyPI `klayout`) runs the checks' pya scripts (scripts/kpy.py: XOR, LEF check, pictures), the same results without the application's 3 s start |
| Icarus Verilog | 13.0 (runs the Verilog models in the simulation check) |
| OpenROAD / OpenROAD-flow-scripts | 26Q2 (the block flow) |
| OpenSTA | 3.1.0 (Liberty check) |
| Yosys | 0.69 (the flow's synthesis of the structural block) |

No named version was unavailable, so no substitute is used.
