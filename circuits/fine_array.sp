.subckt fine_array rap ran topp topn vcm su sl cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16 vsw eq vdda vss

* control drivers
xsu_inv_n su_b su vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ drives 150 fF of sampling gates in 100 ps
xsu_inv_p su_b su vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ 2x n for a symmetric edge
xsl_inv_n sl_b sl vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ same as su
xsl_inv_p sl_b sl vdda vdda sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u  $ same as su
xvsw_inv_n vsw_b vsw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ two small gates
xvsw_inv_p vsw_b vsw vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x n
xeq_inv_n eq_b eq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ one small gate
xeq_inv_p eq_b eq vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x n
xcu1_inv_n cu1_b cu1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu1_inv_p cu1_b cu1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu2_inv_n cu2_b cu2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu2_inv_p cu2_b cu2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu3_inv_n cu3_b cu3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu3_inv_p cu3_b cu3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu4_inv_n cu4_b cu4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu4_inv_p cu4_b cu4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu5_inv_n cu5_b cu5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu5_inv_p cu5_b cu5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu6_inv_n cu6_b cu6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu6_inv_p cu6_b cu6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu7_inv_n cu7_b cu7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu7_inv_p cu7_b cu7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu8_inv_n cu8_b cu8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu8_inv_p cu8_b cu8 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu9_inv_n cu9_b cu9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu9_inv_p cu9_b cu9 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu10_inv_n cu10_b cu10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu10_inv_p cu10_b cu10 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu11_inv_n cu11_b cu11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu11_inv_p cu11_b cu11 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu12_inv_n cu12_b cu12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu12_inv_p cu12_b cu12 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu13_inv_n cu13_b cu13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu13_inv_p cu13_b cu13 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu14_inv_n cu14_b cu14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu14_inv_p cu14_b cu14 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu15_inv_n cu15_b cu15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu15_inv_p cu15_b cu15 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcu16_inv_n cu16_b cu16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcu16_inv_p cu16_b cu16 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl1_inv_n cl1_b cl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl1_inv_p cl1_b cl1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl2_inv_n cl2_b cl2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl2_inv_p cl2_b cl2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl3_inv_n cl3_b cl3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl3_inv_p cl3_b cl3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl4_inv_n cl4_b cl4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl4_inv_p cl4_b cl4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl5_inv_n cl5_b cl5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl5_inv_p cl5_b cl5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl6_inv_n cl6_b cl6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl6_inv_p cl6_b cl6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl7_inv_n cl7_b cl7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl7_inv_p cl7_b cl7 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl8_inv_n cl8_b cl8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl8_inv_p cl8_b cl8 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl9_inv_n cl9_b cl9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl9_inv_p cl9_b cl9 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl10_inv_n cl10_b cl10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl10_inv_p cl10_b cl10 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl11_inv_n cl11_b cl11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl11_inv_p cl11_b cl11 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl12_inv_n cl12_b cl12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl12_inv_p cl12_b cl12 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl13_inv_n cl13_b cl13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl13_inv_p cl13_b cl13 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl14_inv_n cl14_b cl14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl14_inv_p cl14_b cl14 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl15_inv_n cl15_b cl15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl15_inv_p cl15_b cl15 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n
xcl16_inv_n cl16_b cl16 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one switch gate
xcl16_inv_p cl16_b cl16 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x n

* top-plate reset and equaliser
xvsw_p topp vsw_b vcm vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds 1 pF at vcm, tau 2 ns
xvsw_n topn vsw_b vcm vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same as vsw_p
xeq topp eq_b topn vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ carries the differential sampling current

