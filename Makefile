# Uskein standard-cell library (sky130A, hs333 template).
#   make        build every cell: .mag, GDS, extraction, LEF, Verilog, merged LEF
#   make test   sign-off of every cell; prints reports/signoff.txt
#   make update copy the regenerated small views into cells/ (then commit)
ROOT    := $(abspath .)
B       := $(ROOT)/build
# every recipe line runs in bash through scripts/rule_time.sh, which in
# make test (US_TIMES set) appends its target's wall and CPU seconds to
# $(TIMES), the per-rule time table's input (tests/rule_times.py)
SHELL    = $(ROOT)/scripts/rule_time.sh $@
TIMES   := $(B)/times/rules.tsv
LIB     := us_hs333
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
# a pya script run in KLayout's standalone Python module (scripts/kpy.py,
# PYTHON_EXE): the same script as `klayout -b -r`, without the
# application's start (3 s of CPU each here against 0.2 s)
KL      := $(or $(PYTHON_EXE),python3) $(ROOT)/scripts/kpy.py
# the files `package require us` loads (us/us.tcl) that paint and write a
# cell: a cell depends on these.  The package also loads the characterizer
# and the Liberty writer (us/char.tcl and what it sources, for us::char and
# us::cell in Magic's console); they are not listed on purpose: a
# characterizer change re-characterizes the cells (CHARDEPS), it must not
# rebuild them, and the batch build (scripts/cell.tcl) does not characterize
PKG     := $(addprefix us/,us.tcl pkgIndex.tcl template.tcl paint.tcl flop.tcl cells.tcl arrange.tcl views.tcl)

# function_drive of every cell of the library
CELLS := tap_1 fill_1 fill_2 fill_4 fill_8 decap_4 decap_8 conb_1 \
         inv_1 inv_2 inv_4 inv_8 inv_12 inv_16 buf_1 buf_2 buf_4 buf_8 buf_16 \
         clkinv_2 clkinv_4 clkinv_8 clkbuf_1 clkbuf_2 clkbuf_4 clkbuf_8 clkbuf_16
NAMES := $(addprefix $(LIB)__,$(CELLS))
# storage cells (issue 6): signed off like the row cells, functional test on
# the extraction instead of the combinational one; characterized (clock-to-Q,
# setup/hold) into the same Liberty files
FLOPS  := msdff_1 dice_tspc_1 cpser_1
FNAMES := $(addprefix $(LIB)__,$(FLOPS))
# "dice_tspc_1" -> "dice_tspc 1": function and drive for us::cell
fd = $(patsubst %_$(lastword $(subst _, ,$(1))),%,$(1)) $(lastword $(subst _, ,$(1)))
STAMP  = $(B)/cells/$(1)/.done
# one part of the spec (dotted path, e.g. limits.sim) as a make dependency:
# rewritten only when that part changes, so editing one limit re-runs only
# the checks that read it (scripts/spec.tcl section)
SPECSRC := spec/$(LIB).tcl us/spec.tcl scripts/spec.tcl
SPEC     = $(B)/spec/$(1).txt
# the spec's corners and the Liberty file of each (<lib>__<corner lib>.lib);
# without tclsh there are none, and make check-env names the missing tool
CORNERS := $(shell tclsh scripts/spec.tcl corners 2>/dev/null)
$(if $(CORNERS),,$(if $(shell command -v tclsh),$(error no corners from the spec (tclsh scripts/spec.tcl corners))))
LIBOF    = $(B)/lib/$(LIB)__$(shell tclsh scripts/spec.tcl get corners $(1) lib).lib
LIBFILES := $(foreach c,$(CORNERS),$(call LIBOF,$(c)))

.PHONY: all test test-run release update clean check-env charlib compare-ff
# a check that fails leaves no result file behind, so the next run repeats it
.DELETE_ON_ERROR:
# cells whose Verilog carries a specify block with delays from their tt
# characterization
ARCS  := $(filter $(LIB)__inv_% $(LIB)__buf_% $(LIB)__clkinv_% $(LIB)__clkbuf_%,$(NAMES))
all: check-env $(foreach n,$(NAMES) $(FNAMES),$(call STAMP,$(n))) $(foreach n,$(ARCS) $(FNAMES),$(B)/cells/$(n)/.specify) \
     $(B)/lef/$(LIB).lef $(B)/lef/$(LIB)_tech.tlef $(foreach n,$(NAMES) $(FNAMES),$(B)/png/$(n).png) \
     $(LIBFILES)

# every tool, the kit (PDK=nokit or a PDK_ROOT without it is refused) and
# FLOW_HOME, each named when missing (scripts/check_env.sh)
check-env:
	@/bin/bash scripts/check_env.sh

# one Magic run paints, saves, writes GDS, extracts and writes LEF/Verilog
$(B)/cells/$(LIB)__%/.done: $(PKG) scripts/cell.tcl | check-env
	@mkdir -p $(dir $@)
	US_CELL="$(call fd,$*)" US_OUT=$(B) $(MAGIC) scripts/cell.tcl >$(dir $@)build.log 2>&1 || { tail -5 $(dir $@)build.log; exit 1; }
	@touch $@

