* bagpipe-residue analog core: both coarse sides, RA, fine array and comparators
.subckt adc_core vinp vinn vrefp vrefn vcm ibias
+ pwr trk tsw rsw up5 up4 up3 up2 up1 up0 dn5 dn4 dn3 dn2 dn1 dn0 clkc clkf su sl vsw eq
+ cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ rt0 rt1 rt2 rt3 rt4 rsh ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 cmpc cmpf vdda vss

* input sampling, p side raises its top plate on up, n side on dn
xboostp vinp gatep trk vdda vss bootstrap
xboostn vinn gaten trk vdda vss bootstrap
xcoarsep topp vinp gatep vcm vrefp vrefn tsw rsw up5 dn5 up4 dn4 up3 dn3 up2 dn2 up1 dn1 up0 dn0 vdda vss cdac_coarse
xcoarsen topn vinn gaten vcm vrefp vrefn tsw rsw dn5 up5 dn4 up4 dn3 up3 dn2 up2 dn1 up1 dn0 up0 vdda vss cdac_coarse
xcmpc topp topn clkc cmpc vdda vss comp_coarse

* residue amplifier and its bias
xbias ibias pwr nbias pbias vdda vss bias
xra topp topn rap ran nbias pbias rt0 rt1 rt2 rt3 rt4 rsh vdda vss ra

* interpolating SAR
xfine rap ran ftopp ftopn vcm su sl
+ cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ vsw eq vdda vss fine_array
xcmpf ftopp ftopn clkf cmpf ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 vdda vss comp_fine

* wiring between blocks (estimates for a 200 um x 200 um core)
cw_topp topp vss 12f
cw_topn topn vss 12f
cw_rap rap vss 15f
cw_ran ran vss 15f
cw_gatep gatep vss 4f
cw_gaten gaten vss 4f
cw_nbias nbias vss 8f
cw_pbias pbias vss 8f
.ends adc_core
