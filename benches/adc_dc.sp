* adc_dc: whole ADC, calibration then eleven conversions of held levels; the fourth is over
* full scale, so the fifth follows a full-scale sample; clk_s stops after the eleventh edge
.include benches/supplies.inc
.include circuits/adc_core.sp
.include benches/controller.inc
.model sar_ctrl d_cosim(simulation="$ROOT/build/cosim/adc_cosim.so" delay=0.3n)

* levels change 30 ns after each clk_s edge, well after the sampling instant
* (+0.1234, +0.0004, -0.3504, +0.85, -0.2, +0.55, -0.7123 V differential, then the middles of
* fine code 29 in coarse bins 1 and 3, -0.728906 and -0.628906 V, twice each: just below the
* step-1 threshold, where the lowest bins are the most exposed)
vdcp vinp_s 0 pwl(0 0.6617 830n 0.6617 831n 0.6002 930n 0.6002 931n 0.4248 1030n 0.4248 1031n 1.025
+ 1130n 1.025 1131n 0.5 1230n 0.5 1231n 0.875 1330n 0.875 1331n 0.24385 1430n 0.24385 1431n 0.235547
+ 1630n 0.235547 1631n 0.285547)
vdcn vinn_s 0 pwl(0 0.5383 830n 0.5383 831n 0.5998 930n 0.5998 931n 0.7752 1030n 0.7752 1031n 0.175
+ 1130n 0.175 1131n 0.7 1230n 0.7 1231n 0.325 1330n 0.325 1331n 0.95615 1430n 0.95615 1431n 0.964453
+ 1630n 0.964453 1631n 0.914453)
rdcp vinp_s vinp 50
rdcn vinn_s vinn 50

* clk_s edges at 800, 900, ... 1800 ns, after calibration has ended
.include benches/clock.inc
vclks clk_s_s 0 pwl(0 0 800n 0 800.05n {vddd} 850n {vddd} 850.05n 0 900n 0 900.05n {vddd} 950n {vddd}
+ 950.05n 0 1000n 0 1000.05n {vddd} 1050n {vddd} 1050.05n 0 1100n 0 1100.05n {vddd} 1150n {vddd} 1150.05n 0
+ 1200n 0 1200.05n {vddd} 1250n {vddd} 1250.05n 0 1300n 0 1300.05n {vddd} 1350n {vddd} 1350.05n 0
+ 1400n 0 1400.05n {vddd} 1450n {vddd} 1450.05n 0 1500n 0 1500.05n {vddd} 1550n {vddd} 1550.05n 0
+ 1600n 0 1600.05n {vddd} 1650n {vddd} 1650.05n 0 1700n 0 1700.05n {vddd} 1750n {vddd} 1750.05n 0
+ 1800n 0 1800.05n {vddd} 1850n {vddd} 1850.05n 0)
rclks clk_s_s clk_s 50
ven en_s 0 pwl(0 0 20n 0 20.1n {vddd})
ren en_s en 50

* Steps capped at 0.1 ns: runs that stopped with "timestep too small" had stepped 0.1 to 0.2 ns
* into the fine comparator's regeneration (doc/simulation_notes.md).
.tran 1n 2u 0 0.1n uic
.save v(done) v(codev) v(cal_valid) v(vinp) v(vinn) v(tsw)

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
shell rm -f levels.txt
meas tran t_cal when v(cal_valid)=0.5 rise=1
echo "cal_ns = $&t_cal"

* input at each sampling instant (top switches open) and the code that follows
let k = 1
while k <= 11
  meas tran t_sample when v(tsw)=0.5 fall=$&k from=$&t_cal
  meas tran vin_p find v(vinp) at=$&t_sample
  meas tran vin_n find v(vinn) at=$&t_sample
  let vin_now = vin_p - vin_n
  meas tran t_done when v(done)=0.5 rise=$&k
  let t_read = t_done + 5n
  meas tran code_now find v(codev) at=$&t_read
  echo "$&vin_now $&code_now" >> levels.txt
  let k = k + 1
end
.endc
.end
