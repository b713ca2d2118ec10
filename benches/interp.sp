* interp: bias, RA, fine array and fine comparator under the controller with its coarse code
* forced, so the fine stage converts across its whole 2L span. The coarse side is its top-plate
* capacitance: 60 unit halves carry the residue step, and the TEM and AUX halves sit on their
* reference switches, which the controller drives as in the core. benches/logic/interp_search.sv
* bisects one threshold of every step over whole conversions and then sweeps the odd positions;
* every conversion's decisions and its top-plate difference at each step are recorded.
.include benches/supplies.inc

* controller and search through d_cosim, 0.3 ns clock-to-output, 100 ps edges
abr_in [clk_s en cmpc cmpf] [d_clk_s d_en d_cmpc d_cmpf] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
actrl [d_clk_bit d_clk_s d_en d_cmpc d_cmpf]
+ [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_tsw d_up1 d_dn1 d_up0 d_dn0 d_su d_sl d_vsw d_eq d_clkf d_rt4 d_rt3 d_rt2 d_rt1 d_rt0
+  d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_rsh d_pwr d_cal_valid d_done d_finished
+  d_sb2 d_sb1 d_sb0
+  d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+  d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_dx6 d_dx5 d_dx4 d_dx3 d_dx2 d_dx1 d_dx0 d_sc1 d_sc0] sar_ctrl
.model sar_ctrl d_cosim(simulation="$ROOT/build/cosim/interp_cosim.so" delay=0.3n)
aout [d_cu16 d_cu15 d_cu14 d_cu13 d_cu12 d_cu11 d_cu10 d_cu9 d_cu8 d_cu7 d_cu6 d_cu5 d_cu4 d_cu3 d_cu2 d_cu1
+  d_cl16 d_cl15 d_cl14 d_cl13 d_cl12 d_cl11 d_cl10 d_cl9 d_cl8 d_cl7 d_cl6 d_cl5 d_cl4 d_cl3 d_cl2 d_cl1
+  d_tsw d_up1 d_dn1 d_up0 d_dn0 d_su d_sl d_vsw d_eq d_clkf d_rt4 d_rt3 d_rt2 d_rt1 d_rt0
+  d_ct8 d_ct7 d_ct6 d_ct5 d_ct4 d_ct3 d_ct2 d_ct1 d_ct0 d_rsh d_pwr d_cal_valid d_done d_finished
+  d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_st10 d_st9 d_st8 d_st7 d_st6 d_st5 d_st4 d_st3 d_st2 d_st1 d_st0
+  d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_dx6 d_dx5 d_dx4 d_dx3 d_dx2 d_dx1 d_dx0]
+ [cu16 cu15 cu14 cu13 cu12 cu11 cu10 cu9 cu8 cu7 cu6 cu5 cu4 cu3 cu2 cu1
+  cl16 cl15 cl14 cl13 cl12 cl11 cl10 cl9 cl8 cl7 cl6 cl5 cl4 cl3 cl2 cl1
+  tsw up1 dn1 up0 dn0 su sl vsw eq clkf rt4 rt3 rt2 rt1 rt0
+  ct8 ct7 ct6 ct5 ct4 ct3 ct2 ct1 ct0 rsh pwr cal_valid done finished
+  f5 f4 f3 f2 f1 f0 st10 st9 st8 st7 st6 st5 st4 st3 st2 st1 st0
+  t5 t4 t3 t2 t1 t0 dx6 dx5 dx4 dx3 dx2 dx1 dx0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p input_load=1f)

* bias, RA and the fine stage as in the core
xbias ibias pwr nbias pbias vdda 0 bias
xra topp topn rap ran nbias pbias rt0 rt1 rt2 rt3 rt4 rsh vdda 0 ra
xfine rap ran ftopp ftopn vcm su sl
+ cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16
+ vsw eq vdda 0 fine_array
xcmpf ftopp ftopn clkf cmpf ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 vdda 0 comp_fine
cw_rap rap 0 15f
cw_ran ran 0 15f
cw_topp topp 0 12f
cw_topn topn 0 12f

