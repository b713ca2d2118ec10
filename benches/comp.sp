comp: trim, decision time and noise of comp_fine, trip and decision time of comp_coarse

.csparam vddv = {vdd}
vdda vdda 0 {vdd}
vclk clk_src 0 dc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

* fine comparator on the fine top nodes
* A search trial evaluates once, from a held 0 set by .ic. A timing run evaluates twice, the first
* pushed 5 mV to the opposite side, so the second always moves the held output.
vfp fp_dc 0 dc 0.9 ac 1
vfn fn_dc 0 0.9
vpre_level pre_level 0 0
vpre_gate pre_gate 0 pwl(0 1 2.9n 1 3.0n 0)
bpre fp_pre fp_dc v = v(pre_level)*v(pre_gate)
rfp fp_pre inp 200
rfn fn_dc inn 200
ctop_p inp 0 35f
ctop_n inn 0 35f
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 {vdd}
xfine inp inn clk outp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdda 0 comp_fine
cload_f outp 0 5f
.ic v(outp)=0 v(xfine.outb)={vdd}

* coarse comparator on the coarse top plates
vcp cp_dc 0 0.9
vcn cn_dc 0 0.9
vcpre_level cpre_level 0 0
bcpre cp_pre cp_dc v = v(cpre_level)*v(pre_gate)
rcp cp_pre cinp 200
rcn cn_dc cinn 200
ccoarse_p cinp 0 1.65p
ccoarse_n cinn 0 1.65p
* its clock runs only in its own runs
vcgate cgate 0 0
bclkc clkc_s 0 v = v(clk_src)*v(cgate)
rclkc clkc_s clkc 100
xcoarse cinp cinn clkc coutp vdda 0 comp_coarse
cload_c coutp 0 5f
.ic v(coutp)=0 v(xcoarse.outb)={vdd}

* noise hold
* The inductors carry no current in the transients, so they act only in the noise run. There the
* clock is held high and they keep dp and dn at vdda, the start of integration with the pair in
* saturation.
lhold_p vdda xfine.dp 1
lhold_n vdda xfine.dn 1

.options method=gear reltol=1e-4
* Plain Newton steps never converge at the first point, so every run goes to gmin stepping at once.
.options noopiter
.control
set vdd_v = "$&vddv"
set bad = 0

* A trial ends as soon as its decision is held, which is when outp has risen or ln has fallen
* while the clock is still high. A latch still open at the falling edge runs to 3.5 ns as before.
let held_high = 0.8*vddv
set held_high_s = "$&held_high"
stop when time < 2.75n when v(outp) > $held_high_s
stop when time < 2.75n when v(xfine.ln) < 0.1
save inp inn outp cinp cinn coutp clk xfine.lp xfine.ln

