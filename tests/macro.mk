# The regbank macros (issue 13): built by us::macro (us/macro.tcl) from the
# library's cells, signed off like a cell (included by the Makefile).
#   product:  regbank -bits 64 -cols 8 -tree h -pins met2
#   variant:  regbank -bits 16 -cols 4 (the generator is parametric)
MACROS := regbank_64x8 regbank_16x4
MARGS_regbank_64x8 := regbank -bits 64 -cols 8 -tree h -pins met2
MARGS_regbank_16x4 := regbank -bits 16 -cols 4 -tree h -pins met2
PRODUCT := regbank_64x8
MPN := $(LIB)__$(PRODUCT)
MNAMES := $(addprefix $(LIB)__,$(MACROS))
# what a macro depends on: the package (its own files too), the cells
MPKG := $(PKG) us/macro.tcl us/macro_views.tcl
MSTAMP = $(B)/macros/$(1)/.done
# the product's views (its Verilog gets a specify block from its timing)
MVIEWSOF = $(if $(filter $(1),$(LIB)__$(PRODUCT)),$(B)/macros/$(1)/.views)
MDIR   = $(B)/macros/$(1)
margs  = $(MARGS_$(patsubst $(LIB)__%,%,$(1)))

# one Magic run: plan, OpenROAD's router, paint, save, GDS, extraction,
# LEF, Verilog, the LVS netlist and the figures
define MACRO_RULE
$(call MSTAMP,$(1)): $(MPKG) scripts/cell.tcl $(foreach n,$(NAMES) $(FNAMES),$(call STAMP,$(n))) $(B)/lef/$(LIB)_tech.tlef | check-env
	@mkdir -p $$(dir $$@)
	US_MACRO="$(call margs,$(1))" US_OUT=$(B) $(MAGIC) scripts/cell.tcl >$$(dir $$@)build.log 2>&1 || { tail -5 $$(dir $$@)build.log; exit 1; }
	@touch $$@
endef
$(foreach m,$(MNAMES),$(eval $(call MACRO_RULE,$(m))))
all: $(foreach m,$(MNAMES),$(call MSTAMP,$(m)))

# what the pin and LEF checks read: the template, the rules, the spec
MPINDEP := tests/macro_pins.sh tests/macro_pins.py us/template.tcl us/flop.tcl us/macro.tcl $(call SPEC,limits.macro) $(SPECPY)

# 1-2: Magic DRC and extraction of the GDS as a block sees it, LVS against
# the parameters' netlist; the KLayout deck on the same GDS
define MACRO_TESTS
$(T)/$(1)/drc_magic.txt $(T)/$(1)/lvs.txt &: $(call MSTAMP,$(1)) tests/macro_signoff.sh tests/strip_top.py tests/block_ext.tcl tests/lvs.sh \
    $(foreach n,$(NAMES) $(FNAMES),$(B)/cells/$(n)/sch.spice) $(DRCSPEC) $(LVSSPEC)
	tests/macro_signoff.sh $(1) $(call MDIR,$(1)) $(B)/gds/$(1).gds $(T)/$(1) $(B) || { cat $(T)/$(1)/drc_magic.txt $(T)/$(1)/lvs.txt; exit 1; }
$(T)/$(1)/drc_klayout.txt: $(T)/$(1)/drc_magic.txt tests/drc_klayout.sh tests/lyrdb_count.py $(DRCSPEC)
	tests/drc_klayout.sh --asis $$@ $(T)/$(1)/$(1).gds || { cat $$@; exit 1; }
# the clock tree: equal branches, every flip-flop two buffers from CLK
$(T)/$(1)/tree.txt: $(call MSTAMP,$(1)) tests/macro_tree.tcl $(MPKG) $(call SPEC,limits.macro) $(SPECTCL)
	tclsh tests/macro_tree.tcl $(B) $(1) $$@ -- $(call margs,$(1)) || { cat $$@; exit 1; }
