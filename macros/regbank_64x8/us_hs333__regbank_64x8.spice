* us_hs333__regbank_64x8: 64 x dice_tspc_1 in 8 columns, structural H-tree
* generated from the parameters by us::macro (the LVS source, not derived from the layout)
.subckt us_hs333__regbank_64x8 CLK D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] D[8] D[9] D[10] D[11] D[12] D[13] D[14] D[15] D[16] D[17] D[18] D[19] D[20] D[21] D[22] D[23] D[24] D[25] D[26] D[27] D[28] D[29] D[30] D[31] D[32] D[33] D[34] D[35] D[36] D[37] D[38] D[39] D[40] D[41] D[42] D[43] D[44] D[45] D[46] D[47] D[48] D[49] D[50] D[51] D[52] D[53] D[54] D[55] D[56] D[57] D[58] D[59] D[60] D[61] D[62] D[63] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15] Q[16] Q[17] Q[18] Q[19] Q[20] Q[21] Q[22] Q[23] Q[24] Q[25] Q[26] Q[27] Q[28] Q[29] Q[30] Q[31] Q[32] Q[33] Q[34] Q[35] Q[36] Q[37] Q[38] Q[39] Q[40] Q[41] Q[42] Q[43] Q[44] Q[45] Q[46] Q[47] Q[48] Q[49] Q[50] Q[51] Q[52] Q[53] Q[54] Q[55] Q[56] Q[57] Q[58] Q[59] Q[60] Q[61] Q[62] Q[63] VPWR VGND
Xf_0_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_0 VGND VPWR us_hs333__tap_1
Xff_0 clk_col0 D[0] Q[0] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_0 VGND VPWR us_hs333__tap_1
Xf_0_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_1 VGND VPWR us_hs333__tap_1
Xff_8 clk_col1 D[8] Q[8] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_1 VGND VPWR us_hs333__tap_1
Xf_0_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_2 VGND VPWR us_hs333__tap_1
Xff_16 clk_col2 D[16] Q[16] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_2 VGND VPWR us_hs333__tap_1
Xf_0_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_3 VGND VPWR us_hs333__tap_1
Xff_24 clk_col3 D[24] Q[24] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_3 VGND VPWR us_hs333__tap_1
Xf_0_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_4 VGND VPWR us_hs333__tap_1
Xff_32 clk_col4 D[32] Q[32] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_4 VGND VPWR us_hs333__tap_1
Xf_0_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_5 VGND VPWR us_hs333__tap_1
Xff_40 clk_col5 D[40] Q[40] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_5 VGND VPWR us_hs333__tap_1
Xf_0_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_6 VGND VPWR us_hs333__tap_1
Xff_48 clk_col6 D[48] Q[48] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_6 VGND VPWR us_hs333__tap_1
Xf_0_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_0_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_0_7 VGND VPWR us_hs333__tap_1
Xff_56 clk_col7 D[56] Q[56] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_0_7 VGND VPWR us_hs333__tap_1
Xf_1_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_0 VGND VPWR us_hs333__tap_1
Xff_1 clk_col0 D[1] Q[1] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_0 VGND VPWR us_hs333__tap_1
Xf_1_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_1 VGND VPWR us_hs333__tap_1
Xff_9 clk_col1 D[9] Q[9] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_1 VGND VPWR us_hs333__tap_1
Xf_1_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_2 VGND VPWR us_hs333__tap_1
Xff_17 clk_col2 D[17] Q[17] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_2 VGND VPWR us_hs333__tap_1
Xf_1_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_3 VGND VPWR us_hs333__tap_1
Xff_25 clk_col3 D[25] Q[25] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_3 VGND VPWR us_hs333__tap_1
Xf_1_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_4 VGND VPWR us_hs333__tap_1
Xff_33 clk_col4 D[33] Q[33] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_4 VGND VPWR us_hs333__tap_1
Xf_1_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_5 VGND VPWR us_hs333__tap_1
Xff_41 clk_col5 D[41] Q[41] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_5 VGND VPWR us_hs333__tap_1
Xf_1_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_6 VGND VPWR us_hs333__tap_1
Xff_49 clk_col6 D[49] Q[49] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_6 VGND VPWR us_hs333__tap_1
Xf_1_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_1_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_1_7 VGND VPWR us_hs333__tap_1
Xff_57 clk_col7 D[57] Q[57] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_1_7 VGND VPWR us_hs333__tap_1
Xf_2_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_0 VGND VPWR us_hs333__tap_1
Xff_2 clk_col0 D[2] Q[2] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_0 VGND VPWR us_hs333__tap_1
Xf_2_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_1 VGND VPWR us_hs333__tap_1
Xff_10 clk_col1 D[10] Q[10] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_1 VGND VPWR us_hs333__tap_1
Xf_2_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_2 VGND VPWR us_hs333__tap_1
Xff_18 clk_col2 D[18] Q[18] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_2 VGND VPWR us_hs333__tap_1
Xf_2_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_3 VGND VPWR us_hs333__tap_1
Xff_26 clk_col3 D[26] Q[26] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_3 VGND VPWR us_hs333__tap_1
Xf_2_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_4 VGND VPWR us_hs333__tap_1
Xff_34 clk_col4 D[34] Q[34] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_4 VGND VPWR us_hs333__tap_1
Xf_2_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_5 VGND VPWR us_hs333__tap_1
Xff_42 clk_col5 D[42] Q[42] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_5 VGND VPWR us_hs333__tap_1
Xf_2_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_6 VGND VPWR us_hs333__tap_1
Xff_50 clk_col6 D[50] Q[50] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_6 VGND VPWR us_hs333__tap_1
Xf_2_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_2_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_2_7 VGND VPWR us_hs333__tap_1
Xff_58 clk_col7 D[58] Q[58] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_2_7 VGND VPWR us_hs333__tap_1
Xf_3_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_0 VGND VPWR us_hs333__tap_1
Xff_3 clk_col0 D[3] Q[3] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_0 VGND VPWR us_hs333__tap_1
Xf_3_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_1 VGND VPWR us_hs333__tap_1
Xff_11 clk_col1 D[11] Q[11] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_1 VGND VPWR us_hs333__tap_1
Xf_3_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_2 VGND VPWR us_hs333__tap_1
Xff_19 clk_col2 D[19] Q[19] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_2 VGND VPWR us_hs333__tap_1
Xf_3_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_3 VGND VPWR us_hs333__tap_1
Xff_27 clk_col3 D[27] Q[27] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_3 VGND VPWR us_hs333__tap_1
Xf_3_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_4 VGND VPWR us_hs333__tap_1
Xff_35 clk_col4 D[35] Q[35] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_4 VGND VPWR us_hs333__tap_1
Xf_3_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_5 VGND VPWR us_hs333__tap_1
Xff_43 clk_col5 D[43] Q[43] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_5 VGND VPWR us_hs333__tap_1
Xf_3_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_6 VGND VPWR us_hs333__tap_1
Xff_51 clk_col6 D[51] Q[51] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_6 VGND VPWR us_hs333__tap_1
Xf_3_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_3_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_3_7 VGND VPWR us_hs333__tap_1
Xff_59 clk_col7 D[59] Q[59] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_3_7 VGND VPWR us_hs333__tap_1
Xf_4_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_0 VGND VPWR us_hs333__tap_1
Xff_4 clk_col0 D[4] Q[4] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_0 VGND VPWR us_hs333__tap_1
Xf_4_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_1 VGND VPWR us_hs333__tap_1
Xff_12 clk_col1 D[12] Q[12] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_1 VGND VPWR us_hs333__tap_1
Xf_4_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_2 VGND VPWR us_hs333__tap_1
Xff_20 clk_col2 D[20] Q[20] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_2 VGND VPWR us_hs333__tap_1
Xf_4_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_3 VGND VPWR us_hs333__tap_1
Xff_28 clk_col3 D[28] Q[28] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_3 VGND VPWR us_hs333__tap_1
Xf_4_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_4 VGND VPWR us_hs333__tap_1
Xff_36 clk_col4 D[36] Q[36] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_4 VGND VPWR us_hs333__tap_1
Xf_4_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_5 VGND VPWR us_hs333__tap_1
Xff_44 clk_col5 D[44] Q[44] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_5 VGND VPWR us_hs333__tap_1
Xf_4_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_6 VGND VPWR us_hs333__tap_1
Xff_52 clk_col6 D[52] Q[52] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_6 VGND VPWR us_hs333__tap_1
Xf_4_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_4_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_4_7 VGND VPWR us_hs333__tap_1
Xff_60 clk_col7 D[60] Q[60] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_4_7 VGND VPWR us_hs333__tap_1
Xf_5_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_0 VGND VPWR us_hs333__tap_1
Xff_5 clk_col0 D[5] Q[5] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_0 VGND VPWR us_hs333__tap_1
Xf_5_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_1 VGND VPWR us_hs333__tap_1
Xff_13 clk_col1 D[13] Q[13] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_1 VGND VPWR us_hs333__tap_1
Xf_5_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_2 VGND VPWR us_hs333__tap_1
Xff_21 clk_col2 D[21] Q[21] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_2 VGND VPWR us_hs333__tap_1
Xf_5_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_3 VGND VPWR us_hs333__tap_1
Xff_29 clk_col3 D[29] Q[29] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_3 VGND VPWR us_hs333__tap_1
Xf_5_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_4 VGND VPWR us_hs333__tap_1
Xff_37 clk_col4 D[37] Q[37] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_4 VGND VPWR us_hs333__tap_1
Xf_5_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_5 VGND VPWR us_hs333__tap_1
Xff_45 clk_col5 D[45] Q[45] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_5 VGND VPWR us_hs333__tap_1
Xf_5_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_6 VGND VPWR us_hs333__tap_1
Xff_53 clk_col6 D[53] Q[53] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_6 VGND VPWR us_hs333__tap_1
Xf_5_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_5_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_5_7 VGND VPWR us_hs333__tap_1
Xff_61 clk_col7 D[61] Q[61] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_5_7 VGND VPWR us_hs333__tap_1
Xf_6_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_0 VGND VPWR us_hs333__tap_1
Xff_6 clk_col0 D[6] Q[6] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_0 VGND VPWR us_hs333__tap_1
Xf_6_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_1 VGND VPWR us_hs333__tap_1
Xff_14 clk_col1 D[14] Q[14] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_1 VGND VPWR us_hs333__tap_1
Xf_6_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_2 VGND VPWR us_hs333__tap_1
Xff_22 clk_col2 D[22] Q[22] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_2 VGND VPWR us_hs333__tap_1
Xf_6_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_3 VGND VPWR us_hs333__tap_1
Xff_30 clk_col3 D[30] Q[30] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_3 VGND VPWR us_hs333__tap_1
Xf_6_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_4 VGND VPWR us_hs333__tap_1
Xff_38 clk_col4 D[38] Q[38] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_4 VGND VPWR us_hs333__tap_1
Xf_6_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_5 VGND VPWR us_hs333__tap_1
Xff_46 clk_col5 D[46] Q[46] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_5 VGND VPWR us_hs333__tap_1
Xf_6_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_6 VGND VPWR us_hs333__tap_1
Xff_54 clk_col6 D[54] Q[54] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_6 VGND VPWR us_hs333__tap_1
Xf_6_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_6_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_6_7 VGND VPWR us_hs333__tap_1
Xff_62 clk_col7 D[62] Q[62] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_6_7 VGND VPWR us_hs333__tap_1
Xf_7_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_0 VGND VPWR us_hs333__tap_1
Xff_7 clk_col0 D[7] Q[7] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_0 VGND VPWR us_hs333__tap_1
Xf_7_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_1 VGND VPWR us_hs333__tap_1
Xff_15 clk_col1 D[15] Q[15] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_1 VGND VPWR us_hs333__tap_1
Xf_7_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_2 VGND VPWR us_hs333__tap_1
Xff_23 clk_col2 D[23] Q[23] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_2 VGND VPWR us_hs333__tap_1
Xf_7_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_3 VGND VPWR us_hs333__tap_1
Xff_31 clk_col3 D[31] Q[31] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_3 VGND VPWR us_hs333__tap_1
Xf_7_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_4 VGND VPWR us_hs333__tap_1
Xff_39 clk_col4 D[39] Q[39] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_4 VGND VPWR us_hs333__tap_1
Xf_7_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_5 VGND VPWR us_hs333__tap_1
Xff_47 clk_col5 D[47] Q[47] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_5 VGND VPWR us_hs333__tap_1
Xf_7_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_6 VGND VPWR us_hs333__tap_1
Xff_55 clk_col6 D[55] Q[55] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_6 VGND VPWR us_hs333__tap_1
Xf_7_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_7_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_7_7 VGND VPWR us_hs333__tap_1
Xff_63 clk_col7 D[63] Q[63] VGND VPWR VPWR VGND us_hs333__dice_tspc_1
Xtr_7_7 VGND VPWR us_hs333__tap_1
Xf_8_0_0.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_0_4.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_0 VGND VPWR us_hs333__tap_1
Xf_8_0_5.280 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_9.120 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_12.960 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_0 clk_root clk_col0 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_0_16.800 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_20.640 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_24.480 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_28.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_0_32.160 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_0_33.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_0 VGND VPWR us_hs333__tap_1
Xf_8_1_34.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_1_37.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_1 VGND VPWR us_hs333__tap_1
Xf_8_1_38.880 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_42.720 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_46.560 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_1 clk_root clk_col1 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_1_50.400 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_54.240 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_58.080 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_61.920 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_1_65.760 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_1_66.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_1 VGND VPWR us_hs333__tap_1
Xf_8_2_67.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_2_71.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_2 VGND VPWR us_hs333__tap_1
Xf_8_2_72.480 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_76.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_80.160 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_2 clk_root clk_col2 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_2_84.000 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_87.840 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_91.680 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_95.520 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_2_99.360 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_2_100.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_2 VGND VPWR us_hs333__tap_1
Xf_8_3_101.280 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_3_105.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_3 VGND VPWR us_hs333__tap_1
Xf_8_3_106.080 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_3_109.920 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_3_113.760 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_3 clk_root clk_col3 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_3_117.600 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_3_121.440 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_3_125.280 VGND VPWR VPWR VGND us_hs333__decap_8
Xrb CLK clk_root VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_3_132.480 VGND VPWR VPWR VGND us_hs333__decap_4
Xtr_8_3 VGND VPWR us_hs333__tap_1
Xf_8_4_134.880 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_4_138.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_4 VGND VPWR us_hs333__tap_1
Xf_8_4_139.680 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_143.520 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_147.360 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_4 clk_root clk_col4 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_4_151.200 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_155.040 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_158.880 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_162.720 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_4_166.560 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_4_167.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_4 VGND VPWR us_hs333__tap_1
Xf_8_5_168.480 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_5_172.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_5 VGND VPWR us_hs333__tap_1
Xf_8_5_173.280 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_177.120 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_180.960 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_5 clk_root clk_col5 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_5_184.800 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_188.640 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_192.480 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_196.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_5_200.160 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_5_201.120 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_5 VGND VPWR us_hs333__tap_1
Xf_8_6_202.080 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_6_205.920 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_6 VGND VPWR us_hs333__tap_1
Xf_8_6_206.880 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_210.720 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_214.560 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_6 clk_root clk_col6 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_6_218.400 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_222.240 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_226.080 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_229.920 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_6_233.760 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_6_234.720 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_6 VGND VPWR us_hs333__tap_1
Xf_8_7_235.680 VGND VPWR VPWR VGND us_hs333__fill_8
Xf_8_7_239.520 VGND VPWR VPWR VGND us_hs333__fill_1
Xtl_8_7 VGND VPWR us_hs333__tap_1
Xf_8_7_240.480 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_244.320 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_248.160 VGND VPWR VPWR VGND us_hs333__fill_1
Xcb_7 clk_root clk_col7 VGND VPWR VPWR VGND us_hs333__clkbuf_4
Xf_8_7_252.000 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_255.840 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_259.680 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_263.520 VGND VPWR VPWR VGND us_hs333__decap_8
Xf_8_7_267.360 VGND VPWR VPWR VGND us_hs333__fill_2
Xf_8_7_268.320 VGND VPWR VPWR VGND us_hs333__fill_1
Xtr_8_7 VGND VPWR us_hs333__tap_1
.ends
