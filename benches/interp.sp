* interp: whole core with the coarse code forced to 15, so the fine stage converts across its
* whole 2L span; 32 conversions at the odd thresholds and one half an LSB above threshold 31
.include benches/supplies.inc
.include circuits/adc_core.sp
.include benches/controller.inc
.model sar_ctrl d_cosim(simulation="$ROOT/build/cosim/interp_cosim.so" delay=0.3n)

* conversion k (clk_s edge at 700 + 100k ns) takes threshold 2k + 1, the last one 31.5,
* in LSB above the lower residue's crossing at -75 mV; levels change 30 ns after each edge
bpos xpos 0 v = min(max(floor((time - 630n) / 100n), 0), 32)
bvinp vinp_s 0 v = 0.6 + 0.5 * (-0.075 + 1.5625m * (v(xpos) < 31.5 ? 2 * v(xpos) + 1 : 31.5))
bvinn vinn_s 0 v = 0.6 - 0.5 * (-0.075 + 1.5625m * (v(xpos) < 31.5 ? 2 * v(xpos) + 1 : 31.5))
rinp vinp_s vinp 50
rinn vinn_s vinn 50

vclkb clk_bit_s 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
rclkb clk_bit_s clk_bit 50
vclks clk_s_s 0 pulse(0 {vddd} 700n 50p 50p 49.95n 100n)
rclks clk_s_s clk_s 50
ven en_s 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_s en 50

.tran 0.1n 4.05u uic
.save v(cal_valid) v(clkf) v(tsw) v(vinp) v(vinn) v(xcore.ftopp) v(xcore.ftopn)

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
shell rm -f nodes.txt
meas tran t_cal when v(cal_valid)=0.5 rise=1
let n = 0
let m = 0
while m < 33
  let t_from = t_cal + m * 100n
  meas tran t_sample when v(tsw)=0.5 fall=1 from=$&t_from
  meas tran vin_p find v(vinp) at=$&t_sample
  meas tran vin_n find v(vinn) at=$&t_sample
  let x = (vin_p - vin_n + 0.075) / 1.5625m
  set line = "$&x"
  let k = 1
  while k <= 6
    let n = n + 1
    meas tran t_step when v(clkf)=0.5 rise=$&n from=$&t_cal
    meas tran top_p find v(xcore.ftopp) at=$&t_step
    meas tran top_n find v(xcore.ftopn) at=$&t_step
    let v_in = top_p - top_n
    set line = "$line $&v_in"
    let k = k + 1
  end
  echo "$line" >> nodes.txt
  let m = m + 1
end
.endc
.end
