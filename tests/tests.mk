# Sign-off of every cell (included by the Makefile).  Each check writes one
# result file whose first line starts with PASS or FAIL; a FAIL stops make.
T      := $(B)/test
TAPN   := $(LIB)__tap_1
STAMPN  = $(B)/cells/$(1)/.done
# the spec's readers each check loads (Tcl, shell, Python), and what the
# painter's side bands (scripts/figure.tcl) are derived from
SPECTCL := us/spec.tcl
SPECSH  := scripts/spec.tcl us/spec.tcl
SPECPY  := tests/spec.py
BANDFIG := scripts/figure.tcl us/flop.tcl us/template.tcl
# what each kind of check reads from the spec
SIMSPEC := $(call SPEC,limits.sim) $(call SPEC,corners) $(call SPEC,kit) $(SPECTCL)
DRCSPEC := $(call SPEC,limits.drc) $(SPECSH)
LVSSPEC := $(call SPEC,limits.lvs) $(SPECSH)
LEFSPEC := $(call SPEC,limits.lef) $(SPECPY)
XORSPEC := $(call SPEC,limits.xor) $(SPECPY)

# extracted simulation: combinational cells against their Verilog model;
# flip-flops by the functional bench (random bits, Q checked every cycle)
define COMB_SIM
$(T)/$(1)/sim_%.txt: $(call STAMPN,$(1)) $(call STAMPN,$(LIB)__inv_1) tests/sim.tcl $(SIMSPEC)
	tclsh tests/sim.tcl $(1) $$* $$@ || { cat $$@; exit 1; }
endef
# (the spec parts the flip-flop bench reads are its prerequisites in tests/ff.mk)
define FF_SIM
$(T)/$(1)/sim_%.txt: $(call STAMPN,$(1)) tests/benches/ff_func.py tests/benches/ff_tb.sp.in
	tests/ffsim.sh $(1) $$* $$@ || { cat $$@; exit 1; }
endef

# per cell: Magic DRC (+ arrangement GDS and flat extraction), KLayout DRC,
# LVS, tie LVS, extracted simulation at tt and ss, XOR, views, LEF check
define CELL_TESTS
$(T)/$(1)/drc_magic.txt: $(call STAMPN,$(1)) $(call STAMPN,$(TAPN)) tests/drc_magic.tcl $(DRCSPEC)
	@mkdir -p $$(dir $$@)
	US_CELLS=$(1) US_NAME=$(1) US_OUT=$(B) US_RES=$$@ $(MAGIC) tests/drc_magic.tcl >$$(dir $$@)drc_magic.log 2>&1
	@grep -q ^PASS $$@ || { cat $$@; exit 1; }
$(T)/$(1)/drc_klayout.txt: $(T)/$(1)/drc_magic.txt tests/drc_klayout.sh tests/lyrdb_count.py $(DRCSPEC)
	tests/drc_klayout.sh $$@ $(T)/$(1)/$(1)_taps.gds $(T)/$(1)/$(1)_array.gds || { cat $$@; exit 1; }
$(T)/$(1)/lvs.txt: $(call STAMPN,$(1)) $(B)/cells/$(1)/sch.spice tests/lvs.sh $(LVSSPEC)
	tests/lvs.sh $(B)/cells/$(1)/$(1).lvs.spice $(B)/cells/$(1)/sch.spice $(1) $$@ || { cat $$@; exit 1; }
$(if $(filter $(1),$(FNAMES)),$(call FF_SIM,$(1)),$(call COMB_SIM,$(1)))
$(T)/$(1)/xor.txt: $(call STAMPN,$(1)) tests/xor.py $(XORSPEC)
	@mkdir -p $$(dir $$@)
	$(KL) tests/xor.py -rd cell=$(1) -rd gds=$(B)/gds/$(1).gds -rd result=$$@ >/dev/null 2>&1; grep -q ^PASS $$@ || { cat $$@; exit 1; }
$(T)/$(1)/views.txt: $(call STAMPN,$(1)) $(if $(filter $(1),$(ARCS) $(FNAMES)),$(B)/cells/$(1)/.specify) tests/views_equal.sh
	tests/views_equal.sh cells/$(patsubst $(LIB)__%,%,$(1)) $(B)/cells/$(1) $(1) $$@ || { cat $$@; exit 1; }
