# Both comparators at the corner: trip points (with the run's mismatch), the fine trim step,
# and a noise estimate from .noise over each one's integration time.
package require Tcl 8.6

namespace eval comps {}

# One bisection of the fine trip at a trim code, with the coarse trip bisected alongside.
proc comps::bisection {code steps coarse} {
  set text "\n* trips at fine trim code $code\n"
  for {set bit 0} {$bit < 9} {incr bit} {
    set level [expr {($code >> $bit) & 1 ? "\$vsup_s" : "0"}]
    append text "alter vt$bit dc = $level\n"
  }
  append text "set flo = -0.02\nset fhi = 0.02\nset clo = -0.02\nset chi = 0.02\n"
  append text "repeat $steps\n"
  append text {  let fm = ($flo + $fhi) / 2
  let cm = ($clo + $chi) / 2
  set fm_s = "$&fm"
  set cm_s = "$&cm"
  let vp = 0.9 + fm / 2
  let vn = 0.9 - fm / 2
  alter vfp dc = $&vp
  alter vfn dc = $&vn
  let vp = 0.9 + cm / 2
  let vn = 0.9 - cm / 2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 20p 3n 0 50p
  let tend = time[length(time) - 1]
  if tend < 2.99n
    echo "comparator trial stopped early"
    quit 1
  end
  meas tran fdec find v(outp) at=2.7n
  meas tran cdec find v(coutp) at=2.7n
  if fdec > $vhalf_s
    set fhi = "$fm_s"
  else
    set flo = "$fm_s"
  end
  if cdec > $vhalf_s
    set chi = "$cm_s"
  else
    set clo = "$cm_s"
  end
  destroy all
end
}
  append text "let trip = (\$flo + \$fhi) / 2\necho \"fine_trip_$code = \$&trip\"\n"
  if {$coarse} {
    append text "let trip = (\$clo + \$chi) / 2\necho \"coarse_trip = \$&trip\"\n"
  }
  return $text
}

proc comps::deck {} {
  set deck {
.csparam vsup = {vdd}
vdda vdda 0 {vdd}
vclk clk_src 0 dc 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

* fine comparator on the fine top plates' load
vfp fp_dc 0 dc 0.9 ac 1
vfn fn_dc 0 0.9
rfp fp_dc inp 200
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

* coarse comparator on the coarse top plates' load
vcp cp_dc 0 dc 0.9 ac 1
vcn cn_dc 0 0.9
rcp cp_dc cinp 200
rcn cn_dc cinn 200
ccoarse_p cinp 0 1.65p
ccoarse_n cinn 0 1.65p
xcoarse cinp cinn clk coutp vdda 0 comp_coarse
cload_c coutp 0 5f
.ic v(coutp)=0 v(xcoarse.outb)={vdd}

* The inductors hold dp and dn at vdda in the noise run, where the clock is held high: the
* start of integration with the pair in saturation. In a 3 ns transient they carry nothing.
lhold_fp vdda xfine.dp 1
lhold_fn vdda xfine.dn 1
lhold_cp vdda xcoarse.dp 1
lhold_cn vdda xcoarse.dn 1

.options method=gear
.options noopiter
.control
set vsup_s = "$&vsup"
let vhalf = vsup / 2
set vhalf_s = "$&vhalf"
save outp coutp clk xfine.lp xfine.ln xcoarse.lp xcoarse.ln
}
  append deck [comps::bisection 256 9 1]
  append deck [comps::bisection 192 9 0]
  append deck [comps::bisection 320 9 0]
  append deck {
* integration time: clock edge to the latch's common mode 0.4 V below the supply
alter vt8 dc = $vsup_s
alter vt7 dc = 0
alter vt6 dc = 0
alter vfp dc = 0.9005
alter vfn dc = 0.8995
alter vcp dc = 0.9005
alter vcn dc = 0.8995
tran 10p 3n
let lcm = (v(xfine.lp) + v(xfine.ln)) / 2
let ccm = (v(xcoarse.lp) + v(xcoarse.ln)) / 2
let vlatch = vsup - 0.4
meas tran fine_tint trig v(clk) val=$vhalf_s rise=1 targ lcm val=$&vlatch fall=1
meas tran coarse_tint trig v(clk) val=$vhalf_s rise=1 targ ccm val=$&vlatch fall=1
set ftint_s = "$&fine_tint"
set ctint_s = "$&coarse_tint"
echo "fine_tint = $ftint_s"
echo "coarse_tint = $ctint_s"
destroy all

* input-referred density of the pair at 1 GHz over each integration time
delete all
alter vclk dc = $vsup_s
alter vfp dc = 0.9
alter vfn dc = 0.9
alter vcp dc = 0.9
alter vcn dc = 0.9
alter rfp = 1m
alter rfn = 1m
alter rcp = 1m
alter rcn = 1m
noise v(xfine.dp, xfine.dn) vfp lin 2 1g 1.1g
setplot previous
let fine_noise = inoise_spectrum[0] * sqrt(1 / (2 * $ftint_s))
echo "fine_noise = $&fine_noise"
destroy all
noise v(xcoarse.dp, xcoarse.dn) vcp lin 2 1g 1.1g
setplot previous
let coarse_noise = inoise_spectrum[0] * sqrt(1 / (2 * $ctint_s))
echo "coarse_noise = $&coarse_noise"
.endc
}
  return $deck
}

# {params} for the model. A trip is the input difference at which a decision turns, so the
# model's offset is its negative; a higher trim code must lower the trip.
proc comps::run {folder} {
  set figures {fine_trip_256 fine_trip_192 fine_trip_320 coarse_trip fine_tint coarse_tint fine_noise coarse_noise}
  set values [spice::run $folder comps [comps::deck] $figures]
  foreach name {fine_trip_256 fine_trip_192 fine_trip_320 coarse_trip} {
    if {abs([dict get $values $name]) > 0.0199} {
      error "$name sits at the edge of its 20 mV window"
    }
  }
  set step [expr {([dict get $values fine_trip_192] - [dict get $values fine_trip_320]) / 128.0}]
  return [dict create \
    cmp_offset [expr {-[dict get $values fine_trip_256]}] cmp_trim_step $step \
    cmp_noise [dict get $values fine_noise] \
    coarse_offset [expr {-[dict get $values coarse_trip]}] coarse_noise [dict get $values coarse_noise]]
}
