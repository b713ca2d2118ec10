comp_fine_offset: trip point at mid-code, for mismatch samples

.csparam vddv = {vdd}
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

vfp fp_dc 0 0.9
vfn fn_dc 0 0.9
rfp fp_dc inp 200
rfn fn_dc inn 200
ctop_p inp 0 35f
ctop_n inn 0 35f
xfine inp inn clk outp 0 0 0 0 0 0 0 0 vdda vdda 0 comp_fine
cload_f outp 0 5f
.ic v(outp)=0 v(xfine.outb)={vdd}

.options method=gear reltol=1e-4
* Plain Newton steps never converge at the first point, so every run goes to gmin stepping at once.
.options noopiter
.control
save outp xfine.lp xfine.ln
set bad = 0

* trip point over +-60 mV to 5 uV
* The search keeps a bracket of decisions and places its trials as the comp testbench does, by
* the latch's regeneration time.
let lo = -60m
let hi = 60m
let t_lo = -1
let t_hi = -1
let w_lo = 1
let w_hi = 1
let side_prev = 0
let same = 0
let tau = 50p
let trial = 0
let tries = 0
let gap = hi - lo
while gap > 5u
  let vp = 0.9 + trial/2
  let vn = 0.9 - trial/2
  alter vfp dc = $&vp
  alter vfn dc = $&vn
  tran 20p 3.5n
  let tend = time[length(time)-1]
  let last = v(outp)[length(v(outp))-1]
  * An unresolved latch is forced past the thresholds at 2.7 ns, and its time is then
  * extrapolated from the split it has reached.
  let split = abs(v(xfine.lp) - v(xfine.ln))
  meas tran split_end find split at=2.7n
  let split = split + 1.2*(time gt 2.7n)
  meas tran t_a when split=0.12 rise=1
  meas tran t_b when split=0.48 rise=1
  set tend_s = "$&tend"
  set last_s = "$&last"
  set ta_s = "$&t_a"
  set tb_s = "$&t_b"
  set end_s = "$&split_end"
  destroy all
  let tries = tries + 1
  if $tend_s < 3.49n
    set bad = 1
  end
  let t_now = $ta_s
  if t_now > 2.69n
    let split_now = $end_s
    if split_now < 1e-9
      let split_now = 1e-9
    end
    let t_now = t_now + tau*ln(0.12/split_now)
  end
  if $tb_s > $ta_s
    let tau = ($tb_s - $ta_s)/ln(4)
  end
  if $last_s > vddv/2
    let hi = trial
    let t_hi = t_now
    let side = 1
    let w_hi = 1
    if side_prev = 1
      let w_lo = w_lo/2
    end
  else
    let lo = trial
    let t_lo = t_now
    let side = -1
    let w_lo = 1
    if side_prev = -1
      let w_hi = w_hi/2
    end
  end
  if side = side_prev
    let same = same + 1
  else
    let same = 1
  end
  let side_prev = side
  let gap = hi - lo
  let estimate = (lo + hi)/2
  if t_lo > 0
    if t_hi > 0
      let ratio = w_lo/w_hi*exp((t_hi - t_lo)/tau)
      let estimate = lo + (hi - lo)*ratio/(1 + ratio)
    end
  end
  if same > 2
    let estimate = (lo + hi)/2
  end
  if estimate - lo > hi - estimate
    let trial = estimate - 2.2u
  else
    let trial = estimate + 2.2u
  end
  if trial < lo + 0.5u
    let trial = lo + 0.5u
  end
  if trial > hi - 0.5u
    let trial = hi - 0.5u
  end
  if tries > 30
    set bad = 1
    break
  end
end
let trip_mv = (lo + hi)/2*1000
let edge = abs(abs(trip_mv) - 60) lt 0.05
if $bad = 0
  if edge = 0
    echo "fine_offset_c256_mv = $&trip_mv"
  end
end
.endc
.end
