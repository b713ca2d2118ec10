# Largest interpolated-threshold error of the interp bench, common offset removed, as the
# comparator's decisions see the thresholds (see measure::interp_decisions).
source [file join [file dirname [info script]] measure.tcl]

set records [measure::read_records [file join $env(SIGNOFF_DIR) conversions.txt] 10]
set errors [measure::interp_decisions $records 0.125 2.0]
set mean 0.0
dict for {threshold error} $errors { set mean [expr {$mean + $error}] }
set mean [expr {$mean / [dict size $errors]}]
set centred {}
set worst_threshold 0
set worst -1.0
dict for {threshold error} $errors {
  set value [expr {$error - $mean}]
  lappend centred $value
  if {abs($value) > $worst} {
    set worst [expr {abs($value)}]
    set worst_threshold $threshold
  }
}
lassign [measure::worst_abs $centred] worst
puts "threshold_error_max_lsb = [format %.3f $worst]"
puts "threshold_worst_at = $worst_threshold"
puts "threshold_offset_lsb = [format %.3f $mean]"
foreach threshold {32 16 48} {
  puts "threshold${threshold}_error_lsb = [format %.3f [expr {[dict get $errors $threshold] - $mean}]]"
}
