.subckt comp_fine inp inn clk outp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdda vss

* clock buffer
xclk_inv1_n clk_b clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ first stage of the clock buffer
xclk_inv1_p clk_b clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x n
xclk_inv2_n clk_i clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ drives the tail and four resets
xclk_inv2_p clk_i clk_b vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 2x n

* input pair and tail
xtail tail clk_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ limits the integration current
xin_p dp inp tail vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ 1.8 um2: a larger pair upsets the floating top plates
xin_n dn inn tail vss sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ matches in_p

* kickback neutralisation
* Each input sees the opposite drain through a half-width copy of the pair with source and drain
* tied, which matches the pair's gate-drain capacitance in saturation and in triode. On floating
* top plates the drains' split in the latch phase otherwise feeds back through the pair and changes
* the trim's gain by 16% against driven inputs, so a search on floating plates would leave that
* share of the comparator's own offset in every decision on the whole array.
xneut_p dn inp dn vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ one finger of in_p
xneut_n dp inn dp vss sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cross-coupled latch
xlat_np lp ln dp vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ regenerates against the trim load on lp and ln
xlat_nn ln lp dn vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ matches lat_np
xlat_pp lp ln vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ restores the high side
xlat_pn ln lp vdda vdda sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ matches lat_pp

* reset to vdda while clk is low
xrst_dp dp clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_dn dn clk_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets its node in 1 ns
xrst_lp lp clk_i vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets latch and trim load in 1 ns
xrst_ln ln clk_i vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches rst_lp

* equaliser
* The 2.5 ns low phase left dp and dn 0.28 mV apart at tt, in the sign of the previous decision,
* so they are shorted while clk is low.
xeq_d dp clk_i dn vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* integration load
xload_dp vss dp vss vss sg13_lv_nmos w=4.5u l=1u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ 68 fF MOS load: integration time sets the noise, valid time at ss_cold caps it
xload_dn vss dn vss vss sg13_lv_nmos w=4.5u l=1u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ matches load_dp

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
xt0_inv1_n t0_b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt0_inv1_p t0_b t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt0_inv2_n t0_d t0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt0_inv2_p t0_d t0_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt1_inv1_n t1_b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt1_inv1_p t1_b t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt1_inv2_n t1_d t1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt1_inv2_p t1_d t1_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt2_inv1_n t2_b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt2_inv1_p t2_b t2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt2_inv2_n t2_d t2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt2_inv2_p t2_d t2_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt3_inv1_n t3_b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt3_inv1_p t3_b t3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt3_inv2_n t3_d t3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt3_inv2_p t3_d t3_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt4_inv1_n t4_b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt4_inv1_p t4_b t4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt4_inv2_n t4_d t4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt4_inv2_p t4_d t4_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
xt5_inv1_n t5_b t5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with bit 5
xt5_inv1_p t5_b t5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with bit 5
xt5_inv2_n t5_d t5_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with bit 5
xt5_inv2_p t5_d t5_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ scaled with bit 5
xt6_inv1_n t6_b t6 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ scaled with bit 6
xt6_inv1_p t6_b t6 vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ scaled with bit 6
xt6_inv2_n t6_d t6_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ scaled with bit 6
xt6_inv2_p t6_d t6_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u $ scaled with bit 6
xt7_inv1_n t7_b t7 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ scaled with bit 7
xt7_inv1_p t7_b t7 vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ scaled with bit 7
xt7_inv2_n t7_d t7_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ scaled with bit 7
xt7_inv2_p t7_d t7_b vdda vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.636p ad=0.456p ps=5.72u pd=3.92u $ scaled with bit 7
xt8_inv1_n t8_b t8 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ scaled with bit 8
xt8_inv1_p t8_b t8 vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ scaled with bit 8
xt8_inv2_n t8_d t8_b vss vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ scaled with bit 8
xt8_inv2_p t8_d t8_b vdda vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.092p ad=0.912p ps=9.64u pd=7.84u $ scaled with bit 8

