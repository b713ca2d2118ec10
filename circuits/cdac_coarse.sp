* Coarse capacitive DAC, one side

.subckt cdac_coarse top vin gate vcm vrefp vrefn tsw rsw u16 d16 u8 d8 u4 d4 u2 d2 utem dtem uaux daux
+ vdda vss

* top-plate switch
* A pMOS with its well on vdda stays off while the top plate rises above vdda at ss_cold.
* Its length is 0.25 um because at 0.13 um its leakage moved the held top plate by 0.2 mV
* in 20 ns at ff_hot.
xm_tsw_n tsw_b tsw vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 12u switch gate
xm_tsw_p tsw_b tsw vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 12u switch gate
xm_top top tsw_b vcm vdda sg13_lv_pmos w=12u l=0.25u ng=4
+ as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ 500 ohm at ss_cold, 2 nA off at ff_hot

* late reference enable
* rsw rises through the delay chain but falls at once, so the references connect only after
* the input switches have opened and disconnect before they close again.
xm_rdelay1_n rdelay1 rsw vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, sets the delay
xm_rdelay1_p rdelay1 rsw vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, sets the delay
xc_rdelay1 rdelay1 vss cap_cmim w=2.55u l=2.55u  $ 10 fF delay load
xm_rdelay2_n rdelay2 rdelay1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, sets the delay
xm_rdelay2_p rdelay2 rdelay1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, sets the delay
xc_rdelay2 rdelay2 vss cap_cmim w=2.55u l=2.55u  $ 10 fF delay load
xm_rlate_b_na rlate_b rsw rlate_b_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fans out to five NOR gates
xm_rlate_b_nb rlate_b_mid rdelay2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fans out to five NOR gates
xm_rlate_b_pa rlate_b rsw vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fans out to five NOR gates
xm_rlate_b_pb rlate_b rdelay2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fans out to five NOR gates
xm_rlate_n rlate rlate_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ fans out to five NAND gates
xm_rlate_p rlate rlate_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ fans out to five NAND gates

* group 16: controls
xm_d16_n d16_b d16 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives two gates
xm_d16_p d16_b d16 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives two gates
xm_u16_1_n u16_b u16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_u16_1_p u16_b u16 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_u16_2_n u16_i u16_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives two gates
xm_u16_2_p u16_i u16_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives two gates
xm_pa16_na pa16 rlate pa16_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pa16_nb pa16_mid d16_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pa16_pa pa16 rlate vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pa16_pb pa16 d16_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_na16_na na16 rlate_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 16-unit nMOS
xm_na16_nb na16 d16_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 16-unit nMOS
xm_na16_pa na16_mid rlate_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 16-unit nMOS
xm_na16_pb na16 d16_b na16_mid vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 16-unit nMOS
xm_pb16_na pb16 rlate pb16_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pb16_nb pb16_mid u16_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pb16_pa pb16 rlate vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_pb16_pb pb16 u16_i vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16-unit pMOS
xm_nb16_na nb16 rlate_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 16-unit nMOS
xm_nb16_nb nb16 u16_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 16-unit nMOS
xm_nb16_pa nb16_mid rlate_b vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 16-unit nMOS
xm_nb16_pb nb16 u16_i nb16_mid vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 16-unit nMOS

* group 16: bottom-plate switches
xm_in16a b16a gate vin vss sg13_lv_nmos w=4u l=0.13u ng=4
+ as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 16x unit, sized for tracking distortion
xm_rp16a b16a pa16 vrefp vdda sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 16x unit, 0.2 ns at ss_cold
xm_rn16a b16a na16 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=4
+ as=1.272p ad=0.912p ps=9.32u pd=6.32u  $ 16x unit, 0.2 ns at ss_cold
xm_in16b b16b gate vin vss sg13_lv_nmos w=4u l=0.13u ng=4
+ as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 16x unit, sized for tracking distortion
xm_rp16b b16b pb16 vrefp vdda sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ 16x unit, 0.2 ns at ss_cold
xm_rn16b b16b nb16 vrefn vss sg13_lv_nmos w=4.8u l=0.13u ng=4
+ as=1.272p ad=0.912p ps=9.32u pd=6.32u  $ 16x unit, 0.2 ns at ss_cold

