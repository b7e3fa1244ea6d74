# The block test: OpenROAD-flow-scripts places and routes tests/cases/block
# with our platform; then sign-off of the routed GDS (Magic DRC full, the
# kit's KLayout deck, netgen LVS of the Magic extraction against the flow's
# final netlist expanded with our cells' xschem netlists).
FB      := $(B)/flow
BLK     := us_block
BLKRES  := $(FB)/results/us_hs333/$(BLK)/base
BLKLOG  := $(FB)/logs/us_hs333/$(BLK)/base
BLKREP  := $(FB)/reports/us_hs333/$(BLK)/base
NPROC   := $(shell nproc)

$(B)/platform/tapcell.tcl $(B)/platform/make_tracks.tcl $(B)/platform/figures.tcl &: scripts/platform.tcl us/template.tcl
	tclsh scripts/platform.tcl $(B)/platform

$(ROOT)/tests/cases/block/block.v: tests/cases/block/gen_block.tcl
	tclsh $< $@ 16 8

FLOW_INPUTS := tests/cases/block/block.v tests/cases/block/config.mk tests/cases/block/block.sdc tests/cases/block/io.tcl tests/cases/block/floorplan.tcl \
  $(wildcard flow/platform/us_hs333/*) $(B)/platform/tapcell.tcl $(B)/platform/make_tracks.tcl $(B)/platform/figures.tcl \
  $(B)/lef/$(LIB).lef $(B)/lef/$(LIB)_tech.tlef $(call LIBOF,tt) $(foreach n,$(NAMES) $(FNAMES),$(call STAMPN,$(n)))

$(FB)/.done: $(FLOW_INPUTS)
	@rm -rf $(FB); mkdir -p $(FB)
	cd $(FB) && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(ROOT)/tests/cases/block/config.mk WORK_HOME=$(FB) US_BUILD=$(B) NUM_CORES=$(NPROC) \
	  >$(FB)/flow.log 2>&1 || { tail -30 $(FB)/flow.log; exit 1; }
	@touch $@

# Every judged number of the block checks is the spec's limits block (the
# LVS verdict limits lvs); each rule depends on the parts of the spec it reads.
BLKLIM := tests/block_limits.sh $(call SPEC,limits.block)

# detailed-route violations, unreachable pins, pin access errors
$(T)/block/route.txt: $(FB)/.done tests/route_check.sh $(BLKLIM)
	@mkdir -p $(dir $@)
	tests/route_check.sh $(BLKLOG) $(BLKREP) $@ || { cat $@; exit 1; }

$(T)/block/drc_magic.txt $(T)/block/lvs.txt &: $(FB)/.done tests/block_signoff.sh tests/block_ext.tcl tests/relabel.py $(BLKLIM) $(call SPEC,limits.lvs)
	@mkdir -p $(T)/block
	tests/block_signoff.sh $(BLKRES) $(BLK) $(T)/block $(B) || { cat $(T)/block/drc_magic.txt $(T)/block/lvs.txt; exit 1; }

$(T)/block/drc_klayout.txt: $(T)/block/drc_magic.txt tests/drc_klayout.sh tests/lyrdb_count.py $(call SPEC,limits.block)
	tests/drc_klayout.sh --asis --limit limits.block.drc_klayout_max $@ $(T)/block/$(BLK).gds || { cat $@; exit 1; }

# OpenSTA at every corner of the spec with the SPEF of the RC corner the spec
# pairs it with (OpenRCX on the final database, tests/block_rc.tcl)
$(T)/block/sta.txt: $(FB)/.done $(LIBFILES) tests/block_sta.sh tests/block_timing.tcl \
                    tests/block_rc.tcl $(BLKLIM) $(call SPEC,corners) $(call SPEC,rc) $(call SPEC,kit)
	tests/block_sta.sh $(BLKRES) $(BLK) $(B) $@ || { cat $@; exit 1; }

# the block's SDC and the flow's 6_final.sdc that STA read, value by value
# against the spec's block_sdc, and each STA corner's Liberty and RC corner
# against the spec's corners (tests/sdc_check.tcl)
SDCCHK := tclsh tests/sdc_check.tcl
$(T)/block/sdc.txt: $(T)/block/sta.txt tests/sdc_check.tcl tests/cases/block/block.sdc tests/cases/block/block.v \
                    $(call SPEC,block_sdc) $(call SPEC,corners) $(call SPEC,rc) $(call SPEC,kit)
	$(SDCCHK) $@ $(BLK) --sdc tests/cases/block/block.sdc tests/cases/block/block.v \
	  --sdc $(BLKRES)/6_final.sdc $(BLKRES)/6_final.v --sta $(T)/block || { cat $@; exit 1; }

# damaged copies the checks must fail, each for its own reason (every FAIL
# line names it): the clock period off by the spec's step (the block's SDC),
# a late derate off by the step (the flow's SDC), ss timed with the nominal
# RC corner's SPEF; and a spec without a limit (skew_max for the STA check,
# route_violations_max for the route check) fails, never passes
BD := $(T)/block/damage
# only FAIL lines, every one naming $(2), in result file $(1)
failsfor = head -1 $(1) | grep -q '^FAIL' && ! grep -v '^PASS' $(1) | grep -v -q -- '$(2)'
$(BD)/sdc.txt: $(T)/block/sdc.txt tests/sdc_damage.tcl tests/sdc_check.tcl $(call SPEC,block_sdc) $(call SPEC,corners)
	@rm -rf $(BD)/rc $(BD)/period.txt $(BD)/derate.txt $(BD)/rc.txt; mkdir -p $(BD)
	tclsh tests/sdc_damage.tcl period tests/cases/block/block.sdc $(BD)/period.sdc
	tclsh tests/sdc_damage.tcl derate $(BLKRES)/6_final.sdc $(BD)/derate.sdc
	tclsh tests/sdc_damage.tcl rc $(T)/block $(BD)/rc ss nom
	$(SDCCHK) $(BD)/period.txt $(BLK) --sdc $(BD)/period.sdc tests/cases/block/block.v || true
	$(SDCCHK) $(BD)/derate.txt $(BLK) --sdc $(BD)/derate.sdc $(BLKRES)/6_final.v || true
	$(SDCCHK) $(BD)/rc.txt $(BLK) --sdc $(BLKRES)/6_final.sdc $(BLKRES)/6_final.v --sta $(BD)/rc || true
	@if $(call failsfor,$(BD)/period.txt,period) && $(call failsfor,$(BD)/derate.txt,derate) \
	    && $(call failsfor,$(BD)/rc.txt,corner ss: SPEF); then \
	  echo "PASS caught: period [$$(sed -n 2p $(BD)/period.txt | cut -c1-70)] derate [$$(sed -n 2p $(BD)/derate.txt | cut -c1-70)] rc [$$(sed -n 2p $(BD)/rc.txt | cut -c1-110)]" >$@; \
	else echo "FAIL a damaged SDC or corner setup passed or failed for another reason (see $(BD)/*.txt)" >$@; cat $@; exit 1; fi
$(BD)/limits.txt: $(T)/block/sta.txt $(T)/block/route.txt tests/block_sta.sh tests/route_check.sh $(BLKLIM) $(SPECSRC)
	@rm -rf $(BD)/nolimit; mkdir -p $(BD)/nolimit
	grep -v '^ *skew_max ' spec/$(LIB).tcl >$(BD)/nolimit/no_skew.tcl; ! cmp -s $(BD)/nolimit/no_skew.tcl spec/$(LIB).tcl
	grep -v '^ *route_violations_max ' spec/$(LIB).tcl >$(BD)/nolimit/no_route.tcl; ! cmp -s $(BD)/nolimit/no_route.tcl spec/$(LIB).tcl
	US_SPEC=$(BD)/nolimit/no_skew.tcl tests/block_sta.sh $(BLKRES) $(BLK) $(B) $(BD)/nolimit/sta.txt $(T)/block || true
	US_SPEC=$(BD)/nolimit/no_route.tcl tests/route_check.sh $(BLKLOG) $(BLKREP) $(BD)/nolimit/route.txt || true
	@if $(call failsfor,$(BD)/nolimit/sta.txt,skew_max) && $(call failsfor,$(BD)/nolimit/route.txt,route_violations_max); then \
	  echo "PASS a missing limit fails: sta [$$(cut -c1-80 $(BD)/nolimit/sta.txt)] route [$$(cut -c1-80 $(BD)/nolimit/route.txt)]" >$@; \
	else echo "FAIL a spec without a limit did not fail its check (see $(BD)/nolimit)" >$@; cat $@; exit 1; fi

# each STA and route gate one step past its limit fails, and at it passes
# (copies of the real logs with one figure moved: tests/block_edges.sh)
$(BD)/edges.txt: $(T)/block/sta.txt $(T)/block/route.txt tests/block_edges.sh tests/block_sta.sh tests/route_check.sh $(BLKLIM) \
                 $(call SPEC,corners)
	tests/block_edges.sh $(BLKRES) $(BLK) $(B) $(T)/block $(BLKLOG) $(BLKREP) $(BD)/edges $@ || { cat $@; exit 1; }

BLOCK_RESULTS := $(T)/block/route.txt $(T)/block/drc_magic.txt $(T)/block/lvs.txt $(T)/block/drc_klayout.txt $(T)/block/sta.txt \
                 $(T)/block/sdc.txt $(BD)/sdc.txt $(BD)/limits.txt $(BD)/edges.txt

# the block beside the kit (not part of make test: it runs a second flow)
.PHONY: compare-block
compare-block: $(FB)/.done $(LIBFILES) tests/block_compare.sh tests/block_stats.tcl tests/block_timing.tcl tests/block_rc.tcl
	@mkdir -p $(B)/reports
	tests/block_compare.sh $(B) $(B)/reports/block_vs_kit.txt
