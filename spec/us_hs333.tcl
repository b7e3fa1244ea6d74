# The spec of the us_hs333 library: every limit a check judges against,
# every target the library aims at, the corners and the block's constraints.
# Tests read it through us::spec (us/spec.tcl), `tclsh scripts/spec.tcl`
# (shell, make) or tests/spec.py (Python); none keeps a limit of its own.
#
# A Tcl dict; lines whose first non-blank character is # are comments.
#   limits : a check fails the run when a figure misses one.
#   targets: what the library aims at; `make test` lists every target not yet
#            met (tests/targets.tcl) and `make release` refuses to tag while
#            that list has a row.  A target is
#              {what TEXT figure KEY cmp <=|>= value V unit U}
#            and KEY names a measured figure (build/figures/*.txt, written by
#            the check or report that measures it).
# Units: ns, pF, V, C, fC, um, um2, nW, A unless a key says otherwise.

kit {
    # the one process kit the library is built for ($PDK_ROOT/<pdk>)
    pdk sky130A
    models libs.tech/combined/sky130.lib.spice
    # the kit's cells beside which targets are judged (FLOW_HOME platform)
    cells sky130_fd_sc_hs
}

# Operating corners: model section, supply, temperature, the Liberty name,
# and the RC corner each pairs with in the block's timing (sky130A's
# OpenRCX rules from its *.calibre decks, libs.tech/openlane).
corners {
    tt {models tt vdd 1.80 temp 25  lib tt_025C_1v80 rc nom}
    ss {models ss vdd 1.60 temp 100 lib ss_100C_1v60 rc max}
}
rc {
    min {rules libs.tech/openlane/rules.openrcx.sky130A.min.calibre}
    nom {rules libs.tech/openlane/rules.openrcx.sky130A.nom.calibre}
    max {rules libs.tech/openlane/rules.openrcx.sky130A.max.calibre}
}

# The routed test block's constraints (tests/cases/block/block.sdc is
# checked against these by tests/sdc_check.tcl; times ns, loads pF).
# step: the smallest change a damaged copy makes to a value.
block_sdc {
    clock {name clk port clk period 5.0}
    input_delay 1.0
    output_delay 1.0
    load 0.005
    derate {early 0.95 late 1.05}
    max_transition 1.5
    max_capacitance 0.2
    max_fanout 16
    step 0.01
}

