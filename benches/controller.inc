* sar_ctrl through d_cosim (model sar_ctrl, given by the deck), with its bridges: 100 ps edges
* The shim wires each vector MSB first, so the node lists below follow the wrapper's bit order.
aclkin [clk_s en cmpc cmpf] [d_clk_s d_en d_cmpc d_cmpf] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)

actrl [d_clk_bit d_clk_s d_en d_cmpc d_cmpf]
+ [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_trk d_tsw d_rsw d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_clkc d_clkf d_su d_sl d_vsw d_eq d_rt4 d_rt3 d_rt2 d_rt1 d_rt0 d_sb5 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0
+  d_pwr d_cal_valid d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_rsh d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4
+  d_sp3 d_sp2 d_sp1 d_sp0] sar_ctrl

aout [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_trk d_tsw d_rsw d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_clkc d_clkf d_su d_sl d_vsw d_eq d_rt4 d_rt3 d_rt2 d_rt1 d_rt0 d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0
+  d_pwr d_cal_valid d_done d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_rsh]
+ [cu16 cu15 cu14 cu13 cu12 cu11 cu10 cu9 cu8 cu7 cu6 cu5 cu4 cu3 cu2 cu1
+  cl16 cl15 cl14 cl13 cl12 cl11 cl10 cl9 cl8 cl7 cl6 cl5 cl4 cl3 cl2 cl1
+  trk tsw rsw up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0
+  clkc clkf su sl vsw eq rt4 rt3 rt2 rt1 rt0 ct8 ct7 ct6 ct5 ct4 ct3 ct2 ct1 ct0
+  pwr cal_valid done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 rsh] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p input_load=1f)

* the analog core
xcore vinp vinn vrefp vrefn vcm ibias
+ pwr trk tsw rsw up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 clkc clkf su sl vsw eq
+ cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ rt0 rt1 rt2 rt3 rt4 rsh ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 cmpc cmpf vdda 0 adc_core

* output code as a number, for the measurements only
bcode codev 0 v = (v(code9) > vddd/2) * 512 + (v(code8) > vddd/2) * 256 + (v(code7) > vddd/2) * 128
+ + (v(code6) > vddd/2) * 64 + (v(code5) > vddd/2) * 32 + (v(code4) > vddd/2) * 16 + (v(code3) > vddd/2) * 8
+ + (v(code2) > vddd/2) * 4 + (v(code1) > vddd/2) * 2 + (v(code0) > vddd/2)
