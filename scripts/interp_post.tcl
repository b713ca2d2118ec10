# Largest interpolated-threshold error of the interp bench, common offset removed.
source [file join [file dirname [info script]] measure.tcl]

set path [file join $env(SIGNOFF_DIR) nodes.txt]
set records [measure::read_records $path 7]
if {[llength $records] != 33} {
  puts stderr "expected 33 conversions in $path, read [llength $records]"
  exit 1
}
set errors [measure::interp_thresholds $records]
set mean 0.0
dict for {threshold error} $errors { set mean [expr {$mean + $error}] }
set mean [expr {$mean / [dict size $errors]}]
set centred {}
dict for {threshold error} $errors { lappend centred [expr {$error - $mean}] }
lassign [measure::worst_abs $centred] worst
puts "threshold_error_max_lsb = [format %.3f $worst]"
puts "threshold_offset_lsb = [format %.3f $mean]"