limits {
    # ---------------------------------------------------------- every cell
    # error counts of Magic drc(full) and the kit's KLayout deck
    drc {magic_max 0 klayout_max 0}
    # netgen: "Circuits match uniquely." and no property error
    lvs {result {Circuits match uniquely.} property_errors_max 0}
    # extracted-netlist simulation (tests/sim.tcl): a settled output reads
    # as 1 above hi and as 0 below lo (fractions of VDD)
    sim {
        logic_hi 0.8
        logic_lo 0.2
        # tie cell: HI at least, LO at most (x VDD) after the supply ramp
        conb_hi_min 0.95
        conb_lo_max 0.05
        # static supply current (A): tie cell and decap (no junction is
        # biased; any channel or junction a layout error adds shows ~100x
        # above these), cells without devices (no DC path at all)
        conb_imax 1e-12
        decap_imax 1e-12
        nodev_imax 1e-9
        # decap capacitance: within +-tol of Cox * sum(W*L) + extracted C
        decap_tol 0.30
        # the families' comparison with the kit (tests/compare.tcl): an
        # output settled within settle_tol x VDD of its rail by the window's end
        settle_tol 0.02
    }
    # LEF: every cell keeps met2/met3 this far from its left and right
    # edges (um): the PDN's via stacks on the tap columns (us/flop.tcl)
    lef {side_band {met2 0.085 met3 0.25}}
    # XOR against the kit's cells: shapes left after XOR (um2) at most
    xor {area_max 0}
    # Liberty checks (tests/libcheck.tcl): re-simulated delay, transition
    # and clock-to-Q within tol of the table (fraction of the simulated
    # value); a setup/hold entry must hold at the table value and fail
    # ff_margin (ns) closer; push = the thesis's clock-to-Q growth factor;
    # a captured Q lies within ff_capture x VDD of its rail; every judged
    # ss entry exceeds ss_slower x its tt entry; OpenSTA reading a Liberty
    # file prints at most sta_warnings_max warning or error lines
    liberty {tol 0.10 ff_margin 0.1 ff_push 1.2 ff_capture 0.1 ss_slower 1.0 sta_warnings_max 0}
    # storage cells (tests/benches, tests/ff_hard.sh, tests/ff_report.py):
    # the functional bench's Q settled by settle x the clock period; the
    # strike charge (fC) on any one storage node that dice_tspc_1 holds (no
    # flip in any case) and msdff_1 does not (flips in at least one case);
    # dice_tspc_1 with a cross-coupling gate cut must exceed its flips_max
    ff {
        settle 0.3
        strike_q 20
        dice_tspc_1_flips_max 0
        msdff_1_flips_min 1
    }
    # the routed block (tests/flow.mk): slacks with block_sdc's derates at
    # each corner with its RC corner; skew_max bounds the clock tree's own
    # skew (setup and hold, either sign; OpenSTA with the derates set to 1)
    block {
        route_violations_max 0
        no_access_max 0
        pin_access_errors_max 0
        drc_magic_max 0
        drc_klayout_max 0
        setup_slack_min 0.0
        hold_slack_min 0.0
        skew_max 0.020
        sta_warnings_max 0
        max_slew_violations_max 0
        max_cap_violations_max 0
        max_fanout_violations_max 0
    }
    # the regbank macros (tests/macro.mk), besides the drc and lvs limits
    # above: the clock tree's branches of one level equal in length as
    # drawn (um); pins on the template's tracks (um off the nearest track);
    # the extracted macro clocked at sim_period (ns) through the sequences
    # named, every Q checked every cycle (limits ff settle, limits sim).
    # The sequences (tests/benches/macro_sim.py says each): every D 0 and
    # 1; each bit of the index and its complement (any two bits differ in
    # some cycle, each way round: a swapped, tied or crossed pair fails);
    # a lone 1 in every column (each bit captures a 1 with its neighbours
    # in the column and the row at 0): what walk1's B cycles covered, in
    # 2 + 2 log2 B + rows (22 instead of 68 cycles for 64 x 8).
    # The period: at ss, Q of the 64-bit macro crosses VDD/2 1.35 ns after
    # CLK and reaches logic_hi ~1.6 ns after it (two buffer levels, the
    # flip-flop, the longest Q wire), and Q is judged from settle x period:
    # 8.0 ns (125 MHz) judges from 2.4 ns.  A functional check: the macro's
    # timing is its Liberty's
    macro {
        tree_mismatch_max 0.000
        pin_offtrack_max 0.000
        sim_period 8.0
        sim_patterns {zeros ones addr walk1_cols}
        # the product's clock tree (tests/macro_skew.tcl): the largest minus
        # the smallest arrival of CLK at its flip-flops (ns, rising), in
        # ngspice on its extraction (the characterization's tree bench) and
        # in OpenSTA on its netlist, our cells' Liberty and the SPEF of its
        # wiring from the same extraction, at every corner, at the
        # characterization's reference CLK transition.  Measured 2.4 / 3.0
        # ps (tt / ss) in ngspice and in OpenSTA (every column routed alike:
        # the root tree's spread; 2.9 / 3.7 when each column's D/Q wires
        # were routed on their own and the column clock nets differed in
        # capacitance, 2.0-4.3 fF)
        skew_max 0.005
        # the two tools' insertion delays or skews differing by more than
        # this fraction are flagged in the report, which says why
        sta_diff_note 0.20
        # the smallest change (ns) a failing case makes to a time
        step 0.0001
    }
}