# 4-5: the pins (on the met2 tracks, at the edge, width and area, the
# layout's labels) and the LEF abstract (CLASS BLOCK, SIZE on the site
# grid, OBS on every layer used, pins reachable); the damaged copies of
# both (pins moved off the track by 5 nm and half a pitch, in the layout
# and the LEF; a Q pin pulled back; abstract faults) each caught by name
$(T)/$(1)/pins.txt: $(call MSTAMP,$(1)) $(MPINDEP)
	US_OUT=$(B) tests/macro_pins.sh $(1) $$@ pins || { cat $$@; exit 1; }
$(T)/$(1)/lef.txt: $(call MSTAMP,$(1)) $(MPINDEP)
	US_OUT=$(B) tests/macro_pins.sh $(1) $$@ lef || { cat $$@; exit 1; }
$(T)/$(1)/pin_damage.txt: $(call MSTAMP,$(1)) $(MPINDEP) tests/macro_damage.sh tests/macro_damage.py
	US_OUT=$(B) tests/macro_damage.sh $(1) $$@ || { cat $$@; exit 1; }
# 3: ngspice on the extraction with parasitic C at each corner of the spec:
# the spec's sequences (zeros, ones, each index bit and its complement, a
# lone 1 per column) clocked through CLK, every Q checked every cycle
# against the Verilog model (iverilog)
$(T)/$(1)/sim_%.txt: $(call MSTAMP,$(1)) $(call MVIEWSOF,$(1)) tests/macrosim.sh tests/benches/macro_sim.py tests/benches/ff_func.py $(SPECPY) \
    $(call SPEC,limits.macro) $(call SPEC,limits.ff) $(call SPEC,limits.sim) $(call SPEC,corners) $(call SPEC,kit) $(call SPEC,block_sdc)
	US_OUT=$(B) tests/macrosim.sh $(1) $$* $$@ || { cat $$@; exit 1; }
# 6: the committed views equal the regenerated ones
$(T)/$(1)/views.txt: $(call MSTAMP,$(1)) $(call MVIEWSOF,$(1)) tests/views_equal.sh
	tests/views_equal.sh macros/$(patsubst $(LIB)__%,%,$(1)) $(call MDIR,$(1)) $(1) $$@ "mag lef v spice" || { cat $$@; exit 1; }
endef
$(foreach m,$(MNAMES),$(eval $(call MACRO_TESTS,$(m))))

MCHECKS := drc_magic drc_klayout lvs tree pins lef pin_damage views $(addprefix sim_,$(CORNERS))
MRESULTS := $(foreach m,$(MNAMES),$(foreach c,$(MCHECKS),$(T)/$(m)/$(c).txt))

# bad parameters refused with a message naming the culprit, nothing
# written; the small variant built as typed in Magic's console equals the
# build's (the generator is deterministic)
$(T)/macro_badinput.txt: $(MPKG) tests/macro_badinput.sh $(call MSTAMP,$(LIB)__regbank_16x4)
	tests/macro_badinput.sh $(B) $@ || { cat $@; exit 1; }
MRESULTS += $(T)/macro_badinput.txt

# the report beside the kit and DFFRAM, and the product's datasheet; the
# product's area per bit is the figure of the spec's regbank_area target
$(B)/reports/regbank.txt $(B)/figures/regbank.txt $(B)/docs/datasheet_$(PRODUCT).md &: \
    $(foreach m,$(MNAMES),$(call MSTAMP,$(m)) $(foreach c,$(MCHECKS),$(T)/$(m)/$(c).txt)) \
    $(foreach c,$(CORNERS),$(B)/char/$(c)/$(MPN).tbl $(KFFB)/dfxtp_1_$(c)_timing.txt) $(T)/$(MPN)/skew.txt \
    $(T)/$(MPN)/macro_power_tt.txt $(KFFB)/dfxtp_1_tt_power.txt \
    tests/macro_report.tcl $(call SPEC,targets) $(call SPEC,kit) $(call SPEC,corners) $(SPECTCL)
	@mkdir -p $(B)/reports
	tclsh tests/macro_report.tcl $(B) $(B)/reports/regbank.txt $(B)/figures/regbank.txt $(LIB)__$(PRODUCT) $(MNAMES)