* group 16: capacitors
xc16a_1 top b16a cap_cmim w=4.03u l=4.03u
xc16a_2 top b16a cap_cmim w=4.03u l=4.03u
xc16a_3 top b16a cap_cmim w=4.03u l=4.03u
xc16a_4 top b16a cap_cmim w=4.03u l=4.03u
xc16a_5 top b16a cap_cmim w=4.03u l=4.03u
xc16a_6 top b16a cap_cmim w=4.03u l=4.03u
xc16a_7 top b16a cap_cmim w=4.03u l=4.03u
xc16a_8 top b16a cap_cmim w=4.03u l=4.03u
xc16a_9 top b16a cap_cmim w=4.03u l=4.03u
xc16a_10 top b16a cap_cmim w=4.03u l=4.03u
xc16a_11 top b16a cap_cmim w=4.03u l=4.03u
xc16a_12 top b16a cap_cmim w=4.03u l=4.03u
xc16a_13 top b16a cap_cmim w=4.03u l=4.03u
xc16a_14 top b16a cap_cmim w=4.03u l=4.03u
xc16a_15 top b16a cap_cmim w=4.03u l=4.03u
xc16a_16 top b16a cap_cmim w=4.03u l=4.03u
xc16b_1 top b16b cap_cmim w=4.03u l=4.03u
xc16b_2 top b16b cap_cmim w=4.03u l=4.03u
xc16b_3 top b16b cap_cmim w=4.03u l=4.03u
xc16b_4 top b16b cap_cmim w=4.03u l=4.03u
xc16b_5 top b16b cap_cmim w=4.03u l=4.03u
xc16b_6 top b16b cap_cmim w=4.03u l=4.03u
xc16b_7 top b16b cap_cmim w=4.03u l=4.03u
xc16b_8 top b16b cap_cmim w=4.03u l=4.03u
xc16b_9 top b16b cap_cmim w=4.03u l=4.03u
xc16b_10 top b16b cap_cmim w=4.03u l=4.03u
xc16b_11 top b16b cap_cmim w=4.03u l=4.03u
xc16b_12 top b16b cap_cmim w=4.03u l=4.03u
xc16b_13 top b16b cap_cmim w=4.03u l=4.03u
xc16b_14 top b16b cap_cmim w=4.03u l=4.03u
xc16b_15 top b16b cap_cmim w=4.03u l=4.03u
xc16b_16 top b16b cap_cmim w=4.03u l=4.03u

* group 8: controls
xm_d8_n d8_b d8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives two gates
xm_d8_p d8_b d8 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives two gates
xm_u8_1_n u8_b u8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_u8_1_p u8_b u8 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_u8_2_n u8_i u8_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives two gates
xm_u8_2_p u8_i u8_b vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives two gates
xm_pa8_na pa8 rlate pa8_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pa8_nb pa8_mid d8_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pa8_pa pa8 rlate vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pa8_pb pa8 d8_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_na8_na na8 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 8-unit nMOS
xm_na8_nb na8 d8_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 8-unit nMOS
xm_na8_pa na8_mid rlate_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives 8-unit nMOS
xm_na8_pb na8 d8_b na8_mid vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives 8-unit nMOS
xm_pb8_na pb8 rlate pb8_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pb8_nb pb8_mid u8_i vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pb8_pa pb8 rlate vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_pb8_pb pb8 u8_i vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 8-unit pMOS
xm_nb8_na nb8 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 8-unit nMOS
xm_nb8_nb nb8 u8_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 8-unit nMOS
xm_nb8_pa nb8_mid rlate_b vdda vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives 8-unit nMOS
xm_nb8_pb nb8 u8_i nb8_mid vdda sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives 8-unit nMOS

* group 8: bottom-plate switches
xm_in8a b8a gate vin vss sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ 8x unit, sized for tracking distortion
xm_rp8a b8a pa8 vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 8x unit, 0.2 ns at ss_cold
xm_rn8a b8a na8 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=2
+ as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ 8x unit, 0.2 ns at ss_cold
xm_in8b b8b gate vin vss sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ 8x unit, sized for tracking distortion
xm_rp8b b8b pb8 vrefp vdda sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 8x unit, 0.2 ns at ss_cold
xm_rn8b b8b nb8 vrefn vss sg13_lv_nmos w=2.4u l=0.13u ng=2
+ as=0.816p ad=0.456p ps=6.16u pd=3.16u  $ 8x unit, 0.2 ns at ss_cold