targets {
    # row cells beside their nearest sky130_fd_sc_hs cell, tt, same bench
    # (tests/compare.tcl): median ratio and the worst cell
    row_area_median   {what "row cells: median area / kit"          figure family.area.median   cmp <= value 1.00}
    row_area_max      {what "row cells: worst area / kit"           figure family.area.max      cmp <= value 1.10}
    row_tplh_median   {what "row cells: median tplh / kit"          figure family.tplh.median   cmp <= value 1.00}
    row_tplh_max      {what "row cells: worst tplh / kit"           figure family.tplh.max      cmp <= value 1.10}
    row_tphl_median   {what "row cells: median tphl / kit"          figure family.tphl.median   cmp <= value 1.00}
    row_tphl_max      {what "row cells: worst tphl / kit"           figure family.tphl.max      cmp <= value 1.10}
    row_trise_median  {what "row cells: median rise transition / kit" figure family.trise.median cmp <= value 1.00}
    row_trise_max     {what "row cells: worst rise transition / kit"  figure family.trise.max    cmp <= value 1.10}
    row_tfall_median  {what "row cells: median fall transition / kit" figure family.tfall.median cmp <= value 1.00}
    row_tfall_max     {what "row cells: worst fall transition / kit"  figure family.tfall.max    cmp <= value 1.10}
    row_energy_median {what "row cells: median energy / kit"        figure family.energy.median cmp <= value 1.00}
    row_energy_max    {what "row cells: worst energy / kit"         figure family.energy.max    cmp <= value 1.10}
    # storage cells beside sky130_fd_sc_hs__dfxtp_1 on the same benches, tt
    msdff_area        {what "msdff_1 area / dfxtp_1"                figure ff.msdff_1.tt.area.ratio     cmp <= value 1.0}
    msdff_clkq        {what "msdff_1 clock-to-Q / dfxtp_1, worse of rise and fall" figure ff.msdff_1.tt.clkq.ratio cmp <= value 1.0}
    dice_area         {what "dice_tspc_1 area / dfxtp_1"            figure ff.dice_tspc_1.tt.area.ratio cmp <= value 1.3}
    dice_clkq         {what "dice_tspc_1 clock-to-Q / dfxtp_1, worse of rise and fall" figure ff.dice_tspc_1.tt.clkq.ratio cmp <= value 1.2}
    dice_energy       {what "dice_tspc_1 energy at 25 % activity / dfxtp_1" figure ff.dice_tspc_1.tt.e25.ratio cmp <= value 1.0}
    dice_clk_cap      {what "dice_tspc_1 CLK pin capacitance / dfxtp_1 (Liberty)" figure ff.dice_tspc_1.tt.clkcap.ratio cmp <= value 2}
    cpser_area        {what "cpser_1 area / dfxtp_1"                figure ff.cpser_1.tt.area.ratio     cmp <= value 1.3}
    cpser_energy      {what "cpser_1 energy at 25 % activity / dfxtp_1" figure ff.cpser_1.tt.e25.ratio cmp <= value 1.3}
    cpser_setup       {what "cpser_1 setup (worse edge), tt"        figure ff.cpser_1.tt.setup        cmp <= value 0.100 unit ns}
    dice_qcrit_tt     {what "dice_tspc_1 single-node critical charge, every internal node, tt" figure ff.dice_tspc_1.tt.qcrit_all_nodes cmp >= value 100 unit fC}
    dice_qcrit_ss     {what "dice_tspc_1 single-node critical charge, every internal node, ss" figure ff.dice_tspc_1.ss.qcrit_all_nodes cmp >= value 100 unit fC}
    dice_pair         {what "dice_tspc_1 node-pair critical charge / dfxtp_1's, tt" figure ff.dice_tspc_1.tt.qpair.ratio cmp >= value 3}
    cpser_pair        {what "cpser_1 node-pair critical charge / dfxtp_1's, tt" figure ff.cpser_1.tt.qpair.ratio cmp >= value 3}
    # the characterizer beside CharLib on the same cells (make charlib)
    char_speed        {what "characterization speed / CharLib, slowest cell" figure charlib.speedup.min cmp >= value 100}
    # the regbank macro (issues 13-15)
    regbank_area      {what "regbank area per bit (DFFRAM's unhardened 32x32: 61.9)" figure regbank.area_per_bit cmp <= value 61.9 unit um2}
    regbank_skew      {what "regbank clock skew, tt"                figure regbank.tt.skew  cmp <= value 0.010 unit ns}
    regbank_clk_power {what "regbank clock power / the kit-built equivalent's" figure regbank.tt.clk_power.ratio cmp <= value 1.0}
    # the whole check from a clean clone on 2 cores (taskset -c 0,1)
    test_time         {what "make test from a clean build on 2 cores" figure make_test.minutes_2core cmp <= value 30 unit min}
}
