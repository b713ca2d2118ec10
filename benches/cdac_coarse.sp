Coarse array sampling order, settling and top-plate levels on one side

* supplies, references and common mode
vsupply vdda 0 {vdd}
vground vss 0 0
vrefp_source vrefp_source 0 1.0
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 0.2
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50

* input: 1.0 V for the first sample, 0.2 V for the second (top plate near 1.29 V)
vinput vin_source 0 pwl(0 1.0 30n 1.0 30.5n 0.2)
rinput vin_source vin 50

* controller outputs, 0.3 ns after the clock edges, with 100 ps edges; the top switch
* starts closed
* track 5.3..20.3 ns, steps u16 25.3, d8 30.3, u4 35.3, d2 40.3, utem and uaux 45.3,
* track again 50.3..65.3 ns, then mid state until the end
.param h = {vdd}
vtrack track_source 0 pwl(0 0 5.3n 0 5.4n {h} 20.3n {h} 20.4n 0 50.3n 0 50.4n {h} 65.3n {h} 65.4n 0)
rtrack track_source trk 100
vtop_switch top_switch_source 0 pwl(0 {h} 20.3n {h} 20.4n 0 50.3n 0 50.4n {h} 65.3n {h} 65.4n 0)
rtop_switch top_switch_source tsw 100
vreference reference_source 0 pwl(0 {h} 5.3n {h} 5.4n 0 20.3n 0 20.4n {h} 50.3n {h} 50.4n 0 65.3n 0 65.4n {h})
rreference reference_source rsw 100
vu16 u16_source 0 pwl(0 0 25.3n 0 25.4n {h} 50.3n {h} 50.4n 0)
ru16 u16_source u16 100
vd8 d8_source 0 pwl(0 0 30.3n 0 30.4n {h} 50.3n {h} 50.4n 0)
rd8 d8_source d8 100
vu4 u4_source 0 pwl(0 0 35.3n 0 35.4n {h} 50.3n {h} 50.4n 0)
ru4 u4_source u4 100
vd2 d2_source 0 pwl(0 0 40.3n 0 40.4n {h} 50.3n {h} 50.4n 0)
rd2 d2_source d2 100
vutem utem_source 0 pwl(0 0 45.3n 0 45.4n {h} 50.3n {h} 50.4n 0)
rutem utem_source utem 100
ruaux utem_source uaux 100

xboot vin gate trk vdda vss bootstrap
xdac top vin gate vcm vrefp vrefn tsw rsw u16 vss vss d8 u4 vss vss d2 utem vss uaux vss vdda vss cdac_coarse
ctop_load top vss 30f

.tran 10p 90n
.save v(top) v(gate) v(vin) v(xdac.tsw_b) v(xdac.pa16) v(xdac.nb16) v(u16) v(d8) v(u4) v(d2) v(utem)

.control
run

* sampling order: top switch off (gate 0.3 V below vcm), input switches off (gate 0.3 V
* above vin), then the first reference switch on (gate 0.3 V past its reference)
let order_min = 1
let gap_min = 1
foreach edge 20.3n 65.3n
  meas tran top_open when v(xdac.tsw_b)=0.6 rise=1 from=$edge
  let input_level = v(vin) + 0.3
  meas tran input_open when v(gate)=input_level fall=1 from=$edge
  meas tran refp_close when v(xdac.pa16)=0.7 fall=1 from=$edge
  meas tran refn_close when v(xdac.nb16)=0.5 rise=1 from=$edge
  let ref_close = (refp_close + refn_close - abs(refp_close - refn_close))/2
  let order = input_open - top_open
  let gap = ref_close - input_open
  let order_min = (order_min + order - abs(order_min - order))/2
  let gap_min = (gap_min + gap - abs(gap_min - gap))/2
end
let order_ps = order_min*1e12
let gap_ps = gap_min*1e12
echo "top_to_input_ps = $&order_ps"
echo "input_to_reference_ps = $&gap_ps"

* settling 2.2 ns after each edge against the level just before the next edge
let settle_max = 0
foreach edge 20.35 25.35 30.35 35.35 40.35 45.35 65.35
  let t_check = $edge*1e-9 + 2.2e-9
  let t_final = $edge*1e-9 + 4.9e-9
  meas tran level_check find v(top) at=t_check
  meas tran level_final find v(top) at=t_final
  let error = abs(level_check - level_final)
  let settle_max = (settle_max + error + abs(settle_max - error))/2
end
let settle_mv = settle_max*1000
echo "settle_error_mv = $&settle_mv"

* top-plate levels: sampled gain and the G16 step
meas tran top_first find v(top) at=25.2n
meas tran top_second find v(top) at=70n
meas tran top_after_u16 find v(top) at=30.2n
let gain = (top_second - top_first)/(0.2 - 1.0)
let gain_ratio = gain/(-32/33)
let step16 = (top_after_u16 - top_first)*1000
echo "top_first_v = $&top_first"
echo "top_second_v = $&top_second"
echo "sample_gain_ratio = $&gain_ratio"
echo "step16_mv = $&step16"

* top plate above vdda at ss_cold: drift while held in mid state
meas tran top_end find v(top) at=89.9n
let droop = abs(top_end - top_second)*1e6
echo "top_droop_uv = $&droop"
rusage time
.endc

.end
