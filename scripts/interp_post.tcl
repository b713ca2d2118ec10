# Largest interpolated-threshold error of the interp bench, common offset removed, from the
# comparator's decisions: every threshold bracketed to 1/8 LSB by whole conversions.
source [file join [file dirname [info script]] measure.tcl]

set records [measure::read_records [file join $env(SIGNOFF_DIR) probes.txt] 3]
set errors [measure::interp_brackets $records 0.125]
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
puts "probes = [llength $records]"
