comp_fine_float: trip point on the floating fine top plates against the driven one

.csparam vddv = {vdd}
.param ra_cm = {vdd-0.3}
vdda vdda 0 {vdd}
vcm vcm_s 0 0.9
rcm vcm_s vcm 10
ccm vcm 0 200p

* residues on the array bottoms, d apart, from the RA output resistance
vdiff dsrc 0 0
brap rap_s 0 v = {ra_cm} + v(dsrc)/2
bran ran_s 0 v = {ra_cm} - v(dsrc)/2
rrap rap_s rap 2k
rran ran_s ran 2k
cw_rap rap 0 15f
cw_ran ran 0 15f

* fine array controls, 0.3 ns after the clk_bit edges of a 5 ns cycle
* Both sub-arrays open at 0, the vcm switches at 0.5, the equaliser at 1, and step 1 connects unit 1
* of both sub-arrays at 2. The comparator then decides in the second half of cycles 2 to 4, which
* puts its first clock 1.5 cycles after the equaliser, as in calibration and conversion.
vsu su_s 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vsl sl_s 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
vvsw vsw_s 0 pwl(0 {vdd} 2.8n {vdd} 2.9n 0)
veq eq_s 0 pwl(0 {vdd} 5.3n {vdd} 5.4n 0)
vcon con_s 0 pwl(0 0 10.3n 0 10.4n {vdd})
rsu su_s su 100
rsl sl_s sl 100
rvsw vsw_s vsw 100
req eq_s eq 100
rcu1 con_s cu1 100
rcl1 con_s cl1 100
xarray rap ran topp topn vcm su sl cu1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vsw eq vdda 0 fine_array

* comparator clocks
* The driven comparator decides once, early, because its decisions do not depend on each other.
vclkf clkf_g 0 pulse(0 {vdd} 12.8n 0.1n 0.1n 2.4n 5n)
vclkd clkd_g 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.4n 5n)
vfgate fgate 0 1
vdgate dgate 0 0
bclkf clkf_s 0 v = v(clkf_g)*v(fgate)
bclkd clkd_s 0 v = v(clkd_g)*v(dgate)
rclkf clkf_s clkf 100
rclkd clkd_s clkd 100

* trim code, shared by both comparators
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 {vdd}

* comparator on the floating top plates
xfloat topp topn clkf outf t0 t1 t2 t3 t4 t5 t6 t7 t8 vdda 0 comp_fine
cload_f outf 0 5f

* comparator driven through 200 ohm
vdp dp_s 0 0.9
vdn dn_s 0 0.9
rdp dp_s dinp 200
rdn dn_s dinn 200
cdp dinp 0 35f
cdn dinn 0 35f
xdriven dinp dinn clkd outd t0 t1 t2 t3 t4 t5 t6 t7 t8 vdda 0 comp_fine
cload_d outd 0 5f

.ic v(outf)=0 v(xfloat.outb)={vdd} v(outd)=0 v(xdriven.outb)={vdd}
.options method=gear reltol=1e-4
* Plain Newton steps never converge at the first point, so every run goes to gmin stepping at once.
.options noopiter
.control
set vdd_v = "$&vddv"
set bad = 0

* A driven trial ends as soon as its decision is held (outd risen or ln fallen). A floating trial
* pauses after its second decision and goes on only when the first two votes differ.
let held_high = 0.8*vddv
set held_high_s = "$&held_high"
stop when v(outd) > $held_high_s
stop when v(xdriven.ln) < 0.1
stop when time > 20.05n when time < 20.1n
save topp topn outf outd xfloat.lp xfloat.ln xdriven.lp xdriven.ln

* step-1 transfer from d to the top-plate difference, comparator idle
alter vfgate dc = 0
alter vdiff dc = 0.2
tran 20p 12.7n
let vd = v(topp) - v(topn)
let vc = (v(topp) + v(topn))/2
let k = vd[length(vd)-1]/0.2
let cm = vc[length(vc)-1]
set k_s = "$&k"
echo "float_transfer = $&k"
echo "float_top_cm_v = $&cm"
destroy all
alter vfgate dc = 1

