# Runs the Verilator build of the model bench and reads its codes.
package require Tcl 8.6

namespace eval model {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable binary [file join $root build model adc_model]
}

# Writes a parameter file from a dict: scalar values as "name value", list values as one
# line each of "name fields...".
proc model::write_params {path params} {
  set handle [open $path w]
  dict for {name value} $params {
    if {$name in {ra_curve coarse_error fine_error fine_bottom_group}} {
      foreach row $value { puts $handle "$name $row" }
    } else {
      puts $handle "$name $value"
    }
  }
  close $handle
}

# Converts in 'mode' (sine, ramp or levels) and returns the codes. 'options' are more
# plusargs, each "name=value".
proc model::convert {folder name params mode count options} {
  variable binary
  if {![file executable $binary]} {
    error "model bench $binary is not built (make model-bin)"
  }
  set param_path [file join $folder $name.params]
  set codes_path [file join $folder $name.codes]
  model::write_params $param_path $params
  file delete $codes_path
  set arguments [list +model_params=$param_path +mode=$mode +count=$count +codes=$codes_path]
  foreach option $options { lappend arguments +$option }
  if {[catch {exec $binary {*}$arguments 2>@1} output]} {
    error "model run $name failed: $output"
  }
  set handle [open $codes_path]
  set codes [regexp -all -inline {\S+} [read $handle]]
  close $handle
  if {[llength $codes] != $count} {
    error "model run $name gave [llength $codes] codes of $count"
  }
  return $codes
}