$(T)/$(1)/lef.txt: $(call STAMPN,$(1)) tests/lefcheck.py $(BANDFIG) $(LEFSPEC)
	@mkdir -p $$(dir $$@)
	$(KL) tests/lefcheck.py -rd lef=$(B)/cells/$(1)/$(1).lef -rd gds=$(B)/gds/$(1).gds -rd cell=$(1) -rd bands="$$$$(tclsh scripts/figure.tcl side_bands)" -rd result=$$@ >/dev/null 2>&1; grep -q ^PASS $$@ || { cat $$@; exit 1; }
endef
$(foreach n,$(NAMES) $(FNAMES),$(eval $(call CELL_TESTS,$(n))))

# tie LVS: cells with devices in their own array; the tap cell is checked by
# inv_1's array (its bodies reach the rails only through the taps)
define TIE_TEST
$(T)/$(1)/tie.txt: $(T)/$(2)/drc_magic.txt $(B)/cells/$(2)/sch.spice tests/tie_lvs.sh tests/lvs.sh $(LVSSPEC)
	tests/tie_lvs.sh $(B)/cells/$(2)/sch.spice $(2) 5 $(T)/$(2)/$(2)_array_flat.spice $$@ || { cat $$@; exit 1; }
endef
DEVCELLS := $(filter-out $(TAPN) $(LIB)__fill_%,$(NAMES)) $(FNAMES)
$(foreach n,$(DEVCELLS),$(eval $(call TIE_TEST,$(n),$(n))))
$(eval $(call TIE_TEST,$(TAPN),$(LIB)__inv_1))

CHECKS := drc_magic drc_klayout lvs $(addprefix sim_,$(CORNERS)) xor views lef
RESULTS := $(foreach n,$(NAMES) $(FNAMES),$(foreach c,$(CHECKS),$(T)/$(n)/$(c).txt)) \
           $(foreach n,$(DEVCELLS) $(TAPN),$(T)/$(n)/tie.txt)

# a mixed array of every cell, both rows, for abutment between cell kinds
MIXN := $(filter-out $(TAPN),$(NAMES)) $(FNAMES)
$(T)/mix/drc_magic.txt: $(foreach n,$(NAMES) $(FNAMES),$(call STAMPN,$(n))) tests/drc_magic.tcl $(DRCSPEC)
	@mkdir -p $(dir $@)
	US_CELLS="$(MIXN)" US_NAME=mix US_OUT=$(B) US_RES=$@ $(MAGIC) tests/drc_magic.tcl >$(dir $@)drc_magic.log 2>&1
	@grep -q ^PASS $@ || { cat $@; exit 1; }
$(T)/mix/drc_klayout.txt: $(T)/mix/drc_magic.txt tests/drc_klayout.sh tests/lyrdb_count.py $(DRCSPEC)
	tests/drc_klayout.sh $@ $(T)/mix/mix_taps.gds $(T)/mix/mix_array.gds || { cat $@; exit 1; }
RESULTS += $(T)/mix/drc_magic.txt $(T)/mix/drc_klayout.txt

# damaged copies: each must be caught by the check that should catch it
D := $(T)/damage
INV := $(LIB)__inv_1
$(D)/drc.txt: $(call STAMPN,$(INV)) $(call STAMPN,$(TAPN)) tests/drc_magic.tcl tests/drc_klayout.sh $(DRCSPEC)
	@mkdir -p $(D)/drc
	US_DAMAGE=li_spacing US_CELLS=$(INV) US_NAME=dmg US_OUT=$(B) US_RES=$(D)/drc/magic.txt $(MAGIC) tests/drc_magic.tcl >$(D)/drc/magic.log 2>&1
	tests/drc_klayout.sh $(D)/drc/klayout.txt $(D)/drc/dmg_taps.gds $(D)/drc/dmg_array.gds || true
	@if grep -q '^FAIL.*li.3' $(D)/drc/magic.txt && grep -q '^FAIL.*li.3' $(D)/drc/klayout.txt; \
	 then echo "PASS li1 spacing cut caught: Magic [$$(cut -c1-60 $(D)/drc/magic.txt)] KLayout [$$(cut -c1-60 $(D)/drc/klayout.txt)]" >$@; \
	 else echo "FAIL li1 spacing cut not caught by both decks" >$@; cat $@; exit 1; fi