* fine trip points
* Both ends are searched first, over +-60 mV, and give the mean step. A code with a width is
* searched round the trip that the mean step predicts, and a code with width 0 between six mean
* steps below the code before it and half a step above, so a step that is not positive stays
* inside its bracket and shows as a negative step. A trip on a bracket edge is flagged. Beside
* the ends, the codes are the nine carries next to mid-code (255 to 256 moves bit 8 alone,
* 383 to 384 bit 7 against bits 0 to 6).
*
* A source value passes through "$&" with six digits, so each source moves in 1 uV steps and the
* input on a 2 uV grid. Each search closes a bracket of decisions to two neighbouring grid points,
* as a bisection would, and never repeats an input. It places its trials by the time lp and ln
* take to split by 0.12 V. That time grows as tau*ln(1/|input - trip|), so exp(-t/tau) is linear
* in the input near the trip and the bracket ends interpolate the next trial. A trial takes the
* grid point on the far side of the estimate, so an exact estimate closes the bracket in two
* trials. An end that stays put has its weight halved (Illinois rule).
* Three trials in a row on one side fall back to bisection. A latch that has not resolved when
* the clock falls (ss_cold, within some 20 uV of the trip) gives its time through the split it
* has reached, and leaves the time constant as it was. A side without a trial
* yet is reached through the time and gap that closed the code before, never past the middle of
* the bracket.
set codes = ( 0 1 511 510 255 256 257 258 259 260 263 264 271 272 287 288 319 320 383 384 )
set widths = ( 120m 0 120m 0 2m 0 0 0 2m 0 2m 0 3m 0 4m 0 6m 0 10m 0 )
set trips = ( )
let step_mean = 0
let count = 0
let trip_prev = 0
let near_gap = 0
let near_time = 0
let near_tau = 50p
let tau = 50p
let trials = 0
foreach code $codes
  let count = count + 1
  set index = "$&count"
  let c = $code
  let width = $widths[$index]
  if width > 0.1
    let lo = -width/2
    let hi = width/2
    let guess = 0
    if c = 511
      let guess = -($trips[1])
    end
  else
    if width > 0
      let centre = -(c - 256)*step_mean
      if c > 256
        let centre = $trips[6] - (c - 256)*step_mean
      end
      let lo = centre - width/2
      let hi = centre + width/2
      let guess = centre
    else
      let lo = trip_prev - 6*step_mean
      let hi = trip_prev + step_mean/2
      let guess = trip_prev - step_mean
      if c = 510
        let lo = trip_prev - step_mean/2
        let hi = trip_prev + 6*step_mean
        let guess = trip_prev + step_mean
      end
      if step_mean = 0
        let lo = trip_prev - 1m
        let hi = trip_prev + 0.2m
        let guess = trip_prev*255/256
      end
    end
  end
  let lo0 = lo
  let hi0 = hi
  foreach bit 0 1 2 3 4 5 6 7 8
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
    let tv = b*vddv
    alter vt$bit dc = $&tv
  end

  * search state: regeneration time and Illinois weight of each end, -1 before its first trial
  let t_lo = -1
  let t_hi = -1
  let w_lo = 1
  let w_hi = 1
  let side_prev = 0
  let same = 0
  let trial = 2u*floor(guess/2u + 0.5)
  if trial < lo + 2u
    let trial = 2u*ceil((lo + 0.2u)/2u)
  end
  if trial > hi - 2u
    let trial = 2u*floor((hi - 0.2u)/2u)
  end
  let tries = 0
  let gap = hi - lo
  while gap > 1.5u
    let vp = 0.9 + trial/2
    let vn = 0.9 - trial/2
    alter vfp dc = $&vp
    alter vfn dc = $&vn
    tran 20p 3.5n
    let tend = time[length(time)-1]
    let last = v(outp)[length(v(outp))-1]
    let ln_end = v(xfine.ln)[length(time)-1]
    let held = (last gt held_high) + (ln_end lt 0.1)*(last lt 0.2*vddv)
    * An unresolved latch is forced past the thresholds at 2.7 ns, and its time is then
    * extrapolated from the split it has reached.
    let split = abs(v(xfine.lp) - v(xfine.ln))
    let split_end = 1.2
    if tend > 2.7n
      meas tran split_end find split at=2.7n
    end
    let split = split + 1.2*(time gt 2.7n)
    meas tran t_a when split=0.12 rise=1
    meas tran t_b when split=0.48 rise=1
    set tend_s = "$&tend"
    set last_s = "$&last"
    set ta_s = "$&t_a"
    set tb_s = "$&t_b"
    set end_s = "$&split_end"
    set held_s = "$&held"
    destroy all
    let tries = tries + 1
    let trials = trials + 1
    if $tend_s < 3.49n
      if $held_s = 0
        set bad = 1
      end
    end
    * The forced crossing falls a few ps before 2.7 ns, so the split at 2.7 ns, not the time,
    * tells whether the latch resolved.
    let t_now = $ta_s
    if $end_s < 0.12
      let split_now = $end_s
      if split_now < 1e-9
        let split_now = 1e-9
      end
      let t_now = 2.7n + tau*ln(0.12/split_now)
    end
    if $end_s > 0.48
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

    * next trial
    let estimate = (lo + hi)/2
    if t_lo > 0
      if t_hi > 0
        let ratio = w_lo/w_hi*exp((t_hi - t_lo)/tau)
        let estimate = lo + (hi - lo)*ratio/(1 + ratio)
      end
    end
    if near_gap > 0
      if t_lo < 0
        let reach = (near_time - t_hi)/near_tau
        if reach < 20
          let newton = hi - near_gap*exp(reach)
          if newton > estimate
            let estimate = newton
          end
        end
      end
      if t_hi < 0
        let reach = (near_time - t_lo)/near_tau
        if reach < 20
          let newton = lo + near_gap*exp(reach)
          if newton < estimate
            let estimate = newton
          end
        end
      end
    end
    if same > 2
      let estimate = (lo + hi)/2
    end
    if estimate - lo > hi - estimate
      let trial = 2u*floor(estimate/2u)
    else
      let trial = 2u*ceil(estimate/2u)
    end
    let first = 2u*ceil((lo + 0.2u)/2u)
    let final = 2u*floor((hi - 0.2u)/2u)
    if trial < first
      let trial = first
    end
    if trial > final
      let trial = final
    end
    if first > final + 0.2u
      let gap = 0
    end
    if tries > 40
      echo "fine search of code $code did not close"
      set bad = 1
      break
    end
  end
  if t_lo > 0
    if t_hi > 0
      let near_time = (t_lo + t_hi)/2
      let near_gap = (hi - lo)/2
      let near_tau = tau
    end
  end
  let trip = (lo + hi)/2
  if abs(trip - lo0) < 3u
    echo "fine trip of code $code on the lower bracket edge"
    set bad = 1
  end
  if abs(trip - hi0) < 3u
    echo "fine trip of code $code on the upper bracket edge"
    set bad = 1
  end
  set trips = ( $trips "$&trip" )
  let trip_prev = trip
  if c = 510
    let step_mean = ($trips[1] - $trips[3])/511
  end