# the specify block from the cell's tt characterization (us::ch::specify:
# the arc's delay at the cin point; flip-flops: clock-to-Q, setup and hold),
# as us::cell and us::views write it in Magic's console
$(B)/cells/%/.specify: $(B)/char/tt/%.tbl scripts/specify.tcl us/views.tcl us/liberty.tcl us/char.tcl
	tclsh scripts/specify.tcl $(B)/cells/$* $<
	@touch $@

# a picture of each layout for the docs (build/png/, not committed)
$(B)/png/%.png: $(B)/cells/%/.done scripts/png.py
	@mkdir -p $(dir $@)
	$(KL) scripts/png.py -rd gds=$(B)/gds/$*.gds -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp >/dev/null 2>&1

# Liberty from ngspice on the extracted cells: one characterization per cell
# and corner (models loaded once per run), then one library per corner
CHARDEPS := us/char.tcl us/char_ff.tcl us/template.tcl us/spec.tcl scripts/char.tcl $(call SPEC,corners) $(call SPEC,kit) $(call SPEC,limits.liberty.ff_push) $(call STAMP,$(LIB)__inv_1)
# the writer: the libraries depend on it, the .tbl files do not
LIBDEPS  := $(CHARDEPS) us/liberty.tcl
define CHAR_RULE
$(B)/char/$(1)/%.tbl: $(B)/cells/%/.done $(CHARDEPS)
	tclsh scripts/char.tcl $$* $(1) >/dev/null
endef
define LIB_RULE
$(call LIBOF,$(1)): $(foreach n,$(NAMES) $(FNAMES),$(B)/char/$(1)/$(n).tbl) $(LIBDEPS)
	tclsh scripts/char.tcl --lib $(1) $(NAMES) $(FNAMES)
endef
$(foreach c,$(CORNERS),$(eval $(call CHAR_RULE,$(c)))$(eval $(call LIB_RULE,$(c))))
# dice_tspc_1's tables: the console command of the README typed in Magic
# (scripts/console.sh), every corner in one run; tests/console.sh judges
# its log instead of simulating the same command twice
CONSOLE_CHAR := t char {us::char dice_tspc -corners {$(CORNERS)} -load {inv_1 x5}}
$(foreach c,$(CORNERS),$(B)/char/$(c)/$(LIB)__dice_tspc_1.tbl) $(B)/char/console_char.log &: \
    $(call STAMP,$(LIB)__dice_tspc_1) $(CHARDEPS) $(PKG) us/macro.tcl us/macro_views.tcl us/char_macro.tcl us/liberty.tcl scripts/console.sh
	@mkdir -p $(B)/char
	echo '$(CONSOLE_CHAR)' >$(B)/char/console_char.tcl
	scripts/console.sh $(B) $(B) $(B)/char/console_char.log <$(B)/char/console_char.tcl
	@grep -q '^DONE char: ' $(B)/char/console_char.log || { tail -5 $(B)/char/console_char.log; exit 1; }

# schematic netlist for LVS, exported by xschem from the committed .sch
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
define SCH_RULE
$(B)/cells/$(LIB)__$(1)/sch.spice: cells/$(1)/$(LIB)__$(1).sch
	@mkdir -p $$(dir $$@)
	@# a HOME of the build's own: xschem makes ~/.xschem at its first start,
	@# and parallel first starts race for it (and a user's settings stay out)
	@mkdir -p $(B)/home/.xschem
	cd $$(dir $$@) && HOME=$(B)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set top_subckt 1' \
	  -o $$(dir $$@) -N sch.spice $(ROOT)/$$< >xschem.log 2>&1
	@test -s $$@
endef
$(foreach c,$(CELLS) $(FLOPS),$(eval $(call SCH_RULE,$(c))))

$(B)/lef/$(LIB).lef: $(foreach n,$(NAMES) $(FNAMES),$(call STAMP,$(n))) scripts/merge_lef.sh
	@mkdir -p $(dir $@)
	scripts/merge_lef.sh $@ $(foreach n,$(NAMES) $(FNAMES),$(B)/cells/$(n)/$(n).lef)

$(B)/lef/$(LIB)_tech.tlef: $(PKG) scripts/techlef.tcl
	@mkdir -p $(dir $@)
	tclsh scripts/techlef.tcl $@

