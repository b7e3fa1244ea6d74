# Liberty checks (included by the Makefile)
# (the spec's corners and their Liberty files, CORNERS and LIBFILES, come from the Makefile)

# the committed Liberty files equal the regenerated ones (the
# characterization is deterministic: same inputs, same numbers, same text)
$(T)/lib_equal.txt: $(LIBFILES)
	@mkdir -p $(dir $@)
	@bad=""; for l in $(notdir $(LIBFILES)); do cmp -s lib/$$l $(B)/lib/$$l || bad="$$bad $$l"; done; \
	 if [ -z "$$bad" ]; then echo "PASS committed Liberty equals regenerated ($(CORNERS))" >$@; \
	 else echo "FAIL Liberty differs:$$bad (make update and review)" >$@; cat $@; exit 1; fi
RESULTS += $(T)/lib_equal.txt

# the Liberty files themselves (tests/libcheck.tcl says how each check
# works): OpenSTA reads them, re-simulation at grid and off-grid points, a
# halved delay caught, ss slower than tt, bad input, determinism, the
# flip-flops' benches.  In parts, so that make -j spreads the simulations:
# a plan (the Liberty files parsed once, the seeded picks), simulation jobs
# per group of cells and corner (checks 2 and 7: measured values only),
# checks 1, 5 and 6 as jobs of their own, and gather, which judges against
# the spec's limits and writes the one-line-per-check result.
LC     := $(T)/libcheck
LCTCL  := tests/libcheck.tcl
# simulation jobs.  Check 2: LC_GROUPS decks per corner over the cells with
# a combinational arc (the Makefile's ARCS), each deck a run of cells of
# similar bench window (resim_group in tests/libcheck.tcl).  Every deck
# loads the models (~4 s) and its time grows with its cells x its longest
# window; the 19 cells at tt took 98 s CPU as one deck per cell, 57 s in 2
# decks, 48 s in 4, 53 s in 6.  Check 7: one deck per flip-flop and corner
# (the three in one deck: 47 s against 34 s alone).  Group 4 has the
# longest windows: listed first, so that make starts it first.
LC_GROUPS := 4 3 2 1
LC_RESIM  := $(foreach k,$(LC_GROUPS),$(foreach c,$(CORNERS),$(LC)/resim_$(c)_$(k).txt))
LC_FF     := $(foreach n,$(FLOPS),$(foreach c,$(CORNERS),$(LC)/ff_$(c)_$(n).txt))

$(LC)/plan.tcl: $(LIBFILES) $(LCTCL) $(call SPEC,corners)
	@mkdir -p $(LC)
	tclsh $(LCTCL) plan $(LC) >$(LC)/plan.log 2>&1 || { cat $(LC)/plan.log; exit 1; }
# $(1) resim|ff  $(2) corner  $(3) group  $(4) its cells (or K/N)  $(5) the cells it
# may simulate  $(6) further spec parts it reads
define LC_SIM
$(LC)/$(1)_$(2)_$(3).txt: $(LC)/plan.tcl $(foreach n,$(5),$(call STAMP,$(n))) $(LCTCL) $(call SPEC,corners) $(call SPEC,kit) $(6)
	tclsh $(LCTCL) $(1) $(LC) $(2) $$@ $(4) >$$(basename $$@).log 2>&1 || { cat $$(basename $$@).log; exit 1; }
endef
$(foreach k,$(LC_GROUPS),$(foreach c,$(CORNERS),$(eval $(call LC_SIM,resim,$(c),$(k),$(k)/$(words $(LC_GROUPS)),$(ARCS)))))
$(foreach n,$(FLOPS),$(foreach c,$(CORNERS),$(eval $(call LC_SIM,ff,$(c),$(n),$(LIB)__$(n),$(LIB)__$(n),$(call SPEC,limits.liberty)))))

# checks 1, 5, 6: each writes its PASS/FAIL line; gather removes a FAIL one
# so that the next run repeats it
$(LC)/sta.txt: $(LIBFILES) $(LCTCL) tests/cases/libcheck_netlist.v tests/cases/libcheck.sdc \
               $(call SPEC,corners) $(call SPEC,limits.liberty)
	@mkdir -p $(LC)
	tclsh $(LCTCL) sta $(LC) >$(LC)/sta.log 2>&1 || { cat $(LC)/sta.log; exit 1; }
$(LC)/badinput.txt: $(LIBFILES) $(LCTCL) $(LIBDEPS)
	@mkdir -p $(LC)
	tclsh $(LCTCL) badinput $(LC) >$(LC)/badinput.log 2>&1 || { cat $(LC)/badinput.log; exit 1; }
$(LC)/det.txt: $(LIBFILES) $(LCTCL) $(LIBDEPS)
	@mkdir -p $(LC)
	tclsh $(LCTCL) det $(LC) >$(LC)/det.log 2>&1 || { cat $(LC)/det.log; exit 1; }

# gather judges exactly the parts make built; the longest jobs first, so
# that the last ones to finish are short
$(T)/libcheck.txt: $(LC_RESIM) $(LC_FF) $(LC)/det.txt $(LC)/sta.txt $(LC)/badinput.txt $(LC)/plan.tcl $(LCTCL) \
                   $(call SPEC,limits.liberty) $(call SPEC,corners) $(call SPEC,kit)
	tclsh $(LCTCL) gather $(LC) $@ $(LC_RESIM) $(LC_FF) >$(LC)/gather.log 2>&1 || { cat $(LC)/gather.log; exit 1; }
RESULTS += $(T)/libcheck.txt