$(D)/lvs.txt: $(call STAMPN,$(INV)) $(B)/cells/$(INV)/sch.spice tests/damage_lvs.tcl tests/lvs.sh $(LVSSPEC)
	@mkdir -p $(D)/lvs
	US_DAMAGE=polycont US_CELLNAME=$(INV) US_OUT=$(B) US_DIR=$(D)/lvs $(MAGIC) tests/damage_lvs.tcl >$(D)/lvs/magic.log 2>&1
	tests/lvs.sh $(D)/lvs/$(INV).lvs.spice $(B)/cells/$(INV)/sch.spice $(INV) $(D)/lvs/lvs.txt || true
	@if grep -q ^FAIL $(D)/lvs/lvs.txt; then echo "PASS poly contact removed caught: $$(cut -c1-50 $(D)/lvs/lvs.txt)" >$@; \
	 else echo "FAIL poly contact removed not caught by LVS" >$@; cat $@; exit 1; fi
$(D)/lef.txt: $(call STAMPN,$(INV)) tests/lefcheck.py $(BANDFIG) $(LEFSPEC)
	@mkdir -p $(D)/lef
	awk '/PIN A/{p=1} p && /^ *RECT / && !d{$$2=$$2+1.0;$$4=$$4+1.0;d=1} {print}' $(B)/cells/$(INV)/$(INV).lef >$(D)/lef/moved.lef
	@! cmp -s $(D)/lef/moved.lef $(B)/cells/$(INV)/$(INV).lef
	$(KL) tests/lefcheck.py -rd lef=$(D)/lef/moved.lef -rd gds=$(B)/gds/$(INV).gds -rd cell=$(INV) \
	  -rd bands="$$(tclsh scripts/figure.tcl side_bands)" -rd result=$(D)/lef/check.txt >/dev/null 2>&1
	@if grep -q '^FAIL.*off the layout shape' $(D)/lef/check.txt; then echo "PASS moved pin A caught" >$@; \
	 else echo "FAIL moved pin A not caught" >$@; cat $@; exit 1; fi
# a met3 square inside msdff_1's side band: the LEF check must flag it
$(D)/band.txt: $(call STAMPN,$(LIB)__msdff_1) tests/lefcheck.py tests/damage_band.py $(BANDFIG) $(LEFSPEC)
	@mkdir -p $(D)/band
	$(KL) tests/damage_band.py -rd gds=$(B)/gds/$(LIB)__msdff_1.gds -rd cell=$(LIB)__msdff_1 -rd out=$(D)/band/dmg.gds >/dev/null 2>&1
	$(KL) tests/lefcheck.py -rd lef=$(B)/cells/$(LIB)__msdff_1/$(LIB)__msdff_1.lef -rd gds=$(D)/band/dmg.gds -rd cell=$(LIB)__msdff_1 \
	  -rd bands="$$(tclsh scripts/figure.tcl side_bands)" -rd result=$(D)/band/check.txt >/dev/null 2>&1
	@if grep -q '^FAIL.*side band' $(D)/band/check.txt; then echo "PASS met3 in the side band caught: $$(cut -c1-80 $(D)/band/check.txt)" >$@; \
	 else echo "FAIL met3 in the side band not caught" >$@; cat $@; exit 1; fi
$(D)/sim.txt: $(call STAMPN,$(INV)) tests/sim.tcl $(SIMSPEC)
	@mkdir -p $(D)
	tclsh tests/sim.tcl --damaged $(INV) tt $@ || { cat $@; exit 1; }
$(D)/xor.txt: tests/xor.py $(XORSPEC)
	@mkdir -p $(D)
	$(KL) tests/xor.py -rd selftest=1 -rd result=$@ >/dev/null 2>&1; grep -q ^PASS $@ || { cat $@; exit 1; }
# buf_8's inner node cut between its stages: LVS and the extracted
# simulation must both flag the damaged extraction
BUF8 := $(LIB)__buf_8
$(D)/bridge/$(BUF8).pex.spice: $(call STAMPN,$(BUF8)) tests/damage_lvs.tcl
	@mkdir -p $(dir $@)
	US_DAMAGE=bridge US_CELLNAME=$(BUF8) US_OUT=$(B) US_DIR=$(D)/bridge $(MAGIC) tests/damage_lvs.tcl >$(D)/bridge/magic.log 2>&1
	@test -s $@
