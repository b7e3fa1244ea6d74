* us_hs333__regbank_16x4: 16 x dice_tspc_1 in 4 columns, structural H-tree
* generated from the parameters by us::macro (the LVS source, not derived from the layout)
.subckt us_hs333__regbank_16x4 CLK D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] D[8] D[9] D[10] D[11] D[12] D[13] D[14] D[15] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15] VPWR VGND
Xf_0_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_0 VGND VPWR us_hs333__tap_1
Xff_0 clk_col0 D[0] Q[0] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_0 VGND VPWR us_hs333__tap_1
Xf_0_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_1 VGND VPWR us_hs333__tap_1
Xff_4 clk_col1 D[4] Q[4] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_1 VGND VPWR us_hs333__tap_1
Xf_0_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_2 VGND VPWR us_hs333__tap_1
Xff_8 clk_col2 D[8] Q[8] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_2 VGND VPWR us_hs333__tap_1
Xf_0_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_3 VGND VPWR us_hs333__tap_1
Xff_12 clk_col3 D[12] Q[12] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_3 VGND VPWR us_hs333__tap_1
Xf_1_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_0 VGND VPWR us_hs333__tap_1
Xff_1 clk_col0 D[1] Q[1] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_0 VGND VPWR us_hs333__tap_1
Xf_1_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_1 VGND VPWR us_hs333__tap_1
Xff_5 clk_col1 D[5] Q[5] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_1 VGND VPWR us_hs333__tap_1
Xf_1_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_2 VGND VPWR us_hs333__tap_1
Xff_9 clk_col2 D[9] Q[9] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_2 VGND VPWR us_hs333__tap_1
Xf_1_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_3 VGND VPWR us_hs333__tap_1
Xff_13 clk_col3 D[13] Q[13] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_3 VGND VPWR us_hs333__tap_1
Xf_2_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_0 VGND VPWR us_hs333__tap_1
Xff_2 clk_col0 D[2] Q[2] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_0 VGND VPWR us_hs333__tap_1
Xf_2_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_1 VGND VPWR us_hs333__tap_1
Xff_6 clk_col1 D[6] Q[6] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_1 VGND VPWR us_hs333__tap_1
Xf_2_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_2 VGND VPWR us_hs333__tap_1
Xff_10 clk_col2 D[10] Q[10] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_2 VGND VPWR us_hs333__tap_1
Xf_2_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_3 VGND VPWR us_hs333__tap_1
Xff_14 clk_col3 D[14] Q[14] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_3 VGND VPWR us_hs333__tap_1
Xf_3_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_0 VGND VPWR us_hs333__tap_1
Xff_3 clk_col0 D[3] Q[3] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_0 VGND VPWR us_hs333__tap_1
Xf_3_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_1 VGND VPWR us_hs333__tap_1
Xff_7 clk_col1 D[7] Q[7] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_1 VGND VPWR us_hs333__tap_1
Xf_3_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_2 VGND VPWR us_hs333__tap_1
Xff_11 clk_col2 D[11] Q[11] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_2 VGND VPWR us_hs333__tap_1
Xf_3_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_3 VGND VPWR us_hs333__tap_1
Xff_15 clk_col3 D[15] Q[15] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_3 VGND VPWR us_hs333__tap_1
Xf_4_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_0 VGND VPWR us_hs333__tap_1
Xf_4_0_5.280 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_0_9.120 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_0_12.960 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_0_14.880 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_0 clk_root clk_col0 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_4_0_18.720 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_0_22.560 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_0_26.400 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_0_30.240 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_0_32.160 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_4_0_33.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_4_0 VGND VPWR us_hs333__tap_1
Xf_4_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_1 VGND VPWR us_hs333__tap_1
Xf_4_1_38.880 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_1_42.720 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_1_46.560 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_1_48.480 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_1 clk_root clk_col1 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_4_1_52.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_1_56.160 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_1_60.000 VGND VPWR VPWR VGND us_hs333__decap_8
Xrb CLK clk_root VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xtr_4_1 VGND VPWR us_hs333__tap_1
Xf_4_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_2 VGND VPWR us_hs333__tap_1
Xf_4_2_72.480 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_2_76.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_2_80.160 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_2_82.080 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_2 clk_root clk_col2 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_4_2_85.920 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_2_89.760 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_2_93.600 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_2_97.440 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_2_99.360 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_4_2_100.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_4_2 VGND VPWR us_hs333__tap_1
Xf_4_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_3 VGND VPWR us_hs333__tap_1
Xf_4_3_106.080 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_3_109.920 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_3_113.760 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_3_115.680 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_3 clk_root clk_col3 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_4_3_119.520 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_3_123.360 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_3_127.200 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_4_3_131.040 VGND VPWR VPWR VGND us_hs333__decap_4
Xf_4_3_132.960 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_4_3_133.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_4_3 VGND VPWR us_hs333__tap_1
.ends
