* cal_steps: calibration, then the trip point with trims at mid-code, as calibrated with the
* whole array, and with only the step-1 or step-2 groups connected
.include benches/supplies.inc
.include benches/cal_common.inc
vsteps steps 0 {vddd}

.tran 0.1n 2.0u uic

.control
run
* before any redirected echo, which silences rusage
rusage totaltime
shell rm -f trips.txt
meas tran t_cal when v(cal_valid)=0.5 rise=1
let cal_periods = (t_cal - 20n) / 100n
echo "cal_periods = $&cal_periods"
let t_code = t_cal + 10n
meas tran rc4 find v(rc4) at=$&t_code
meas tran rc3 find v(rc3) at=$&t_code
meas tran rc2 find v(rc2) at=$&t_code
meas tran rc1 find v(rc1) at=$&t_code
meas tran rc0 find v(rc0) at=$&t_code
meas tran cc5 find v(cc5) at=$&t_code
meas tran cc4 find v(cc4) at=$&t_code
meas tran cc3 find v(cc3) at=$&t_code
meas tran cc2 find v(cc2) at=$&t_code
meas tran cc1 find v(cc1) at=$&t_code
meas tran cc0 find v(cc0) at=$&t_code
let ra_trim_code = (rc4 gt 0.5) * 16 + (rc3 gt 0.5) * 8 + (rc2 gt 0.5) * 4 + (rc1 gt 0.5) * 2 + (rc0 gt 0.5)
let cmp_trim_code = (cc5 gt 0.5) * 32 + (cc4 gt 0.5) * 16 + (cc3 gt 0.5) * 8 + (cc2 gt 0.5) * 4 + (cc1 gt 0.5) * 2 + (cc0 gt 0.5)
echo "ra_trim_code = $&ra_trim_code"
echo "cmp_trim_code = $&cmp_trim_code"

* each phase's result: the last trial offset plus half a step is the trip point
let k = 1
while k <= 4
  meas tran t_report when v(report)=0.5 rise=$&k
  let t_read = t_report + 2n
  meas tran vos_now find v(vos) at=$&t_read
  let trip = vos_now + 15.625u
  echo "$&k $&trip" >> trips.txt
  let k = k + 1
end
.endc
.end