end
echo "fine trips (V), in code order: $trips"
echo "fine search trials: $&trials"

* steps, reach and the residual of a rounding search
* Each pair gives the positions of a code and the next one in the list above.
let step_min = 1
let step_max = -1
foreach pair 1_2 4_3 5_6 6_7 7_8 9_10 11_12 13_14 15_16 17_18 19_20
  set lower = `echo $pair | cut -d_ -f1`
  set upper = `echo $pair | cut -d_ -f2`
  let step = $trips[$lower] - $trips[$upper]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
end
let trip_mid = $trips[6]
let trip_mid_mv = trip_mid*1000
let reach_lo_mv = $trips[1]*1000
let reach_hi_mv = -$trips[3]*1000
let reach_mv = reach_lo_mv
if reach_hi_mv < reach_mv
  let reach_mv = reach_hi_mv
end
let step_min_mv = step_min*1000
let step_max_mv = step_max*1000
let step_mean_mv = step_mean*1000
let residual_mv = step_max_mv/2
set names = ( fine_trip_c256_mv fine_reach_lo_mv )
set values = ( "$&trip_mid_mv" "$&reach_lo_mv" )
set names = ( $names fine_reach_hi_mv fine_trim_reach_mv )
set values = ( $values "$&reach_hi_mv" "$&reach_mv" )
set names = ( $names fine_step_mean_mv fine_step_min_mv )
set values = ( $values "$&step_mean_mv" "$&step_min_mv" )
set names = ( $names fine_step_max_mv fine_residual_mv )
set values = ( $values "$&step_max_mv" "$&residual_mv" )

* coarse trip point, with its own clock running
delete all
stop when time < 2.75n when v(coutp) > $held_high_s
stop when time < 2.75n when v(xcoarse.ln) < 0.1
save inp inn outp cinp cinn coutp clk xfine.lp xfine.ln xcoarse.ln
alter vcgate dc = 1
set lo_s = -25m
set hi_s = 25m
repeat 12
  let mid = ($lo_s + $hi_s)/2
  let vp = 0.9 + mid/2
  let vn = 0.9 - mid/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 20p 3.5n
  let tend = time[length(time)-1]
  let last = v(coutp)[length(v(coutp))-1]
  let ln_end = v(xcoarse.ln)[length(time)-1]
  let held = (last gt held_high) + (ln_end lt 0.1)*(last lt 0.2*vddv)
  set tend_s = "$&tend"
  set last_s = "$&last"
  set held_s = "$&held"
  destroy all
  if $tend_s < 3.49n
    if $held_s = 0
      set bad = 1
    end
  end
  if $last_s > vddv/2
    set hi_s = "$&mid"
  else
    set lo_s = "$&mid"
  end
