# Storage-cell checks and benches (included by the Makefile)
# The parts of the spec the storage-cell tests read: the functional bench
# (tests/benches/ff_func.py: sim_tt/sim_ss, ff_hard) reads limits.ff (settle;
# strike_q and the flip counts in ff_hard.sh) and the logic levels; every
# bench reads the corners and the kit (model library); the timing bench the
# Liberty's setup/hold push factor.
FF_SPEC_SIM   := $(call SPEC,limits.sim.logic_hi) $(call SPEC,limits.sim.logic_lo) $(call SPEC,corners) $(call SPEC,kit)
FF_SPEC_FUNC  := $(FF_SPEC_SIM) $(call SPEC,limits.ff)
FF_SPEC_BENCH := $(FF_SPEC_SIM) $(call SPEC,limits.liberty.ff_push)

# the flip-flops' extracted-netlist simulation (tests.mk's FF_SIM rule runs
# tests/ffsim.sh): the parts of the spec it reads, and the script
$(foreach n,$(FNAMES),$(foreach k,$(CORNERS),$(T)/$(n)/sim_$(k).txt)): $(FF_SPEC_FUNC) tests/ffsim.sh tests/spec.py

# storage cells: hardness assertion (a strike charge dice_tspc_1 survives on
# every node and msdff_1 does not) and the damaged dice_tspc_1 copies
$(T)/ff_hard.txt: $(call STAMPN,$(LIB)__dice_tspc_1) $(call STAMPN,$(LIB)__msdff_1) \
                  $(B)/cells/$(LIB)__dice_tspc_1/sch.spice tests/ff_hard.sh tests/lvs.sh \
                  tests/benches/ff_func.py tests/benches/ff_tb.sp.in tests/spec.py $(FF_SPEC_FUNC)
	tests/ff_hard.sh $@ >/dev/null || { cat $@; exit 1; }
RESULTS += $(T)/ff_hard.txt


# storage-cell benches (tests/benches/ff_bench.py) on the extractions with C:
# timing (clock-to-Q, setup/hold by the 1.2x clock-to-Q definition, D-to-Q),
# power (clock/data/internal at 100/50/25/12.5 % data activity), strike
# (single-node and pair critical charge). One make job per (cell, corner,
# bench), so make -j runs them in parallel; a bench that does not converge or
# finds no setup/hold writes FAIL. The kit's dfxtp_1 (extracted from its GDS
# into build/kit by the Makefile's rule) runs the same benches: in make test
# tt timing, power, strike (the targets' ratios need them) and ss strike
# (~80 s CPU with the extraction); ss timing and power in make compare-ff.
# tests/ff_report.py checks the set and writes build/reports/ff_bench.txt and
# the targets' figures build/figures/ff.txt.
FFBENCH := timing power strike
FFB     := $(T)/ffb
# $(1) cell  $(2) corner  $(3) bench  $(4) extraction  $(5) result folder  $(6) prerequisite
define FF_BENCH
$(5)/$(1)_$(2)_$(3).txt: $(6) tests/benches/ff_bench.py tests/benches/ff_func.py tests/spec.py $(FF_SPEC_BENCH)
	@mkdir -p $$(dir $$@)
	python3 tests/benches/ff_bench.py $(1) $(2) $(4) $$@ $(3) >/dev/null 2>$$@.err || { cat $$@; exit 1; }
endef
$(foreach c,$(FLOPS),$(foreach k,$(CORNERS),$(foreach b,$(FFBENCH),$(eval $(call FF_BENCH,$(c),$(k),$(b),$(B)/cells/$(LIB)__$(c)/$(LIB)__$(c).pex.spice,$(FFB),$(call STAMPN,$(LIB)__$(c)))))))
FFB_RESULTS := $(foreach c,$(FLOPS),$(foreach k,$(CORNERS),$(foreach b,$(FFBENCH),$(FFB)/$(c)_$(k)_$(b).txt)))
# the same benches on the kit's dfxtp_1 (ff_report.py KIT_TEST names those of make test)
KITFF   := $(B)/kit/sky130_fd_sc_hs__dfxtp_1.pex.spice
KFFB    := $(B)/kit/ffb
$(foreach k,$(CORNERS),$(foreach b,$(FFBENCH),$(eval $(call FF_BENCH,dfxtp_1,$(k),$(b),$(KITFF),$(KFFB),$(KITFF)))))
KFFB_TEST    := $(foreach b,$(FFBENCH),$(KFFB)/dfxtp_1_tt_$(b).txt) $(KFFB)/dfxtp_1_ss_strike.txt
KFFB_RESULTS := $(foreach k,$(CORNERS),$(foreach b,$(FFBENCH),$(KFFB)/dfxtp_1_$(k)_$(b).txt))

$(T)/ff_bench.txt: $(FFB_RESULTS) $(KFFB_TEST) tests/ff_report.py tests/spec.py $(call SPEC,corners) $(call SPEC,kit)
	python3 tests/ff_report.py --check $@ --build $(B) || { cat $@; exit 1; }
RESULTS += $(T)/ff_bench.txt

# the figures of the spec's flip-flop targets (ratios to dfxtp_1 at tt; CLK
# capacitance from the tt Liberty files)
$(B)/figures/ff.txt: $(T)/ff_bench.txt $(call LIBOF,tt) tests/ff_report.py tests/spec.py \
                     $(call SPEC,corners) $(call SPEC,kit)
	python3 tests/ff_report.py --figures $@ --build $(B)
FIGURES += $(B)/figures/ff.txt