FIGURES += $(B)/figures/regbank.txt

# a picture of each macro's layout (build/png/), as wide as the macro is
$(foreach m,$(MNAMES),$(B)/png/$(m).png): $(B)/png/%.png: $(B)/macros/%/.done scripts/png.py
	@mkdir -p $(dir $@)
	$(KL) scripts/png.py -rd gds=$(B)/gds/$*.gds -rd png=$@ -rd size=$$(awk '/^width_um/{w=$$2} /^height_um/{h=$$2} END{printf "%dx%d", 1600, 1600*h/w+40}' $(B)/macros/$*/$*.figures) \
	  -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp >/dev/null 2>&1
all: $(foreach m,$(MNAMES),$(B)/png/$(m).png)

# damaged copies of the product (each check must fail on its own fault):
# a met4 square 0.295 um from a supply strap (one grid step inside met4.2)
# must be flagged by both decks and 0.300 by neither; two flip-flops' D
# swapped in the LVS netlist must fail LVS
MD := $(T)/macro_damage
$(MD)/drc.txt: $(T)/$(MPN)/drc_klayout.txt tests/macro_damage_drc.py tests/block_ext.tcl tests/drc_klayout.sh $(DRCSPEC)
	@mkdir -p $(MD)
	klayout -b -r tests/macro_damage_drc.py -rd gds=$(T)/$(MPN)/$(MPN).gds -rd cell=$(MPN) -rd out=$(MD)/$(MPN) >$(MD)/damage.log 2>&1
	@set -e; line=""; ok=1; for k in at past; do mkdir -p $(MD)/$$k; cp $(MD)/$(MPN)_$$k.gds $(MD)/$$k/$(MPN).gds; \
	  US_GDS=$(MD)/$$k/$(MPN).gds US_TOP=$(MPN) US_DIR=$(MD)/$$k $(MAGIC) tests/block_ext.tcl >$(MD)/$$k/magic.log 2>&1; \
	  m=$$(cut -d' ' -f1 $(MD)/$$k/drc_count.txt); \
	  tests/drc_klayout.sh --asis $(MD)/$$k/klayout.txt $(MD)/$$k/$(MPN).gds || true; \
	  kl=$$(sed 's/^[A-Z]* [^=]*=//; s/ .*//' $(MD)/$$k/klayout.txt); \
	  line="$$line $$k: magic=$$m klayout=$$kl;"; \
	  if [ $$k = at ] && { [ "$$m" != 0 ] || [ "$$kl" != 0 ]; }; then ok=0; fi; \
	  if [ $$k = past ] && { [ "$$m" = 0 ] || [ "$$kl" = 0 ]; }; then ok=0; fi; done; \
	 if [ $$ok = 1 ]; then echo "PASS met4 0.300 from a strap clean, 0.295 flagged by both decks:$$line" >$@; \
	 else echo "FAIL met4 spacing one step each side:$$line" >$@; cat $@; exit 1; fi
$(MD)/lvs.txt: $(T)/$(MPN)/lvs.txt tests/lvs.sh $(LVSSPEC)
	@mkdir -p $(MD)
	awk '/^Xff_0 /{$$3="D[1]"} /^Xff_1 /{$$3="D[0]"} {print}' $(T)/$(MPN)/sch.spice >$(MD)/sch_swapped.spice
	@! cmp -s $(MD)/sch_swapped.spice $(T)/$(MPN)/sch.spice
	tests/lvs.sh $(T)/$(MPN)/ext/$(MPN).spice $(MD)/sch_swapped.spice $(MPN) $(MD)/lvs_swapped.txt || true
	@# (the result's "(see <file>)" names a folder of this machine: left out)
	@if grep -q ^FAIL $(MD)/lvs_swapped.txt; then echo "PASS D[0]/D[1] swapped in the netlist caught: $$(sed 's/ (see .*//' $(MD)/lvs_swapped.txt)" >$@; \
	 else echo "FAIL D[0]/D[1] swapped not caught by LVS" >$@; cat $@; exit 1; fi