* coarse comparator as the top plates' load, its clock held low
vcmpc_clk cmpc_clk 0 0
xcmpc topp topn cmpc_clk cmpc vdda 0 comp_coarse

* coarse side, p and n: top switch as in the coarse array, then 66 unit halves
xtswb tsw tswb vdda 0 bench_inverter
xtopswp topp tswb vcm vdda sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xtopswn topn tswb vcm vdda sg13_lv_pmos w=12u l=0.25u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* residue: the bottoms of the other 30 units step once the top plates are held, by
* (16 - x) * 1.6667 mV differential for a fine position x in LSB (stim = 16 x). With the AUX
* and TEM steps that puts the upper residue 64 - x LSB above zero, so fine code x lies at x.
* The bits are weighted linearly, not through a threshold, so the stimulus ramps with the bridge
* edges instead of jumping within a step.
bstim xpos 0 v = (v(st10) * 1024 + v(st9) * 512 + v(st8) * 256 + v(st7) * 128 + v(st6) * 64
+ + v(st5) * 32 + v(st4) * 16 + v(st3) * 8 + v(st2) * 4 + v(st1) * 2 + v(st0)) / (16 * {vddd})
binp_s binp_s 0 v = 0.6 + 0.5 * (16 - v(xpos)) * 0.1 / 60
binn_s binn_s 0 v = 0.6 - 0.5 * (16 - v(xpos)) * 0.1 / 60
rinp binp_s binp 100
rinn binn_s binn 100
xcinp topp binp cap_cmim w=4.03u l=4.03u m=60
xcinn topn binn cap_cmim w=4.03u l=4.03u m=60

* TEM and AUX halves on reference switches; the p side raises on up, the n side on dn
xup1b up1 up1b vdda 0 bench_inverter
xdn1b dn1 dn1b vdda 0 bench_inverter
xup0b up0 up0b vdda 0 bench_inverter
xdn0b dn0 dn0b vdda 0 bench_inverter
xtemap btemap dn1 vrefp vrefn vdda 0 bench_refswitch w_p=1u w_n=0.6u
xtembp btembp up1b vrefp vrefn vdda 0 bench_refswitch w_p=1u w_n=0.6u
xauxap bauxap dn0 vrefp vrefn vdda 0 bench_refswitch w_p=0.5u w_n=0.3u
xauxbp bauxbp up0b vrefp vrefn vdda 0 bench_refswitch w_p=0.5u w_n=0.3u
xteman bteman up1 vrefp vrefn vdda 0 bench_refswitch w_p=1u w_n=0.6u
xtembn btembn dn1b vrefp vrefn vdda 0 bench_refswitch w_p=1u w_n=0.6u
xauxan bauxan up0 vrefp vrefn vdda 0 bench_refswitch w_p=0.5u w_n=0.3u
xauxbn bauxbn dn0b vrefp vrefn vdda 0 bench_refswitch w_p=0.5u w_n=0.3u
xctemap1 topp btemap cap_cmim w=4.03u l=4.03u
xctemap2 topp btemap cap_cmim w=4.03u l=4.03u
xctembp1 topp btembp cap_cmim w=4.03u l=4.03u
xctembp2 topp btembp cap_cmim w=4.03u l=4.03u
xcauxap topp bauxap cap_cmim w=4.03u l=4.03u
xcauxbp topp bauxbp cap_cmim w=4.03u l=4.03u
xcteman1 topn bteman cap_cmim w=4.03u l=4.03u
xcteman2 topn bteman cap_cmim w=4.03u l=4.03u
xctembn1 topn btembn cap_cmim w=4.03u l=4.03u
xctembn2 topn btembn cap_cmim w=4.03u l=4.03u
xcauxan topn bauxan cap_cmim w=4.03u l=4.03u
xcauxbn topn bauxbn cap_cmim w=4.03u l=4.03u

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_inverter

