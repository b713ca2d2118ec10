# Model parameters from the block runs at the run's corner and seed.
package require Tcl 8.6

set model_dir [file dirname [info script]]
source [file join $model_dir .. scripts measure.tcl]
foreach part {spice fit block_arrays block_ra block_comps block_bootstrap} {
  source [file join $model_dir $part.tcl]
}

namespace eval model {}

# Runs every block and returns one dict of parameters, with the corner's temperature for
# the kT/C terms.
proc model::block_params {folder} {
  global env
  if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
  }
  set params [dict create temperature_k [expr {$env(SIGNOFF_TEMP) + 273.15}]]
  foreach block {arrays ra comps bootstrap} {
    set params [dict merge $params [${block}::run $folder]]
  }
  return $params
}

# Step-1 attenuation of the drawn array at side p: the two linked units against the whole
# top load, every other group hanging its bottom parasitic in series.
proc model::step1_attenuation {params} {
  set units {1 2 2 2 2 2 4 2 2 4 8 2 2 4 8 16}
  set unit [dict get $params fine_unit]
  set load [dict get $params fine_top]
  set linked 0.0
  foreach row [dict get $params fine_bottom_group] {
    lassign $row side sub group bottom
    if {$side != 0} continue
    set couple [expr {[lindex $units $group] * $unit}]
    if {$group == 0} {
      set linked [expr {$linked + $couple}]
    } else {
      set load [expr {$load + $couple * $bottom / ($couple + $bottom)}]
    }
  }
  return [expr {$linked / ($load + $linked)}]
}
