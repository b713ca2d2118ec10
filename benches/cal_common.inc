* cal benches: bias, RA with trim, fine array and fine comparator under the controller's
* calibration, then bisections of the whole-array trip point by benches/logic/trip_search.sv

* controller and trip search through d_cosim, 0.3 ns clock-to-output, 100 ps edges
abr_in [clk_s en cmpf steps] [d_clk_s d_en d_cmpf d_steps] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=20p fall_delay=20p)
actrl [d_clk_bit d_clk_s d_en d_cmpf d_steps]
+ [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_tsw d_su d_sl d_vsw d_eq d_clkf d_rt4 d_rt3 d_rt2 d_rt1 d_rt0
+  d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0
+  d_os9 d_os8 d_os7 d_os6 d_os5 d_os4 d_os3 d_os2 d_os1 d_os0 d_report d_cal_valid
+  d_pwr d_ph2 d_ph1 d_ph0 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0
+  d_cc8 d_cc7 d_cc6 d_cc5 d_cc4 d_cc3 d_cc2 d_cc1 d_cc0 d_active
+  d_sp12 d_sp11 d_sp10 d_sp9 d_sp8 d_sp7 d_sp6 d_sp5 d_sp4 d_sp3 d_sp2 d_sp1 d_sp0] cal_ctrl
.model cal_ctrl d_cosim(simulation="$ROOT/build/cosim/cal_cosim.so" delay=0.3n)
abr_out [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_tsw d_su d_sl d_vsw d_eq d_clkf d_rt4 d_rt3 d_rt2 d_rt1 d_rt0
+  d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0
+  d_os9 d_os8 d_os7 d_os6 d_os5 d_os4 d_os3 d_os2 d_os1 d_os0 d_report d_cal_valid
+  d_pwr d_ph2 d_ph1 d_ph0 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0
+  d_cc8 d_cc7 d_cc6 d_cc5 d_cc4 d_cc3 d_cc2 d_cc1 d_cc0 d_active]
+ [cu16 cu15 cu14 cu13 cu12 cu11 cu10 cu9 cu8 cu7 cu6 cu5 cu4 cu3 cu2 cu1
+  cl16 cl15 cl14 cl13 cl12 cl11 cl10 cl9 cl8 cl7 cl6 cl5 cl4 cl3 cl2 cl1
+  tsw su sl vsw eq clkf rt4 rt3 rt2 rt1 rt0
+  ct8 ct7 ct6 ct5 ct4 ct3 ct2 ct1 ct0
+  os9 os8 os7 os6 os5 os4 os3 os2 os1 os0 report cal_valid
+  pwr ph2 ph1 ph0 rc4 rc3 rc2 rc1 rc0
+  cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 active] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p input_load=1f)

* bias, RA and the fine stage as in the core
xbias ibias pwr nbias pbias vdda 0 bias
* the RA outputs are never shorted in calibration
xra topp topn rap ran nbias pbias rt0 rt1 rt2 rt3 rt4 0 vdda 0 ra
xfine rap ran ftopp ftopn vcm su sl
+ cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ vsw eq vdda 0 fine_array
xcmpf ftopp ftopn clkf cmpf ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 vdda 0 comp_fine
cw_rap rap 0 15f
cw_ran ran 0 15f

* RA inputs on the coarse top plates' capacitance, switched to vcm +- half the trial offset
* (offset code steps of 31.25 uV, 0 at code 512)
boffset vos 0 v = 31.25u * ((v(os9) > 0.5) * 512 + (v(os8) > 0.5) * 256 + (v(os7) > 0.5) * 128
+ + (v(os6) > 0.5) * 64 + (v(os5) > 0.5) * 32 + (v(os4) > 0.5) * 16 + (v(os3) > 0.5) * 8
+ + (v(os2) > 0.5) * 4 + (v(os1) > 0.5) * 2 + (v(os0) > 0.5) - 512)

* an offset added at the RA input through calibration and the trip search; zero in sign-off,
* set per corner by `make added-offsets`
.param added_offset=0
badded vapplied 0 v = v(vos) + added_offset
etopp vtopp_s vcm vapplied 0 0.5
etopn vtopn_s vcm vapplied 0 -0.5
rtopp vtopp_s vtopp 20
rtopn vtopn_s vtopn 20
xdrv tsw tswb vdda 0 bench_inverter
xswp topp tswb vtopp vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xswn topn tswb vtopn vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xctopp topp 0 cap_cmim w=33.2u l=33.2u
xctopn topn 0 cap_cmim w=33.2u l=33.2u

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_inverter

* clk_s held low: no conversion starts, the trip search owns the fine stage
.include benches/clock.inc
vclks clk_s 0 0
ven en_s 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_s en 50

.save v(cal_valid) v(report) v(vos) v(active) v(rc4) v(rc3) v(rc2) v(rc1) v(rc0)
+ v(cc8) v(cc7) v(cc6) v(cc5) v(cc4) v(cc3) v(cc2) v(cc1) v(cc0)