* group 8: capacitors
xc8a_1 top b8a cap_cmim w=4.03u l=4.03u
xc8a_2 top b8a cap_cmim w=4.03u l=4.03u
xc8a_3 top b8a cap_cmim w=4.03u l=4.03u
xc8a_4 top b8a cap_cmim w=4.03u l=4.03u
xc8a_5 top b8a cap_cmim w=4.03u l=4.03u
xc8a_6 top b8a cap_cmim w=4.03u l=4.03u
xc8a_7 top b8a cap_cmim w=4.03u l=4.03u
xc8a_8 top b8a cap_cmim w=4.03u l=4.03u
xc8b_1 top b8b cap_cmim w=4.03u l=4.03u
xc8b_2 top b8b cap_cmim w=4.03u l=4.03u
xc8b_3 top b8b cap_cmim w=4.03u l=4.03u
xc8b_4 top b8b cap_cmim w=4.03u l=4.03u
xc8b_5 top b8b cap_cmim w=4.03u l=4.03u
xc8b_6 top b8b cap_cmim w=4.03u l=4.03u
xc8b_7 top b8b cap_cmim w=4.03u l=4.03u
xc8b_8 top b8b cap_cmim w=4.03u l=4.03u

* group 4: controls
xm_d4_n d4_b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_d4_p d4_b d4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_u4_1_n u4_b u4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_u4_1_p u4_b u4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_u4_2_n u4_i u4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_u4_2_p u4_i u4_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_pa4_na pa4 rlate pa4_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit pMOS
xm_pa4_nb pa4_mid d4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit pMOS
xm_pa4_pa pa4 rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4-unit pMOS
xm_pa4_pb pa4 d4_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4-unit pMOS
xm_na4_na na4 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit nMOS
xm_na4_nb na4 d4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit nMOS
xm_na4_pa na4_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 4-unit nMOS
xm_na4_pb na4 d4_b na4_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 4-unit nMOS
xm_pb4_na pb4 rlate pb4_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit pMOS
xm_pb4_nb pb4_mid u4_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit pMOS
xm_pb4_pa pb4 rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4-unit pMOS
xm_pb4_pb pb4 u4_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4-unit pMOS
xm_nb4_na nb4 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit nMOS
xm_nb4_nb nb4 u4_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 4-unit nMOS
xm_nb4_pa nb4_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 4-unit nMOS
xm_nb4_pb nb4 u4_i nb4_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 4-unit nMOS

* group 4: bottom-plate switches
xm_in4a b4a gate vin vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 4x unit, sized for tracking distortion
xm_rp4a b4a pa4 vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4x unit, 0.2 ns at ss_cold
xm_rn4a b4a na4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 4x unit, 0.2 ns at ss_cold
xm_in4b b4b gate vin vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 4x unit, sized for tracking distortion
xm_rp4b b4b pb4 vrefp vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4x unit, 0.2 ns at ss_cold
xm_rn4b b4b nb4 vrefn vss sg13_lv_nmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 4x unit, 0.2 ns at ss_cold

* group 4: capacitors
xc4a_1 top b4a cap_cmim w=4.03u l=4.03u
xc4a_2 top b4a cap_cmim w=4.03u l=4.03u
xc4a_3 top b4a cap_cmim w=4.03u l=4.03u
xc4a_4 top b4a cap_cmim w=4.03u l=4.03u
xc4b_1 top b4b cap_cmim w=4.03u l=4.03u
xc4b_2 top b4b cap_cmim w=4.03u l=4.03u
xc4b_3 top b4b cap_cmim w=4.03u l=4.03u
xc4b_4 top b4b cap_cmim w=4.03u l=4.03u

* group 2: controls
xm_d2_n d2_b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_d2_p d2_b d2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_u2_1_n u2_b u2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_u2_1_p u2_b u2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_u2_2_n u2_i u2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_u2_2_p u2_i u2_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_pa2_na pa2 rlate pa2_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pa2_nb pa2_mid d2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pa2_pa pa2 rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_pa2_pb pa2 d2_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_na2_na na2 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_na2_nb na2 d2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_na2_pa na2_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_na2_pb na2 d2_b na2_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_pb2_na pb2 rlate pb2_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pb2_nb pb2_mid u2_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pb2_pa pb2 rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_pb2_pb pb2 u2_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_nb2_na nb2 rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_nb2_nb nb2 u2_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_nb2_pa nb2_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_nb2_pb nb2 u2_i nb2_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS

* group 2: bottom-plate switches
xm_in2a b2a gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2x unit, sized for tracking distortion
xm_rp2a b2a pa2 vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x unit, 0.2 ns at ss_cold
xm_rn2a b2a na2 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x unit, 0.2 ns at ss_cold
xm_in2b b2b gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2x unit, sized for tracking distortion
xm_rp2b b2b pb2 vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x unit, 0.2 ns at ss_cold
xm_rn2b b2b nb2 vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x unit, 0.2 ns at ss_cold

* group 2: capacitors
xc2a_1 top b2a cap_cmim w=4.03u l=4.03u
xc2a_2 top b2a cap_cmim w=4.03u l=4.03u
xc2b_1 top b2b cap_cmim w=4.03u l=4.03u
xc2b_2 top b2b cap_cmim w=4.03u l=4.03u

* group tem: controls
xm_dtem_n dtem_b dtem vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_dtem_p dtem_b dtem vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_utem_1_n utem_b utem vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_utem_1_p utem_b utem vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_utem_2_n utem_i utem_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives two gates
xm_utem_2_p utem_i utem_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two gates
xm_patem_na patem rlate patem_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_patem_nb patem_mid dtem_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_patem_pa patem rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_patem_pb patem dtem_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_natem_na natem rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_natem_nb natem dtem_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_natem_pa natem_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_natem_pb natem dtem_b natem_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_pbtem_na pbtem rlate pbtem_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pbtem_nb pbtem_mid utem_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit pMOS
xm_pbtem_pa pbtem rlate vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_pbtem_pb pbtem utem_i vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2-unit pMOS
xm_nbtem_na nbtem rlate_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_nbtem_nb nbtem utem_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives 2-unit nMOS
xm_nbtem_pa nbtem_mid rlate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS
xm_nbtem_pb nbtem utem_i nbtem_mid vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives 2-unit nMOS

* group tem: bottom-plate switches
xm_intema btema gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2x unit, sized for tracking distortion
xm_rptema btema patem vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x unit, 0.2 ns at ss_cold
xm_rntema btema natem vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x unit, 0.2 ns at ss_cold
xm_intemb btemb gate vin vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2x unit, sized for tracking distortion
xm_rptemb btemb pbtem vrefp vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x unit, 0.2 ns at ss_cold
xm_rntemb btemb nbtem vrefn vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x unit, 0.2 ns at ss_cold

* group tem: capacitors
xctema_1 top btema cap_cmim w=4.03u l=4.03u
xctema_2 top btema cap_cmim w=4.03u l=4.03u
xctemb_1 top btemb cap_cmim w=4.03u l=4.03u
xctemb_2 top btemb cap_cmim w=4.03u l=4.03u

* auxiliary unit, never sampled
xm_uaux_n uaux_b uaux vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unit switches
xm_uaux_p uaux_b uaux vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ unit switches
xm_daux_1_n daux_b daux vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ input buffer
xm_daux_1_p daux_b daux vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ input buffer
xm_daux_2_n daux_i daux_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unit switches
xm_daux_2_p daux_i daux_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ unit switches
xm_rpauxa bauxa daux_i vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit reference switch
xm_rnauxa bauxa daux_i vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unit reference switch
xm_rpauxb bauxb uaux_b vrefp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ unit reference switch
xm_rnauxb bauxb uaux_b vrefn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unit reference switch
xcauxa top bauxa cap_cmim w=4.03u l=4.03u
xcauxb top bauxb cap_cmim w=4.03u l=4.03u

* wire loads
cw_top top vss 15f
cw_gate gate vss 10f
cw_vin vin vss 10f
cw_b16a b16a vss 4f
cw_b16b b16b vss 4f
cw_b8a b8a vss 2f
cw_b8b b8b vss 2f
cw_b4a b4a vss 1f
cw_b4b b4b vss 1f
cw_b2a b2a vss 1f
cw_b2b b2b vss 1f
cw_btema btema vss 1f
cw_btemb btemb vss 1f
cw_bauxa bauxa vss 1f
cw_bauxb bauxb vss 1f

.ends cdac_coarse