* trim capacitors
* A MOS capacitor loads its node only while its source and drain sit at vss.
* Bit i set loads ln and frees lp, so a higher code favours outp.
* The trim loads lp and ln, not dp and dn. Those nodes stay near vdda until the latch takes over,
* so the capacitors stay fully inverted, and the step changes 1.65x over the corners against 2.2x on
* dp and dn, which 512 codes could not cover. Bits 4 to 8 are 1 to 16 fingers of one 0.16 um unit.
* Bits 0 to 3 are below the smallest device, so each swaps a wide and a 0.15 um device between the
* nodes and only their difference moves.
xtrim0_nw t0_b ln t0_b vss sg13_lv_nmos w=0.16u l=0.375u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u  $ long, for more channel against the fixed edge charge
xtrim0_pn t0_b lp t0_b vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim0_pw t0_d lp t0_d vss sg13_lv_nmos w=0.16u l=0.375u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u
xtrim0_nn t0_d ln t0_d vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim1_nw t1_b ln t1_b vss sg13_lv_nmos w=0.17u l=0.375u ng=1 as=0.0578p ad=0.0578p ps=1.02u pd=1.02u
xtrim1_pn t1_b lp t1_b vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim1_pw t1_d lp t1_d vss sg13_lv_nmos w=0.17u l=0.375u ng=1 as=0.0578p ad=0.0578p ps=1.02u pd=1.02u
xtrim1_nn t1_d ln t1_d vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim2_nw t2_b ln t2_b vss sg13_lv_nmos w=0.19u l=0.375u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xtrim2_pn t2_b lp t2_b vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim2_pw t2_d lp t2_d vss sg13_lv_nmos w=0.19u l=0.375u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xtrim2_nn t2_d ln t2_d vss sg13_lv_nmos w=0.15u l=0.375u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim3_nw t3_b ln t3_b vss sg13_lv_nmos w=0.23u l=0.38u ng=1 as=0.0782p ad=0.0782p ps=1.14u pd=1.14u  $ 5 nm longer than bits 0 to 2: sets the carry into bit 4
xtrim3_pn t3_b lp t3_b vss sg13_lv_nmos w=0.15u l=0.38u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim3_pw t3_d lp t3_d vss sg13_lv_nmos w=0.23u l=0.38u ng=1 as=0.0782p ad=0.0782p ps=1.14u pd=1.14u
xtrim3_nn t3_d ln t3_d vss sg13_lv_nmos w=0.15u l=0.38u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim4_p t4_d lp t4_d vss sg13_lv_nmos w=0.16u l=0.345u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u  $ one unit
xtrim4_n t4_b ln t4_b vss sg13_lv_nmos w=0.16u l=0.345u ng=1 as=0.0544p ad=0.0544p ps=1u pd=1u
xtrim5_p t5_d lp t5_d vss sg13_lv_nmos w=0.32u l=0.345u ng=2 as=0.1088p ad=0.0608p ps=2u pd=1.08u  $ 2 x 0.16 um
xtrim5_n t5_b ln t5_b vss sg13_lv_nmos w=0.32u l=0.345u ng=2 as=0.1088p ad=0.0608p ps=2u pd=1.08u
xtrim6_p t6_d lp t6_d vss sg13_lv_nmos w=0.64u l=0.345u ng=4 as=0.1632p ad=0.1216p ps=3u pd=2.16u  $ 4 x 0.16 um
xtrim6_n t6_b ln t6_b vss sg13_lv_nmos w=0.64u l=0.345u ng=4 as=0.1632p ad=0.1216p ps=3u pd=2.16u
xtrim7_p t7_d lp t7_d vss sg13_lv_nmos w=1.28u l=0.345u ng=8 as=0.272p ad=0.2432p ps=5u pd=4.32u  $ 8 x 0.16 um
xtrim7_n t7_b ln t7_b vss sg13_lv_nmos w=1.28u l=0.345u ng=8 as=0.272p ad=0.2432p ps=5u pd=4.32u
xtrim8_p t8_d lp t8_d vss sg13_lv_nmos w=2.56u l=0.345u ng=16 as=0.4896p ad=0.4864p ps=9u pd=8.64u  $ 16 x 0.16 um
xtrim8_n t8_b ln t8_b vss sg13_lv_nmos w=2.56u l=0.345u ng=16 as=0.4896p ad=0.4864p ps=9u pd=8.64u

.ends comp_fine