* output at vrefp while the gate is low, at vrefn while it is high
.subckt bench_refswitch out g vrefp vrefn vdd vss w_p=1u w_n=0.6u
xp out g vrefp vdd sg13_lv_pmos w={w_p} l=0.13u as={w_p*0.34e-6} ad={w_p*0.34e-6} ps={2*w_p+0.68e-6} pd={2*w_p+0.68e-6}
xn out g vrefn vss sg13_lv_nmos w={w_n} l=0.13u as={w_n*0.34e-6} ad={w_n*0.34e-6} ps={2*w_n+0.68e-6} pd={2*w_n+0.68e-6}
.ends bench_refswitch

* clocks in step; conversions every 100 ns from 800 ns, after calibration has ended
.include benches/clock.inc
vclks clk_s_s 0 pulse(0 {vddd} 800n 50p 50p 49.95n 100n)
rclks clk_s_s clk_s 50
ven en_s 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_s en 50

* Steps capped at 0.1 ns: runs that stopped with "timestep too small" had stepped 0.1 to 0.2 ns
* into the fine comparator's regeneration (doc/simulation_notes.md).
.tran 1n 7.8u 0 0.1n uic
.save v(cal_valid) v(done) v(finished) v(tsw) v(clkf) v(xpos) v(ftopp) v(ftopn)
+ v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(dx6) v(dx5) v(dx4) v(dx3) v(dx2) v(dx1) v(dx0)

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
shell rm -f conversions.txt

* the search and the sweep end well inside the run
meas tran searched find v(finished) at=7.79u
echo "search_finished = $&searched"

* every conversion after calibration, in order: its sample, its six steps and its report
* give: threshold, probe offset, fine code, input position, top-plate difference at each step
meas tran t_cal when v(cal_valid)=0.5 rise=1
let n = 1
let records = 0
let t_done = t_cal
let t_last = t_cal
* at most 70 conversions fit; a stale t_done means the run ended early, and the run fails on its log
while n le 70
  if t_done + 120n gt 7.8u
    break
  end
  meas tran t_done when v(done)=0.5 rise=$&n from=$&t_cal
  if t_done le t_last
    break
  end
  let t_last = t_done
  meas tran t_sample when v(tsw)=0.5 fall=$&n from=$&t_cal
  let t_hold = t_sample + 30n
  meas tran x_now find v(xpos) at=$&t_hold
  let t_read = t_done + 10n
  let t_code = 0
  let k = 0
  while k <= 5
    meas tran bit_now find v(t$&k) at=$&t_read
    let t_code = t_code + (bit_now gt 0.5) * 2^k
    let k = k + 1
  end
  let f_code = 0
  let k = 0
  while k <= 5
    meas tran bit_now find v(f$&k) at=$&t_read
    let f_code = f_code + (bit_now gt 0.5) * 2^k
    let k = k + 1
  end
  let dx_code = 0
  let k = 0
  while k <= 6
    meas tran bit_now find v(dx$&k) at=$&t_read
    let dx_code = dx_code + (bit_now gt 0.5) * 2^k
    let k = k + 1
  end
  if dx_code ge 64
    let dx_code = dx_code - 128
  end
  set line = "$&t_code $&dx_code $&f_code $&x_now"
  let k = 1
  while k <= 6
    let rise = 6 * (n - 1) + k
    meas tran t_step when v(clkf)=0.5 rise=$&rise from=$&t_cal
    meas tran top_p find v(ftopp) at=$&t_step
    meas tran top_n find v(ftopn) at=$&t_step
    let v_top = top_p - top_n
    set line = "$line $&v_top"
    let k = k + 1
  end
  echo "$line" >> conversions.txt
  let records = records + 1
  let n = n + 1
end
echo "conversion_records = $&records"
.endc
.end
