* cal_steps: calibration, then the trip point with trims as calibrated, with the whole array
* connected and at each of the six fine steps
.include benches/supplies.inc
.include benches/cal_common.inc
vsteps steps 0 {vddd}

* Sparse: under KLU this bench stopped on a too small timestep in the step-3 phase at tt
* Steps capped at 0.1 ns: runs that stopped with "timestep too small" had stepped 0.1 to 0.2 ns
* into the fine comparator's regeneration (doc/simulation_notes.md).
.tran 1n 4.35u 0 0.1n uic

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
shell rm -f trips.txt
meas tran t_cal when v(cal_valid)=0.5 rise=1
let cal_periods = (t_cal - 20n) / 100n
echo "cal_periods = $&cal_periods"

* calibrated trim codes
let t_code = t_cal + 10n
let ra_trim_code = 0
let k = 0
while k <= 4
  meas tran bit_now find v(rc$&k) at=$&t_code
  let ra_trim_code = ra_trim_code + (bit_now gt 0.5) * 2^k
  let k = k + 1
end
let cmp_trim_code = 0
let k = 0
while k <= 8
  meas tran bit_now find v(cc$&k) at=$&t_code
  let cmp_trim_code = cmp_trim_code + (bit_now gt 0.5) * 2^k
  let k = k + 1
end
echo "ra_trim_code = $&ra_trim_code"
echo "cmp_trim_code = $&cmp_trim_code"

* each phase's result: the last trial offset plus half the last step is the trip point
* (phase 0 of the cal bench steps 8 codes, every other phase one)
let k = 1
while k <= 7
  meas tran t_report when v(report)=0.5 rise=$&k
  let t_read = t_report + 2n
  meas tran vos_now find v(vos) at=$&t_read
  let half_step = 15.625u
  let trip = vos_now + half_step
  echo "$&k $&t_report $&trip" >> trips.txt
  let k = k + 1
end
.endc
.end
