# The row-cell families beside the kit (included by the Makefile): area,
# Cin, delay, slew, energy of each cell beside its nearest hs cell at tt,
# and the median and worst ratios as figures for the spec's targets
FAMILY := $(filter $(LIB)__inv_% $(LIB)__buf_% $(LIB)__clkinv_% $(LIB)__clkbuf_%,$(NAMES))
$(B)/reports/family_vs_kit.txt $(B)/figures/family.txt &: $(foreach n,$(FAMILY),$(call STAMPN,$(n))) $(B)/lef/$(LIB)_tech.tlef \
    tests/compare.tcl us/spec.tcl $(call SPEC,corners) $(call SPEC,kit) $(call SPEC,limits.sim.settle_tol)
	@mkdir -p $(B)/reports
	tclsh tests/compare.tcl $(B)/reports/family_vs_kit.txt $(B)/figures/family.txt >$(B)/reports/compare.log 2>&1 || { tail -5 $(B)/reports/compare.log; exit 1; }
FIGURES += $(B)/figures/family.txt

# the characterizer beside CharLib: measured by make charlib (about 12 min,
# not part of make test) into the committed reports/charlib_vs_us.txt
$(B)/figures/charlib.txt: reports/charlib_vs_us.txt tests/charlib/figures.tcl
	tclsh tests/charlib/figures.tcl $< $@
FIGURES += $(B)/figures/charlib.txt
