# The bootstrap and the coarse input switches tracking a -1 dBFS sine near 4.9 MHz: the
# bottom plate lags its input by tau(v) dv/dt.
package require Tcl 8.6

namespace eval bootstrap {}

proc bootstrap::deck {} {
  return {
vdda vdda 0 {vdd}
vss vss 0 0
vrefp_s vrefp_s 0 1.0
rrefp vrefp_s vrefp 50
vrefn_s vrefn_s 0 0.2
rrefn vrefn_s vrefn 50
vcm_s vcm_s 0 0.9
rcm vcm_s vcm 50
vlow low 0 0
vhigh high 0 {vdd}

* one side of the -1 dBFS input, 2003/4096 of 10 MHz, after 60 ns of settling
vin_s vin_s 0 sin(0.6 0.35650 4.89013671875meg 60n 0)
rin vin_s vin 50

* the boost capacitor charges for 20 ns, then the switches track; the top stays at vcm
vtrk trk_s 0 pwl(0 0 20n 0 20.1n {vdd})
rtrk trk_s trk 100
xboot vin gate trk vdda vss bootstrap
xdac top vin gate vcm vrefp vrefn high low low low low low low low low low low low low low vdda vss cdac_coarse
ctop top vss 30f

.tran 50p 170n 0 50p
.save v(vin) v(xdac.b16a)
.control
run
let tend = time[length(time) - 1]
if tend < 169.9n
  echo "tracking run stopped early"
  quit 1
end
linearize v(vin) v(xdac.b16a)
wrdata bootstrap_track.txt v(vin) v(xdac.b16a)
echo "tracked = 1"
.endc
}
}

# {params}: tau0 in ns and its growth k1 u + k2 u^2 with u the input less 0.6 V, fitted over
# the last half period of the run. A constant term takes the switch's static drop.
proc bootstrap::run {folder} {
  spice::run $folder bootstrap [bootstrap::deck] {tracked}
  set records [measure::read_records [file join $folder bootstrap_track.txt] 4]
  set times {}
  set inputs {}
  set errors {}
  foreach record $records {
    lassign $record time input - bottom
    lappend times $time
    lappend inputs $input
    lappend errors [expr {$input - $bottom}]
  }
  set rows {}
  set values {}
  for {set i 1} {$i < [llength $times] - 1} {incr i} {
    set time [lindex $times $i]
    if {$time < 64e-9} continue
    set slope [expr {([lindex $inputs $i+1] - [lindex $inputs $i-1]) / ([lindex $times $i+1] - [lindex $times $i-1]) * 1e-9}]
    set u [expr {[lindex $inputs $i] - 0.6}]
    lappend rows [list $slope [expr {$u * $slope}] [expr {$u * $u * $slope}] 1.0]
    lappend values [lindex $errors $i]
  }
  if {[llength $rows] < 1500} {
    error "tracking record of [llength $rows] points"
  }
  lassign [fit::least_squares $rows $values] a0 a1 a2
  if {$a0 <= 0.0} {
    error "bottom plate leads its input: tau0 $a0 ns"
  }
  return [dict create boot_tau_ns $a0 boot_k1 [expr {$a1 / $a0}] boot_k2 [expr {$a2 / $a0}]]
}