update: all
	@# a .mag whose only change is Magic's save timestamp is left as it is
	@for c in $(CELLS) $(FLOPS); do n=$(LIB)__$$c; for e in mag lef v; do \
	  cmp -s <(grep -v '^timestamp ' $(B)/cells/$$n/$$n.$$e) <(grep -v '^timestamp ' cells/$$c/$$n.$$e 2>/dev/null) \
	  || cp $(B)/cells/$$n/$$n.$$e cells/$$c/; done; done
	cp $(B)/lef/$(LIB).lef lef/
	@mkdir -p lib; cp $(LIBFILES) $(MLIBFILES) lib/
	@for m in $(MACROS); do n=$(LIB)__$$m; mkdir -p macros/$$m; for e in mag lef v spice; do \
	  cmp -s <(grep -v '^timestamp ' $(B)/macros/$$n/$$n.$$e) <(grep -v '^timestamp ' macros/$$m/$$n.$$e 2>/dev/null) \
	  || cp $(B)/macros/$$n/$$n.$$e macros/$$m/; done; done
	@for d in $(B)/docs/datasheet_*.md; do if [ -f $$d ]; then cp $$d docs/; fi; done
	@mkdir -p reports; for r in signoff family_vs_kit block_vs_kit targets regbank times; do if [ -f $(B)/reports/$$r.txt ]; then cp $(B)/reports/$$r.txt reports/; fi; done

$(B)/spec/%.txt: $(SPECSRC)
	@tclsh scripts/spec.tcl section $* $@

include tests/tests.mk
include tests/lib.mk
include tests/ff.mk
include tests/family.mk
include tests/flow.mk
include tests/macro.mk

# the report over every check, cells and block
$(B)/reports/signoff.txt: $(RESULTS) $(BLOCK_RESULTS) tests/report.tcl us/spec.tcl $(call SPEC,corners)
	@mkdir -p $(dir $@)
	tclsh tests/report.tcl $(B) $@ $(NAMES) $(FNAMES)

# make test: every check, then the list of the spec's targets not yet met
# (tests/targets.tcl).  Its own time is a figure: from a clean build on 2
# cores it is the 2-core time the spec aims at; otherwise it is noted only.
test:
	@start=$$(date +%s); clean=$$([ -e $(B)/cells ] && echo 0 || echo 1); \
	 US_TIMES=$(TIMES) $(MAKE) --no-print-directory test-run || exit 1; \
	 tclsh tests/test_time.tcl $$start $$clean $$(nproc) $(B)/figures/make_test.txt; \
	 US_JOBS="$(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))" python3 tests/rule_times.py $(TIMES) $$start $(B) $(B)/reports/times.txt || exit 1; \
	 tclsh tests/targets.tcl $(B)/figures $(B)/reports/targets.txt || exit 1; \
	 cat $(B)/reports/targets.txt; \
	 p=0; f=0; for r in $(RESULTS) $(BLOCK_RESULTS); do case "$$(head -1 $$r 2>/dev/null)" in PASS*) p=$$((p+1));; *) f=$$((f+1));; esac; done; \
	 echo "checks: $$p passed, $$f failed"; [ $$f = 0 ]

test-run: all $(B)/reports/signoff.txt $(B)/reports/family_vs_kit.txt $(FIGURES)
	@cat $(B)/reports/family_vs_kit.txt
	@cat $(B)/reports/signoff.txt
	@cmp -s $(B)/reports/signoff.txt reports/signoff.txt || echo "note: reports/signoff.txt differs from the committed copy (make update)"

# a release is tagged only when every target of the spec is met
release: test
	@tclsh tests/targets.tcl --release $(B)/figures $(B)/reports/targets.txt \
	 || { echo "make release: refused: the spec's targets above are not yet met"; exit 1; }
	@test -n "$(TAG)" || { echo "make release: give the tag, e.g. make release TAG=v1.0"; exit 1; }
	git tag -a $(TAG) -m "us_hs333 $(TAG): every target of spec/$(LIB).tcl met"

# CharLib (PyPI, in a venv under build/) beside us::char on inv_1 and buf_4 at
# tt, and our delays beside the kit's: reports/charlib_vs_us.txt (~12 min;
# a measurement, not part of make test)
charlib: all
	tests/charlib/run.sh

# our flip-flops beside the kit's dfxtp_1 (extracted from the kit GDS into
# build/kit, for the comparison only: its tt benches give the flip-flop
# targets' ratios in make test, tests/ff.mk): reports/ff_vs_dfxtp.txt
$(B)/kit/sky130_fd_sc_hs__dfxtp_1.pex.spice: scripts/kit_extract.tcl $(call SPEC,kit)
	@mkdir -p $(dir $@)
	cd $(dir $@) && US_KITCELL=sky130_fd_sc_hs__dfxtp_1 $(MAGIC) $(ROOT)/scripts/kit_extract.tcl >kit_extract.log 2>&1
	@test -s $@
# and the benches of all four (tests/benches/ff_bench.py): reports/ff_bench.txt
# and the datasheets docs/datasheet_<cell>.md, generated by tests/ff_report.py
compare-ff: $(B)/kit/sky130_fd_sc_hs__dfxtp_1.pex.spice $(foreach n,$(FNAMES),$(call STAMP,$(n))) tests/ff_compare.sh \
            $(FFB_RESULTS) $(KFFB_RESULTS) tests/ff_report.py
	tests/ff_compare.sh reports/ff_vs_dfxtp.txt
	python3 tests/ff_report.py --build $(B) --report reports/ff_bench.txt --datasheets docs

clean:
	rm -rf $(B)