* trips of both comparators at mid-code and at a code that cancels about +10 mV, the floating one
* from a majority of three decisions read 2.2 ns after each clock edge, where the controller samples
*
* Each search keeps a bracket of decisions, as a bisection would, and places its trials as the
* comp testbench does, by the latch's regeneration time (first decision of a floating trial).
* The driven search spans +-40 mV to 4 uV and the floating one +-3 mV round the driven trip to
* 12 uV. The driven inputs pass through "$&" with six digits, so they move on a 2 uV grid, and
* no driven input is tried twice. The floating search starts at the driven trip, with the driven
* search's last gap and time as its first slope, and moves at least 25 uV, doubling, until it
* has a decision on each side. At code 96 it starts one code-256 shift above the driven trip
* instead, with the last gap and time of the code-256 floating search as its first slope.
set codes = ( 256 96 )
set shifts = ( )
let tau = 50p
foreach code $codes
  let c = $code
  foreach bit 0 1 2 3 4 5 6 7 8
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
    let tv = b*vddv
    alter vt$bit dc = $&tv
  end
  let near_gap = 0
  let near_time = 0
  let near_tau = 50p

  * driven search, then floating
  foreach floating 0 1
    if $floating = 0
      alter vfgate dc = 0
      alter vdgate dc = 1
      alter vdiff dc = 0
      let lo = -40m
      let hi = 40m
      let guess = 0
      let resolution = 4u
      let t_clock = 0.35n
    else
      alter vfgate dc = 1
      alter vdgate dc = 0
      alter vdp dc = 0.9
      alter vdn dc = 0.9
      let lo = trip_driven - 3m
      let hi = trip_driven + 3m
      let guess = trip_driven
      if c = 96
        let guess = trip_driven + $shifts[1]*1u
        let near_gap = float_gap
        let near_time = float_time
        let near_tau = float_tau
      end
      let resolution = 12u
      let t_clock = 12.85n
    end
    let lo0 = lo
    let hi0 = hi

    * search state: regeneration time and Illinois weight of each end, -1 before its first trial
    let t_lo = -1
    let t_hi = -1
    let w_lo = 1
    let w_hi = 1
    let side_prev = 0
    let same = 0
    let trial = guess
    let tries = 0
    let gap = hi - lo
    while gap > resolution
      if $floating = 0
        let vp = 0.9 + trial/2
        let vn = 0.9 - trial/2
        alter vdp dc = $&vp
        alter vdn dc = $&vn
        tran 20p 2.6n
        let tend = time[length(time)-1]
        let last = v(outd)[length(v(outd))-1]
        let ln_end = v(xdriven.ln)[length(time)-1]
        let held = (last gt held_high) + (ln_end lt 0.1)*(last lt 0.2*vddv)
        let votes = 3*(last gt $vdd_v/2)
        * An unresolved latch is forced past the thresholds at 2.55 ns, and its time is then
        * extrapolated from the split it has reached.
        let split = abs(v(xdriven.lp) - v(xdriven.ln))
        let split_end = 1.2
        if tend > 2.55n
          meas tran split_end find split at=2.55n
        end
        let split = split + 1.2*(time gt 2.55n)
        meas tran t_a when split=0.12 rise=1
        meas tran t_b when split=0.48 rise=1
        set tend_s = "$&tend"
        set votes_s = "$&votes"
        set ta_s = "$&t_a"
        set tb_s = "$&t_b"
        set end_s = "$&split_end"
        set held_s = "$&held"
        destroy all
        if $tend_s < 2.59n
          if $held_s = 0
            set bad = 1
          end
        end
      else
        let d = trial/$k_s
        alter vdiff dc = $&d
        tran 20p 25.1n
        let tend = time[length(time)-1]
        meas tran o1 find v(outf) at=15.02n
        meas tran o2 find v(outf) at=20.02n
        let votes = (o1 gt $vdd_v/2) + (o2 gt $vdd_v/2)
        * An unresolved latch is forced past the thresholds at 15 ns, and its time is then
        * extrapolated from the split it has reached.
        let split = abs(v(xfloat.lp) - v(xfloat.ln))
        meas tran split_end find split at=15n
        let split = split + 1.2*(time gt 15n)
        meas tran t_a when split=0.12 rise=1
        meas tran t_b when split=0.48 rise=1
        set tend_s = "$&tend"
        set votes_s = "$&votes"
        set ta_s = "$&t_a"
        set tb_s = "$&t_b"
        set end_s = "$&split_end"
        if $tend_s < 20.05n
          set bad = 1
        end

        * third decision, only when the first two differ
        if $votes_s = 1
          let pauses = 0
          while pauses < 50
            if $tend_s gt 25.09n
              break
            end
            resume
            let tend = time[length(time)-1]
            set tend_s = "$&tend"
            let pauses = pauses + 1
          end
          if $tend_s < 25.09n
            set bad = 1
          else
            meas tran o3 find v(outf) at=25.02n
            let votes = votes + (o3 gt $vdd_v/2)
            set votes_s = "$&votes"
          end
        end
        destroy all
      end
      let tries = tries + 1
      * The forced crossing falls a few ps before the forcing time, so the split reached by then,
      * not the time, tells whether the latch resolved.
      let t_now = $ta_s
      let t_forced = 2.55n
      if $floating = 1
        let t_forced = 15n
      end
      if $end_s < 0.12
        let split_now = $end_s
        if split_now < 1e-9
          let split_now = 1e-9
        end
        let t_now = t_forced + tau*ln(0.12/split_now)
      end
      if $end_s > 0.48
        let tau = ($tb_s - $ta_s)/ln(4)
      end
      if $votes_s > 1.5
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
          let reach = (near_time - (t_hi - t_clock))/near_tau
          if reach < 20
            let newton = hi - near_gap*exp(reach)
            if newton > estimate
              let estimate = newton
            end
          end
        end
        if t_hi < 0
          let reach = (near_time - (t_lo - t_clock))/near_tau
          if reach < 20
            let newton = lo + near_gap*exp(reach)
            if newton < estimate
              let estimate = newton
            end
          end
        end
      end
      * floating search still on one side: at least 25 uV out, doubling
      if $floating = 1
        let reach = 25u*2^(tries - 1)
        if t_lo < 0
          if hi - reach < estimate
            let estimate = hi - reach
          end
          if estimate < (lo + hi)/2
            let estimate = (lo + hi)/2
          end
        end
        if t_hi < 0
          if lo + reach > estimate
            let estimate = lo + reach
          end
          if estimate > (lo + hi)/2
            let estimate = (lo + hi)/2
          end
        end
      end
      if same > 2
        let estimate = (lo + hi)/2
      end
      if estimate - lo > hi - estimate
        let trial = estimate - 0.45*resolution
      else
        let trial = estimate + 0.45*resolution
      end
      if trial < lo + 0.1*resolution
        let trial = lo + 0.1*resolution
      end
      if trial > hi - 0.1*resolution
        let trial = hi - 0.1*resolution
      end

      * driven inputs on the 2 uV grid, closed when no grid point is left inside
      if $floating = 0
        let trial = 2u*floor(trial/2u + 0.5)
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
      end
      if tries > 30
        echo "search $floating at code $code did not close"
        set bad = 1
        break
      end
    end
    if t_lo > 0
      if t_hi > 0
        let near_time = (t_lo + t_hi)/2 - t_clock
        let near_gap = (hi - lo)/2
        let near_tau = tau
      end
    end
    if $floating = 0
      let trip_driven = (lo + hi)/2
    else
      let trip_float = (lo + hi)/2
      if c = 256
        let float_gap = near_gap
        let float_time = near_time
        let float_tau = near_tau
      end
      if abs(trip_float - lo0) lt 20u
        set bad = 1
      end
      if abs(trip_float - hi0) lt 20u
        set bad = 1
      end
    end
  end

  let shift_uv = (trip_float - trip_driven)*1e6
  let driven_mv = trip_driven*1000
  let float_mv = trip_float*1000
  echo "code $code: driven $&driven_mv mV, floating $&float_mv mV, shift $&shift_uv uV"
  if $code = 256
    let driven_256 = driven_mv
  end
  set shifts = ( $shifts "$&shift_uv" )
end

* The trim cancels the comparator's own offset, so the shift at code 96 against the trim's
* share of the trip there is what a comparator with that much offset keeps between a search on
* floating plates and a decision on the whole array.
let worst = 0
foreach shift $shifts
  if abs($shift) > worst
    let worst = abs($shift)
  end
end
let worst_mv = worst/1000
let gain_pct = 100*$shifts[2]/1000/(driven_mv - driven_256)
if $bad = 0
  echo "float_shift_mv = $&worst_mv"
  echo "float_trim_gain_change_pct = $&gain_pct"
else
  echo "a run ended early or a trip sat on its bracket edge"
end
.endc
.end
