Bootstrap terminal voltages and tracking with the coarse array as load

* supplies, references and common mode
vsupply vdda 0 {vdd}
vground vss 0 0
vrefp_source vrefp_source 0 1.0
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 0.2
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50

* input held at 1.0 V and 1.1 V, then a 5 MHz sine that peaks at 1.1 V as the third sample is taken
binput vin_source 0 v = time < 100n ? 1.0 : (time < 200n ? 1.1 : 0.6 + 0.5*sin(2*pi*5e6*(time - 200n) + 0.9425))
rinput vin_source vin 50

* controls: 15 ns of tracking every 100 ns, starting from the references with the top
* plate at vcm
vtrack track_source 0 pulse(0 {vdd} 5n 100p 100p 14.9n 100n)
rtrack track_source trk 100
vtop_switch top_switch_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 105n 0 105.1n {vdd} 120n {vdd} 120.1n 0
+ 205n 0 205.1n {vdd} 220n {vdd} 220.1n 0)
rtop_switch top_switch_source tsw 100
vreference reference_source 0 pulse({vdd} 0 5n 100p 100p 14.9n 100n)
rreference reference_source rsw 100

xboot vin gate trk vdda vss bootstrap
xdac top vin gate vcm vrefp vrefn tsw rsw vss vss vss vss vss vss vss vss vss vss vss vss vdda vss cdac_coarse
ctop_load top vss 30f

.tran 20p 300n
.save v(vin) v(gate) v(trk) v(vdda) v(vss) v(xdac.b16a) v(xdac.b16b)
.save v(xboot.bottom_plate) v(xboot.cascode) v(xboot.delay1) v(xboot.delay2) v(xboot.delay3) v(xboot.hold) v(xboot.hold_mid) v(xboot.late) v(xboot.late_mid) v(xboot.pgate) v(xboot.top_plate) v(xboot.trkb) v(xboot.trki)

.control
run

* every device of the bootstrap, as drain, gate, source and bulk
set devices = ( trkb_n trkb_p trki_n trki_p delay1_n delay1_p delay2_n delay2_p delay3_n delay3_p hold_na hold_nb hold_pa hold_pb late_na late_nb late_pa late_pb top_charge bottom_pull gate_up gate_down bottom_input pgate_up pgate_hold pgate_start cascode discharge cascode_keep )
set drains = ( xboot.trkb xboot.trkb xboot.trki xboot.trki xboot.delay1 xboot.delay1 xboot.delay2 xboot.delay2 xboot.delay3 xboot.delay3 xboot.hold xboot.hold_mid xboot.hold xboot.hold xboot.late xboot.late xboot.late_mid xboot.late vdda xboot.bottom_plate gate gate vin xboot.pgate xboot.pgate xboot.pgate gate xboot.cascode xboot.cascode )
set gates = ( trk trk xboot.trkb xboot.trkb xboot.trkb xboot.trkb xboot.delay1 xboot.delay1 xboot.delay2 xboot.delay2 xboot.delay1 trk trk xboot.delay1 xboot.trki xboot.delay3 xboot.trki xboot.delay3 gate xboot.hold xboot.pgate xboot.pgate gate xboot.trki gate xboot.trki vdda xboot.late xboot.late )
set sources = ( vss vdda vss vdda vss vdda vss vdda vss vdda xboot.hold_mid vss vdda vdda vss vss vdda xboot.late_mid xboot.top_plate vss xboot.top_plate xboot.bottom_plate xboot.bottom_plate vdda xboot.bottom_plate xboot.bottom_plate xboot.cascode vss vdda )
set bulks = ( vss vdda vss vdda vss vdda vss vdda vss vdda vss vss vdda vdda vss vss vdda vdda xboot.top_plate vss xboot.top_plate xboot.bottom_plate xboot.bottom_plate vdda xboot.bottom_plate vss vss vss vdda )

* largest of |Vds|, |Vgs|, |Vgd| and |Vgb| over the run
let vmax = 0
let k = 0
foreach device $devices
  let k = k + 1
  set d = $drains[$&k]
  set g = $gates[$&k]
  set s = $sources[$&k]
  set b = $bulks[$&k]
  let vds = vecmax(abs(v($d) - v($s)))
  let vgs = vecmax(abs(v($g) - v($s)))
  let vgd = vecmax(abs(v($g) - v($d)))
  let vgb = vecmax(abs(v($g) - v($b)))
  let worst = (vds + vgs + abs(vds - vgs))/2
  let worst = (worst + vgd + abs(worst - vgd))/2
  let worst = (worst + vgb + abs(worst - vgb))/2
  echo "device $device: $&worst V"
  let vmax = (vmax + worst + abs(vmax - worst))/2
end
echo "vmax_v = $&vmax"

let gate_max = vecmax(v(gate))
echo "gate_max_v = $&gate_max"

* bottom plates against the input at the end of each held track window
let error = v(xdac.b16b) - v(vin)
meas tran error_low find error at=19.95n
meas tran error_high find error at=119.95n
let track_error = 1000*(abs(error_low) + abs(error_high) + abs(abs(error_low) - abs(error_high)))/2
echo "track_error_mv = $&track_error"
rusage time
.endc

.end