# two Q nets of the small variant swapped: the bench must fail on them
MSV := $(LIB)__regbank_16x4
$(MD)/sim.txt: $(call MSTAMP,$(MSV)) tests/macrosim.sh tests/benches/macro_sim.py tests/benches/ff_func.py $(SPECPY) \
    $(call SPEC,limits.macro) $(call SPEC,limits.ff) $(call SPEC,limits.sim) $(call SPEC,corners) $(call SPEC,kit) $(call SPEC,block_sdc)
	@mkdir -p $(MD)
	US_OUT=$(B) tests/macrosim.sh $(MSV) tt $@ --damaged || { cat $@; exit 1; }
MRESULTS += $(MD)/drc.txt $(MD)/lvs.txt $(MD)/sim.txt
RESULTS += $(MRESULTS)

# ---- the product's timing views (issue 14) ----
# its characterization at each corner, one job each (us/char_macro.tcl: the
# extracted tree in ngspice composed with the cells' characterizations of
# that corner), then its views through the console command, `us::views` in
# Magic: the Liberty of each corner, the Verilog model with a specify block
# from tt, the LEF abstract.  The variant has no timing views.
MCHARDEPS := $(CHARDEPS) us/char_macro.tcl
define MCHAR_RULE
$(B)/char/$(1)/$(MPN).tbl: $(call MSTAMP,$(MPN)) $(MCHARDEPS) $(foreach n,$(NAMES) $(FNAMES),$(B)/char/$(1)/$(n).tbl)
	tclsh scripts/char.tcl $(MPN) $(1) >/dev/null
endef
$(foreach c,$(CORNERS),$(eval $(call MCHAR_RULE,$(c))))
MLIBOF = $(B)/lib/$(MPN)__$(shell tclsh scripts/spec.tcl get corners $(1) lib).lib
MLIBFILES := $(foreach c,$(CORNERS),$(call MLIBOF,$(c)))
MVIEWS := $(call MDIR,$(MPN))/.views
$(MVIEWS) $(MLIBFILES) &: $(foreach c,$(CORNERS),$(B)/char/$(c)/$(MPN).tbl) $(MPKG) us/char.tcl us/char_macro.tcl us/liberty.tcl scripts/cell.tcl
	US_VIEWS=$(MPN) US_OUT=$(B) $(MAGIC) scripts/cell.tcl >$(call MDIR,$(MPN))/views.log 2>&1 || { tail -5 $(call MDIR,$(MPN))/views.log; exit 1; }
	@touch $(MVIEWS)
all: $(MVIEWS)
# the committed Liberty of the product equals the regenerated one
$(T)/$(MPN)/lib_equal.txt: $(MLIBFILES)
	@mkdir -p $(dir $@)
	@bad=""; for l in $(notdir $(MLIBFILES)); do cmp -s lib/$$l $(B)/lib/$$l || bad="$$bad $$l"; done; \
	 if [ -z "$$bad" ]; then echo "PASS committed Liberty of $(MPN) equals regenerated ($(CORNERS))" >$@; \
	 else echo "FAIL Liberty differs:$$bad (make update and review)" >$@; cat $@; exit 1; fi
RESULTS += $(T)/$(MPN)/lib_equal.txt
# the product's clock skew, ngspice (its tree bench) beside OpenSTA (below),
# against limits macro skew_max at every corner; the figures of the spec's
# regbank_skew target
$(T)/$(MPN)/skew.txt $(B)/figures/regbank_timing.txt &: $(foreach c,$(CORNERS),$(B)/char/$(c)/$(MPN).tbl $(T)/$(MPN)/sta_skew_$(c).txt) \
    tests/macro_skew.tcl $(call SPEC,limits.macro) $(call SPEC,corners) $(SPECTCL)
	tclsh tests/macro_skew.tcl $(B) $(MPN) $(T)/$(MPN)/skew.txt $(B)/figures/regbank_timing.txt || { cat $(T)/$(MPN)/skew.txt; exit 1; }