* CDAC_U group 1
xsu1p bu1p su_b rap vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 1 x 0.6 um, one finger a unit: same charge per unit in every group
xcu1p1 topp bu1p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu1n bu1n su_b ran vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 1 x 0.6 um, one finger a unit: same charge per unit in every group
xcu1n1 topn bu1n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku1 bu1p cu1_b bu1n vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u  $ 1 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 2
xsu2p bu2p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu2p1 topp bu2p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu2p2 topp bu2p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu2n bu2n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu2n1 topn bu2n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu2n2 topn bu2n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku2 bu2p cu2_b bu2n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 3
xsu3p bu3p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu3p1 topp bu3p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu3p2 topp bu3p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu3n bu3n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu3n1 topn bu3n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu3n2 topn bu3n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku3 bu3p cu3_b bu3n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 4
xsu4p bu4p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu4p1 topp bu4p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu4p2 topp bu4p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu4n bu4n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu4n1 topn bu4n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu4n2 topn bu4n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku4 bu4p cu4_b bu4n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 5
xsu5p bu5p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu5p1 topp bu5p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu5p2 topp bu5p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu5n bu5n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu5n1 topn bu5n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu5n2 topn bu5n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku5 bu5p cu5_b bu5n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 6
xsu6p bu6p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu6p1 topp bu6p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu6p2 topp bu6p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu6n bu6n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu6n1 topn bu6n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu6n2 topn bu6n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku6 bu6p cu6_b bu6n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 7
xsu7p bu7p su_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu7p1 topp bu7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7p2 topp bu7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7p3 topp bu7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7p4 topp bu7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu7n bu7n su_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu7n1 topn bu7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7n2 topn bu7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7n3 topn bu7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu7n4 topn bu7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku7 bu7p cu7_b bu7n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 8
xsu8p bu8p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu8p1 topp bu8p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu8p2 topp bu8p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu8n bu8n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu8n1 topn bu8n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu8n2 topn bu8n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku8 bu8p cu8_b bu8n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 9
xsu9p bu9p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu9p1 topp bu9p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu9p2 topp bu9p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu9n bu9n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu9n1 topn bu9n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu9n2 topn bu9n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku9 bu9p cu9_b bu9n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 10
xsu10p bu10p su_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu10p1 topp bu10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10p2 topp bu10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10p3 topp bu10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10p4 topp bu10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu10n bu10n su_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu10n1 topn bu10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10n2 topn bu10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10n3 topn bu10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu10n4 topn bu10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku10 bu10p cu10_b bu10n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 11
xsu11p bu11p su_b rap vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcu11p1 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p2 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p3 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p4 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p5 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p6 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p7 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11p8 topp bu11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu11n bu11n su_b ran vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcu11n1 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n2 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n3 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n4 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n5 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n6 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n7 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu11n8 topn bu11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku11 bu11p cu11_b bu11n vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.804p ad=0.804p ps=10.72u pd=10.72u  $ 8 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 12
xsu12p bu12p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu12p1 topp bu12p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu12p2 topp bu12p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu12n bu12n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu12n1 topn bu12n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu12n2 topn bu12n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku12 bu12p cu12_b bu12n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 13
xsu13p bu13p su_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu13p1 topp bu13p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu13p2 topp bu13p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu13n bu13n su_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcu13n1 topn bu13n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu13n2 topn bu13n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku13 bu13p cu13_b bu13n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 14
xsu14p bu14p su_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu14p1 topp bu14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14p2 topp bu14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14p3 topp bu14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14p4 topp bu14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu14n bu14n su_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcu14n1 topn bu14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14n2 topn bu14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14n3 topn bu14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu14n4 topn bu14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku14 bu14p cu14_b bu14n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 15
xsu15p bu15p su_b rap vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcu15p1 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p2 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p3 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p4 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p5 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p6 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p7 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15p8 topp bu15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu15n bu15n su_b ran vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcu15n1 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n2 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n3 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n4 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n5 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n6 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n7 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu15n8 topn bu15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku15 bu15p cu15_b bu15n vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.804p ad=0.804p ps=10.72u pd=10.72u  $ 8 x 0.15 um, one a unit: settles in 2 ns

