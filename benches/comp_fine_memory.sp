comp_fine_memory: trip point after a high and after a low decision, floating top plates

.csparam vddv = {vdd}
vdda vdda 0 {vdd}

* top plates: set through the vcm switches, then floating on about the array's load
vsp sp_s 0 0.9
vsn sn_s 0 0.9
rsp sp_s sp 200
rsn sn_s sn 200
vvsw vsw_s 0 pwl(0 0 2n 0 2.1n {vdd})
rvsw vsw_s vsw 100
xvsw_p topp vsw sp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xvsw_n topn vsw sn vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplate_p topp 0 cap_cmim w=11.6u l=11.6u  $ about 210 fF, the floating units and route
xplate_n topn 0 cap_cmim w=11.6u l=11.6u

* charge steps
* Each plate is pulled down by about 10 mV through a small capacitor from an inverter, once before
* clock 1 and once between the clocks, the n plate first for a high first decision and the p plate
* first for a low one. Both plates end at the same level in both cases, so the differential at
* clock 2 is the sampled one and only the first decision differs.
vfirst first 0 pwl(0 0 3n 0 3.1n {vdd})
vsecond second 0 pwl(0 0 7.8n 0 7.9n {vdd})
vorder order 0 1
bkick_p kick_ps 0 v = v(order) > 0.5 ? v(second) : v(first)
bkick_n kick_ns 0 v = v(order) > 0.5 ? v(first) : v(second)
rkick_p kick_ps kick_p 100
rkick_n kick_ns kick_n 100
xdrv_p kick_p bot_p vdda 0 bench_inverter
xdrv_n kick_n bot_n vdda 0 bench_inverter
xstep_p topp bot_p cap_cmim w=1.14u l=1.14u
xstep_n topn bot_n cap_cmim w=1.14u l=1.14u

* clkf as the controller gives it: clk_bit low, 0.3 ns late, 100 ps edges
vclk clk_src 0 pulse(0 {vdd} 5.3n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 {vdd}
xfine topp topn clk outp t0 t1 t2 t3 t4 t5 t6 t7 t8 vdda 0 comp_fine
cload outp 0 5f
.ic v(outp)=0 v(xfine.outb)={vdd}

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bench_inverter

.options method=gear reltol=1e-4
* Plain Newton steps never converge at the first point, so every run goes to gmin stepping at once.
.options noopiter
.control
save outp topp topn
set bad = 0

* The controller samples 2.2 ns after each clock edge.
* order 1: first decision high; order 0: low. Each trip is bisected over +-3 mV in 11 trials.
set trips = ( )
foreach order 1 0
  alter vorder dc = $order
  let lo = -3m
  let hi = 3m
  let count = 0
  while count < 11
    let trial = (lo + hi)/2
    let vp = 0.9 + trial/2
    let vn = 0.9 - trial/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran 20p 12.6n
    let tend = time[length(time)-1]
    meas tran first_out find v(outp) at=7.5n
    meas tran second_out find v(outp) at=12.5n
    set tend_s = "$&tend"
    set first_s = "$&first_out"
    set second_s = "$&second_out"
    destroy all
    if $tend_s < 12.59n
      set bad = 1
    end
    let first_high = $first_s gt vddv/2
    if first_high ne $order
      echo "first decision $first_s V with order $order"
      set bad = 1
    end
    if $second_s > vddv/2
      let hi = trial
    else
      let lo = trial
    end
    let count = count + 1
  end
  let trip = (lo + hi)/2
  if abs(trip) > 2.99m
    echo "trip with order $order on the window edge"
    set bad = 1
  end
  set trips = ( $trips "$&trip" )
end

let trip_high_mv = $trips[1]*1000
let trip_low_mv = $trips[2]*1000
let memory_mv = abs(trip_high_mv - trip_low_mv)
if $bad = 0
  echo "fine_trip_after_high_mv = $&trip_high_mv"
  echo "fine_trip_after_low_mv = $&trip_low_mv"
  echo "fine_memory_mv = $&memory_mv"
else
  echo "comp_fine_memory: a run ended early, a first decision went the wrong way or a trip sat on its edge"
end
.endc
.end