end
let ctrip = ($lo_s + $hi_s)/2
let ctrip_mv = ctrip*1000
set names = ( $names coarse_trip_mv )
set values = ( $values "$&ctrip_mv" )

* clock-to-valid at code 256, 0.1 mV (fine) and 1 mV (coarse) past the trip points, both signs
* The controller samples 2.5 ns after the comparator clock, less 0.3 ns of clock-to-output and 20 ps
* of bridge, so the fine output must be valid 2.18 ns after the 50% point of clk.
delete all
save inp inn outp cinp cinn coutp clk xfine.lp xfine.ln
alter vt8 dc = $vdd_v
foreach bit 0 1 2 3 4 5 6 7
  alter vt$bit dc = 0
end
let fine_valid = 0
let coarse_valid = 0
let tint_max = 0
foreach sign 1 -1
  let vp = 0.9 + (trip_mid + $sign*0.1m)/2
  let vn = 0.9 - (trip_mid + $sign*0.1m)/2
  alter vfp dc = $&vp
  alter vfn dc = $&vn
  let vp = 0.9 + (ctrip + $sign*1m)/2
  let vn = 0.9 - (ctrip + $sign*1m)/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  let pre = -$sign*5m
  alter vpre_level dc = $&pre
  let pre = -$sign*20m
  alter vcpre_level dc = $&pre
  tran 5p 8n
  let tend = time[length(time)-1]
  if tend < 7.99n
    set bad = 1
  end
  let tf = 1
  let tc = 1
  if $sign > 0
    meas tran tf trig v(clk) val=$&vddv/2 rise=2 targ v(outp) val=$&vddv/2 rise=1 td=5n
    meas tran tc trig v(clk) val=$&vddv/2 rise=2 targ v(coutp) val=$&vddv/2 rise=1 td=5n
  else
    meas tran tf trig v(clk) val=$&vddv/2 rise=2 targ v(outp) val=$&vddv/2 fall=1 td=5n
    meas tran tc trig v(clk) val=$&vddv/2 rise=2 targ v(coutp) val=$&vddv/2 fall=1 td=5n
  end
  let lcm = (v(xfine.lp) + v(xfine.ln))/2
  let vlatch = vddv - 0.4
  let tint = 1
  meas tran tint trig v(clk) val=$&vddv/2 rise=2 targ lcm val=$&vlatch fall=2
  set tf_s = "$&tf"
  set tc_s = "$&tc"
  set tint_s = "$&tint"
  destroy all
  if $tf_s > fine_valid
    let fine_valid = $tf_s
  end
  if $tc_s > coarse_valid
    let coarse_valid = $tc_s
  end
  if $tint_s > tint_max
    let tint_max = $tint_s
  end
end
let fine_ns = fine_valid*1e9
let coarse_ns = coarse_valid*1e9
let tint_ns = tint_max*1e9
set names = ( $names fine_valid_ns fine_integration_ns )
set values = ( $values "$&fine_ns" "$&tint_ns" )
set names = ( $names coarse_tdec_ns )
set values = ( $values "$&coarse_ns" )
set tint_s = "$&tint_max"

* noise estimate: pair density over the integration time
delete all
alter vclk dc = $vdd_v
alter vpre_level dc = 0
alter vfp dc = 0.9
alter vfn dc = 0.9
alter rfp = 1m
alter rfn = 1m
noise v(xfine.dp, xfine.dn) vfp lin 2 1g 1.1g
setplot previous
let sv = inoise_spectrum[0]
let sigma_mv = sv*sqrt(1/(2*$tint_s))*1000
let sv_nv = sv*1e9
set names = ( $names fine_noise_density_nv fine_noise_est_mv )
set values = ( $values "$&sv_nv" "$&sigma_mv" )

* figures only from a complete set of runs
if $bad = 1
  echo "comp: a run ended early or a trip sat on its bracket edge"
else
  let count = 0
  foreach name $names
    let count = count + 1
    set index = "$&count"
    echo "$name = $values[$index]"
  end
end
.endc
.end
