# figures of the routed sar_ctrl, run through the flow's own environment
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set figures {}

# slack over both corners
proc checked_slack {args} {
  set slack [sta::worst_slack {*}$args]
  if {abs($slack) > 1e6} { error "no constrained path for worst_slack $args" }
  return $slack
}

dict set figures setup_slack_ns [checked_slack -max]
dict set figures hold_slack_ns [checked_slack -min]
foreach corner $::env(CORNERS) {
  dict set figures setup_slack_${corner}_ns [checked_slack -max -corner $corner]
  dict set figures hold_slack_${corner}_ns [checked_slack -min -corner $corner]
}

# clock-to-output from the clk_bit edge at its port: the switch outputs from their registers,
# the comparator strobes along the clock alone
set half_period [expr {[get_property [get_clocks clk_bit] period] / 2.0}]
foreach corner $::env(CORNERS) {
  set slowest {switch 0.0 strobe 0.0}
  foreach port [all_outputs] {
    set name [get_property $port name]
    if {$name in {clk_cmp_coarse clk_cmp_fine}} {
      set kind strobe
      set launch [get_ports clk_bit]
    } else {
      set kind switch
      set launch [get_clocks clk_bit]
    }
    set delay 0.0
    foreach {from edge_time} [list -rise_from 0.0 -fall_from $half_period] {
      set path [find_timing_paths -unconstrained $from $launch -to $port -corner $corner \
        -path_delay max]
      if {$path eq ""} continue
      set arrival [get_property [lindex [get_property $path points] end] arrival]
      set delay [expr {max($delay, $arrival - $edge_time)}]
    }
    puts [format "%s clock to %s: %.3f ns" $corner $name $delay]
    if {$delay > [dict get $slowest $kind]} { dict set slowest $kind $delay }
  }
  dict set figures clock_to_output_${corner}_ns [dict get $slowest switch]
  dict set figures clock_to_strobe_${corner}_ns [dict get $slowest strobe]
}

# size
set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]
dict set figures cells $cells
dict set figures cell_area_um2 [expr {double($cell_area) / $units / $units}]
dict set figures die_area_um2 [expr {double([$die dx]) * [$die dy] / $units / $units}]

set out [open $::env(FIGURES_FILE) w]
dict for {name value} $figures {
  puts $out "$name = [format [expr {[string is integer $value] ? "%d" : "%.3f"}] $value]"
}
close $out
