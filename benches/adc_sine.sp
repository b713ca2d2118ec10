* adc_sine: whole ADC at tt, calibration then 32 samples of a -1 dBFS sine at 15/32 fs
.include benches/supplies.inc
.include circuits/adc_core.sp
.include benches/controller.inc
.model sar_ctrl d_cosim(simulation="$ROOT/build/cosim/adc_cosim.so" delay=0.3n)

* -1 dBFS differential sine at 4.6875 MHz, 0.6 V common mode, 50 ohm source
vsinp vinp_s 0 sin(0.6 0.35650 4.6875meg 0 0 0)
vsinn vinn_s 0 sin(0.6 -0.35650 4.6875meg 0 0 0)
rsinp vinp_s vinp 50
rsinn vinn_s vinn 50

* clocks in step: clk_s rises on a falling edge of clk_bit
.include benches/clock.inc
vclks clk_s_s 0 pulse(0 {vddd} 100n 50p 50p 49.95n 100n)
rclks clk_s_s clk_s 50
ven en_s 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_s en 50

* Steps capped at 0.1 ns: runs that stopped with "timestep too small" had stepped 0.1 to 0.2 ns
* into the fine comparator's regeneration (doc/simulation_notes.md).
.tran 1n 4.1u 0 0.1n uic
.save v(done) v(codev) v(cal_valid) v(vsup_s) i(vsup) i(vrefp) i(vrefn) i(vcm)

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
meas tran t_cal when v(cal_valid)=0.5 rise=1
echo "cal_ns = $&t_cal"

* the first 32 codes after calibration, each read 5 ns after done rises
shell rm -f codes.txt
let k = 1
while k <= 32
  meas tran t_done when v(done)=0.5 rise=$&k
  let t_read = t_done + 5n
  meas tran code_now find v(codev) at=$&t_read
  echo "$&k $&code_now" >> codes.txt
  let k = k + 1
end
meas tran t_last when v(done)=0.5 rise=32

* every analog pin but the controller's, over the 32 conversions
meas tran i_vdda avg i(vsup) from=$&t_cal to=$&t_last
meas tran i_refp avg i(vrefp) from=$&t_cal to=$&t_last
meas tran i_refn avg i(vrefn) from=$&t_cal to=$&t_last
meas tran i_cm avg i(vcm) from=$&t_cal to=$&t_last
meas tran v_supply avg v(vsup_s) from=$&t_cal to=$&t_last
let power = abs(i_vdda) * v_supply + abs(i_refp) * 1.0 + abs(i_refn) * 0.2 + abs(i_cm) * 0.9 + 10u * v_supply
let analog_power_mw = power * 1e3
echo "analog_power_mw = $&analog_power_mw"
.endc
.end
