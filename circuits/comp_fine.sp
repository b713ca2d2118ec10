.subckt comp_fine inp inn clk outp t0 t1 t2 t3 t4 t5 vdda vss

* clock buffer
xclk_inv1_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ first stage of the clock buffer
xclk_inv1_p clk_b clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x n
xclk_inv2_n clk_i clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ drives the tail and four resets
xclk_inv2_p clk_i clk_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 2x n

* input pair and tail
xtail tail clk_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ limits the integration current
xin_p dp inp tail vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ 1.8 um2: offset sigma near 4 mV, inside the trim reach
xin_n dn inn tail vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ matches in_p

* cross-coupled latch
xlat_np lp ln dp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fast regeneration
xlat_nn ln lp dn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches lat_np
xlat_pp lp ln vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fast regeneration
xlat_pn ln lp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches lat_pp

* reset to vdda while clk is low
xrst_dp dp clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_dn dn clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_lp lp clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_ln ln clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns

* integration load
xload_dp vss dp vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ 45 fF MOS load: integration time sets the noise
xload_dn vss dn vss vss sg13_lv_nmos w=3u l=1u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ 45 fF MOS load: integration time sets the noise

* SR latch
* lp and ln see the same inverter load whatever the held state, to avoid hysteresis.
xset_n set lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, light load on lp
xset_p set lp vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xrst_n rst ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ matches set_n
xrst_p rst ln vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ matches set_p
xnor_q_n1 outp rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ NOR pull-down
xnor_q_n2 outp outb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ NOR pull-down
xnor_q_p1 nor_q_m rst vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-up, 2.5x n
xnor_q_p2 outp outb nor_q_m vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked pull-up
xnor_b_n1 outb set vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ matches the outp NOR
xnor_b_n2 outb outp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ matches the outp NOR
xnor_b_p1 nor_b_m set vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches the outp NOR
xnor_b_p2 outb outp nor_b_m vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches the outp NOR

* wire loads
cw_inp inp vss 1f  $ local route
cw_inn inn vss 1f  $ local route
cw_dp dp vss 1f  $ local route
cw_dn dn vss 1f  $ local route
cw_lp lp vss 1f  $ local route
cw_ln ln vss 1f  $ local route
cw_clk_i clk_i vss 2f  $ local route

* trim drivers
* The drivers scale with their bit, so the channel charge of every trim capacitor returns equally fast.
xt0_inv1_n t0_b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt0_inv1_p t0_b t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt0_inv2_n t0_d t0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt0_inv2_p t0_d t0_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt1_inv1_n t1_b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt1_inv1_p t1_b t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt1_inv2_n t1_d t1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt1_inv2_p t1_d t1_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum
xt2_inv1_n t2_b t2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ scaled with bit 2
xt2_inv1_p t2_b t2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ scaled with bit 2
xt2_inv2_n t2_d t2_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ scaled with bit 2
xt2_inv2_p t2_d t2_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ scaled with bit 2
xt3_inv1_n t3_b t3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  $ scaled with bit 3
xt3_inv1_p t3_b t3 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  $ scaled with bit 3
xt3_inv2_n t3_d t3_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  $ scaled with bit 3
xt3_inv2_p t3_d t3_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  $ scaled with bit 3
xt4_inv1_n t4_b t4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u  $ scaled with bit 4
xt4_inv1_p t4_b t4 vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u  $ scaled with bit 4
xt4_inv2_n t4_d t4_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u  $ scaled with bit 4
xt4_inv2_p t4_d t4_b vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u  $ scaled with bit 4
xt5_inv1_n t5_b t5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u  $ scaled with bit 5
xt5_inv1_p t5_b t5 vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u  $ scaled with bit 5
xt5_inv2_n t5_d t5_b vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u  $ scaled with bit 5
xt5_inv2_p t5_d t5_b vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u  $ scaled with bit 5

* trim capacitors
* A MOS capacitor loads its node only while its source and drain sit at vss.
* Bit i set loads dn and frees dp, so a higher code favours outp.
xtrim0_p t0_d dp t0_d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 1 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim0_n t0_b dn t0_b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ matches the dp side
xtrim1_p t1_d dp t1_d vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  $ 2 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim1_n t1_b dn t1_b vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u  $ matches the dp side
xtrim2_p t2_d dp t2_d vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  $ 4 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim2_n t2_b dn t2_b vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u  $ matches the dp side
xtrim3_p t3_d dp t3_d vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  $ 8 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim3_n t3_b dn t3_b vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u  $ matches the dp side
xtrim4_p t4_d dp t4_d vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u  $ 16 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim4_n t4_b dn t4_b vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u  $ matches the dp side
xtrim5_p t5_d dp t5_d vss sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u  $ 32 x 0.3 um: 0.43 to 0.98 mV a code over the corners
xtrim5_n t5_b dn t5_b vss sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u  $ matches the dp side
* one fixed unit on dp centres the range on code 32
xtrim_mid vss dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one unit

.ends comp_fine