$(D)/bridge.txt: $(D)/bridge/$(BUF8).pex.spice $(B)/cells/$(BUF8)/sch.spice $(call STAMPN,$(INV)) tests/lvs.sh tests/sim.tcl \
                 $(LVSSPEC) $(SIMSPEC)
	tests/lvs.sh $(D)/bridge/$(BUF8).lvs.spice $(B)/cells/$(BUF8)/sch.spice $(BUF8) $(D)/bridge/lvs.txt || true
	tclsh tests/sim.tcl --pex $(D)/bridge/$(BUF8).pex.spice $(BUF8) tt $(D)/bridge/sim.txt || true
	@if grep -q ^FAIL $(D)/bridge/lvs.txt && grep -q '^FAIL t[0-9]' $(D)/bridge/sim.txt; \
	 then echo "PASS buf_8 inner node cut caught: LVS [$$(cut -c1-40 $(D)/bridge/lvs.txt)] sim [$$(cut -c1-60 $(D)/bridge/sim.txt)]" >$@; \
	 else echo "FAIL buf_8 inner node cut not caught by both LVS and simulation" >$@; cat $@; exit 1; fi
DAMAGE := $(D)/drc.txt $(D)/lvs.txt $(D)/lef.txt $(D)/band.txt $(D)/sim.txt $(D)/xor.txt $(D)/bridge.txt
RESULTS += $(DAMAGE)

# the model section every deck loads (us::spec::models, spec.models): the
# kit's lines for every corner, alike in Tcl and Python, bad sections refused
$(T)/models.txt: tests/models_check.py us/spec.tcl $(SPECPY) $(call SPEC,kit) $(call SPEC,corners)
	python3 tests/models_check.py $@ >/dev/null || { cat $@; exit 1; }
RESULTS += $(T)/models.txt

# the per-rule time table's arithmetic (tests/rule_times.py): a rule's wall
# and CPU in both orders of its lines, a garbled line and no file refused
$(T)/rule_times.txt: tests/rule_times_check.py tests/rule_times.py
	@mkdir -p $(dir $@)
	python3 tests/rule_times_check.py $@ >/dev/null || { cat $@; exit 1; }
RESULTS += $(T)/rule_times.txt

$(T)/badinput.txt: $(PKG) tests/badinput.sh scripts/cell.tcl scripts/check_env.sh $(call SPEC,kit)
	@mkdir -p $(dir $@)
	tests/badinput.sh $@ || { cat $@; exit 1; }
RESULTS += $(T)/badinput.txt

# the console commands typed in Magic (issue 14, tests/console.sh): us::cell
# clkbuf 8, us::views inv_1 and us::views regbank return their files, equal
# to the build's (views, .tbl files, Liberty cell groups, the product's
# Liberty files and views: tests/macro.mk); us::char dice_tspc, typed by the
# build itself (the Makefile), returned its tables (its log); bad input to each
# refused naming the culprit, nothing written.  It reads these cells' views,
# .tbl files and the Liberty files, loads the whole package, and the spec's
# corners, kit and flip-flop push-out (the characterizer's parts)
CONSOLEN := $(LIB)__clkbuf_8 $(LIB)__inv_1 $(LIB)__dice_tspc_1
$(T)/console.txt: $(foreach n,$(CONSOLEN),$(call STAMPN,$(n)) $(B)/cells/$(n)/.specify $(foreach c,$(CORNERS),$(B)/char/$(c)/$(n).tbl)) $(B)/char/console_char.log \
                  $(LIBFILES) $(B)/macros/$(LIB)__regbank_64x8/.views \
                  $(PKG) us/macro.tcl us/macro_views.tcl us/char.tcl us/char_ff.tcl us/char_macro.tcl us/liberty.tcl us/spec.tcl \
                  tests/console.sh scripts/spec.tcl $(call SPEC,corners) $(call SPEC,kit) $(call SPEC,limits.liberty.ff_push)
	@mkdir -p $(dir $@)
	tests/console.sh $(B) $@ || { cat $@; exit 1; }
RESULTS += $(T)/console.txt