* CDAC_U group 16
xsu16p bu16p su_b rap vdda sg13_lv_pmos w=9.6u l=0.13u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u  $ 16 x 0.6 um, one finger a unit: same charge per unit in every group
xcu16p1 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p2 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p3 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p4 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p5 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p6 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p7 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p8 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p9 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p10 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p11 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p12 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p13 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p14 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p15 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16p16 topp bu16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsu16n bu16n su_b ran vdda sg13_lv_pmos w=9.6u l=0.13u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u  $ 16 x 0.6 um, one finger a unit: same charge per unit in every group
xcu16n1 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n2 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n3 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n4 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n5 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n6 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n7 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n8 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n9 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n10 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n11 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n12 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n13 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n14 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n15 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcu16n16 topn bu16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xku16 bu16p cu16_b bu16n vdda sg13_lv_pmos w=2.4u l=0.13u ng=16 as=1.608p ad=1.608p ps=21.44u pd=21.44u  $ 16 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 1
xsl1p bl1p sl_b rap vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 1 x 0.6 um, one finger a unit: same charge per unit in every group
xcl1p1 topp bl1p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl1n bl1n sl_b ran vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 1 x 0.6 um, one finger a unit: same charge per unit in every group
xcl1n1 topn bl1n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl1 bl1p cl1_b bl1n vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u  $ 1 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 2
xsl2p bl2p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl2p1 topp bl2p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl2p2 topp bl2p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl2n bl2n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl2n1 topn bl2n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl2n2 topn bl2n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl2 bl2p cl2_b bl2n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 3
xsl3p bl3p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl3p1 topp bl3p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl3p2 topp bl3p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl3n bl3n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl3n1 topn bl3n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl3n2 topn bl3n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl3 bl3p cl3_b bl3n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 4
xsl4p bl4p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl4p1 topp bl4p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl4p2 topp bl4p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl4n bl4n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl4n1 topn bl4n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl4n2 topn bl4n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl4 bl4p cl4_b bl4n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 5
xsl5p bl5p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl5p1 topp bl5p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl5p2 topp bl5p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl5n bl5n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl5n1 topn bl5n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl5n2 topn bl5n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl5 bl5p cl5_b bl5n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 6
xsl6p bl6p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl6p1 topp bl6p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl6p2 topp bl6p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl6n bl6n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl6n1 topn bl6n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl6n2 topn bl6n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl6 bl6p cl6_b bl6n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 7
xsl7p bl7p sl_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl7p1 topp bl7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7p2 topp bl7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7p3 topp bl7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7p4 topp bl7p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl7n bl7n sl_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl7n1 topn bl7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7n2 topn bl7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7n3 topn bl7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl7n4 topn bl7n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl7 bl7p cl7_b bl7n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 8
xsl8p bl8p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl8p1 topp bl8p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl8p2 topp bl8p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl8n bl8n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl8n1 topn bl8n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl8n2 topn bl8n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl8 bl8p cl8_b bl8n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 9
xsl9p bl9p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl9p1 topp bl9p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl9p2 topp bl9p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl9n bl9n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl9n1 topn bl9n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl9n2 topn bl9n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl9 bl9p cl9_b bl9n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 10
xsl10p bl10p sl_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl10p1 topp bl10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10p2 topp bl10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10p3 topp bl10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10p4 topp bl10p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl10n bl10n sl_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl10n1 topn bl10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10n2 topn bl10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10n3 topn bl10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl10n4 topn bl10n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl10 bl10p cl10_b bl10n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 11
xsl11p bl11p sl_b rap vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcl11p1 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p2 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p3 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p4 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p5 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p6 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p7 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11p8 topp bl11p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl11n bl11n sl_b ran vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcl11n1 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n2 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n3 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n4 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n5 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n6 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n7 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl11n8 topn bl11n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl11 bl11p cl11_b bl11n vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.804p ad=0.804p ps=10.72u pd=10.72u  $ 8 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 12
xsl12p bl12p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl12p1 topp bl12p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl12p2 topp bl12p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl12n bl12n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl12n1 topn bl12n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl12n2 topn bl12n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl12 bl12p cl12_b bl12n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 13
xsl13p bl13p sl_b rap vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl13p1 topp bl13p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl13p2 topp bl13p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl13n bl13n sl_b ran vdda sg13_lv_pmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u  $ 2 x 0.6 um, one finger a unit: same charge per unit in every group
xcl13n1 topn bl13n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl13n2 topn bl13n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl13 bl13p cl13_b bl13n vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.201p ad=0.201p ps=2.68u pd=2.68u  $ 2 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 14
xsl14p bl14p sl_b rap vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl14p1 topp bl14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14p2 topp bl14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14p3 topp bl14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14p4 topp bl14p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl14n bl14n sl_b ran vdda sg13_lv_pmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u  $ 4 x 0.6 um, one finger a unit: same charge per unit in every group
xcl14n1 topn bl14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14n2 topn bl14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14n3 topn bl14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl14n4 topn bl14n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl14 bl14p cl14_b bl14n vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.402p ad=0.402p ps=5.36u pd=5.36u  $ 4 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 15
xsl15p bl15p sl_b rap vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcl15p1 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p2 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p3 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p4 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p5 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p6 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p7 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15p8 topp bl15p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl15n bl15n sl_b ran vdda sg13_lv_pmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u  $ 8 x 0.6 um, one finger a unit: same charge per unit in every group
xcl15n1 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n2 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n3 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n4 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n5 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n6 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n7 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl15n8 topn bl15n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl15 bl15p cl15_b bl15n vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.804p ad=0.804p ps=10.72u pd=10.72u  $ 8 x 0.15 um, one a unit: settles in 2 ns

* CDAC_L group 16
xsl16p bl16p sl_b rap vdda sg13_lv_pmos w=9.6u l=0.13u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u  $ 16 x 0.6 um, one finger a unit: same charge per unit in every group
xcl16p1 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p2 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p3 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p4 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p5 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p6 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p7 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p8 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p9 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p10 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p11 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p12 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p13 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p14 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p15 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16p16 topp bl16p cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xsl16n bl16n sl_b ran vdda sg13_lv_pmos w=9.6u l=0.13u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u  $ 16 x 0.6 um, one finger a unit: same charge per unit in every group
xcl16n1 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n2 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n3 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n4 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n5 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n6 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n7 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n8 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n9 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n10 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n11 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n12 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n13 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n14 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n15 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xcl16n16 topn bl16n cap_cmim w=2.31u l=2.31u  $ 8 fF unit
xkl16 bl16p cl16_b bl16n vdda sg13_lv_pmos w=2.4u l=0.13u ng=16 as=1.608p ad=1.608p ps=21.44u pd=21.44u  $ 16 x 0.15 um, one a unit: settles in 2 ns

.ends fine_array
