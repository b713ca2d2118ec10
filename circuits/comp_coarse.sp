.subckt comp_coarse inp inn clk outp vdda vss

* clock buffer
xclk_inv1_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ first stage of the clock buffer
xclk_inv1_p clk_b clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x n
xclk_inv2_n clk_i clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ drives the tail and four resets
xclk_inv2_p clk_i clk_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 2x n

* input pair and tail
xtail tail clk_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ limits the current so the pair integrates with gain
xin_p dp inp tail vss sg13_lv_nmos w=12u l=0.6u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 7.2 um2: input offset sigma near 2 mV
xin_n dn inn tail vss sg13_lv_nmos w=12u l=0.6u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ matches in_p

* cross-coupled latch
xlat_np lp ln dp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1 um2: small latch offset after the pair gain
xlat_nn ln lp dn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches lat_np
xlat_pp lp ln vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1 um2, matched like the nMOS
xlat_pn ln lp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches lat_pp

* reset to vdda while clk is low
xrst_dp dp clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_dn dn clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_lp lp clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_ln ln clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns

* integration load
xload_dp vss dp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 30 fF MOS load: more integration gain against latch offset
xload_dn vss dn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 30 fF MOS load: more integration gain against latch offset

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

.ends comp_coarse