RESULTS += $(T)/$(MPN)/skew.txt
FIGURES += $(B)/figures/regbank_timing.txt
# ---- end of the product's timing views ----

# ---- issue 14, "Verilog and skew", OpenSTA's side (helper block: tests/macro_spef.py,
# tests/macro_sta.sh/.tcl, tests/regbank_sta.sh/.tcl, tests/cases/regbank_sta) ----
# each macro's structural netlist from its LVS source and the SPEF of its
# wiring from its extraction (top-level C, coupling lumped to ground; every
# net's total positive), then OpenSTA at each corner of the spec: the rise
# latency at every flip-flop's CLK pin, min, max and skew
define MACRO_STA
$(T)/$(1)/spef.txt $(T)/$(1)/$(1)_struct.v $(T)/$(1)/$(1).spef &: $(call MSTAMP,$(1)) tests/macro_spef.py
	python3 tests/macro_spef.py $(1) $(call MDIR,$(1)) $(B)/cells $(T)/$(1) >/dev/null || { cat $(T)/$(1)/spef.txt; exit 1; }
$(T)/$(1)/sta_skew_%.txt: $(T)/$(1)/spef.txt $(LIBFILES) tests/macro_sta.sh tests/macro_sta.tcl us/char.tcl \
    $(call SPEC,corners) $(call SPEC,block_sdc) $(SPECTCL)
	US_OUT=$(B) tests/macro_sta.sh $(1) $$* $$@ || { cat $$@; exit 1; }
endef
$(foreach m,$(MNAMES),$(eval $(call MACRO_STA,$(m))))
MSTA_RESULTS := $(foreach m,$(MNAMES),$(T)/$(m)/spef.txt $(foreach c,$(CORNERS),$(T)/$(m)/sta_skew_$(c).txt))
RESULTS += $(MSTA_RESULTS)
# the product's own Liberty (<lib>__<product>__<corner lib>.lib)
# read by OpenSTA with the case tests/cases/regbank_sta (buffers in and out,
# its SDC the spec's block_sdc): in -> D and CLK -> Q -> out setup and hold
# slack of every bit, no warning, no unconstrained path
define MACRO_LIB_STA
$(T)/$(MPN)/regbank_sta_$(1).txt: $(call MLIBOF,$(1)) $(call LIBOF,$(1)) $(call MSTAMP,$(MPN)) tests/regbank_sta.sh tests/regbank_sta.tcl \
    tests/sdc_check.tcl tests/cases/regbank_sta/regbank_top.v tests/cases/regbank_sta/regbank_top.sdc \
    $(call SPEC,corners) $(call SPEC,block_sdc) $(SPECTCL)
	US_OUT=$(B) tests/regbank_sta.sh $(MPN) $(1) $$@ || { cat $$@; exit 1; }
endef
$(foreach c,$(CORNERS),$(eval $(call MACRO_LIB_STA,$(c))))
MLIB_STA_RESULTS := $(foreach c,$(CORNERS),$(T)/$(MPN)/regbank_sta_$(c).txt)
RESULTS += $(MLIB_STA_RESULTS)
# ---- end of the issue-14 OpenSTA block ----

# ---- issue 14, the macro's Liberty re-simulated on the whole extraction and
# the clock-tree power (helper block: tests/benches/macro_timing.py,
# tests/benches/macro_power.py) ----
# one simulation job per corner: seeded picks (a Q bit and a grid point of its
# clock-to-Q and transition tables, a D bit and a point of its setup table and
# of its hold table) simulated on the product's extraction with a deck of its
# own (not the characterizer's); the measured values only, judged below, so
# that the damaged copies are judged without simulating again
MTIME := tests/benches/macro_timing.py
MTDEPS := $(MTIME) tests/benches/ff_func.py $(SPECPY) $(call SPEC,limits.liberty) $(call SPEC,corners) $(call SPEC,kit)
define MTIME_SIM
$(T)/$(MPN)/macro_timing_$(1).txt: $(call MSTAMP,$(MPN)) $(call MLIBOF,$(1)) $(MTDEPS)
	@mkdir -p $(T)/$(MPN)
	US_OUT=$(B) python3 $(MTIME) $(MPN) $(1) --lib $(call MLIBOF,$(1)) --out $(T)/$(MPN)/macro_timing_$(1) --result $$@ >/dev/null || { cat $$@; exit 1; }
endef
$(foreach c,$(CORNERS),$(eval $(call MTIME_SIM,$(c))))
# each corner's measured values against its Liberty (limits liberty tol), and
# damaged copies of the Liberty written from the real one (the checked
# clock-to-Q halved, setup and hold swapped, each checked entry one step past
# the limit on either side, which must fail, and one step inside, which must pass)
MTPAIRS := $(foreach c,$(CORNERS),$(T)/$(MPN)/macro_timing_$(c).txt $(call MLIBOF,$(c)))
$(T)/$(MPN)/macro_timing_judge.txt: $(MTPAIRS) $(MTIME) $(SPECPY) $(call SPEC,limits.liberty)
	python3 $(MTIME) judge $@ $(MTPAIRS) >/dev/null || { cat $@; exit 1; }
$(T)/$(MPN)/macro_timing_damage.txt: $(MTPAIRS) $(MTIME) $(SPECPY) $(call SPEC,limits.liberty)
	@rm -rf $(T)/$(MPN)/macro_timing_damage
	python3 $(MTIME) damage $@ $(T)/$(MPN)/macro_timing_damage $(MTPAIRS) >/dev/null || { cat $@; exit 1; }
# the clock tree's, the flip-flops' and the data's power at 100/50/25/12.5 %
# data activity (500 MHz, ff_bench.py's definitions) and the macro's leakage, tt
MPWR_CORNER := tt
$(T)/$(MPN)/macro_power_$(MPWR_CORNER).txt: $(call MSTAMP,$(MPN)) tests/benches/macro_power.py tests/benches/ff_bench.py \
    tests/benches/ff_func.py $(SPECPY) $(call SPEC,limits.sim) $(call SPEC,limits.liberty) $(call SPEC,block_sdc) \
    $(call SPEC,corners) $(call SPEC,kit)
	@mkdir -p $(T)/$(MPN)
	US_OUT=$(B) python3 tests/benches/macro_power.py $(MPN) $(MPWR_CORNER) --out $(T)/$(MPN)/macro_power_$(MPWR_CORNER) --result $@ >/dev/null || { cat $@; exit 1; }
# the Liberty's clock power and leakage at that corner against the power
# bench (tests/macro_lib_power.py), with its failing cases
$(T)/$(MPN)/lib_power.txt: $(T)/$(MPN)/macro_power_$(MPWR_CORNER).txt $(call MLIBOF,$(MPWR_CORNER)) tests/macro_lib_power.py \
    $(SPECPY) $(call SPEC,limits.liberty)
	python3 tests/macro_lib_power.py $@ $< $(call MLIBOF,$(MPWR_CORNER)) >/dev/null || { cat $@; exit 1; }
RESULTS += $(foreach c,$(CORNERS),$(T)/$(MPN)/macro_timing_$(c).txt) $(T)/$(MPN)/macro_timing_judge.txt \
    $(T)/$(MPN)/macro_timing_damage.txt $(T)/$(MPN)/macro_power_$(MPWR_CORNER).txt $(T)/$(MPN)/lib_power.txt
# ---- end of the issue-14 re-simulation and power block ----
