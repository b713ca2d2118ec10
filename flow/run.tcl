# sar_ctrl through the stock OpenROAD flow, with its routed figures
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set config [file join $root flow config.mk]
set logs [file join $work logs ihp-sg13g2 sar_ctrl base]
set figures_file [file join $work figures.txt]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc flow_make {log args} {
  global work config
  set command [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 {*}$args]
  if {[catch {exec {*}$command >& $log}]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    puts stderr [join [lrange $lines end-20 end] \n]
    fail "make $args failed, see $log"
  }
}

file delete -force $work
file mkdir $work

# Yosys's abc hangs on a long TMPDIR when no terminal is attached.
set ::env(TMPDIR) /tmp

# stock flow to the final report
flow_make [file join $work flow.log]

# timing and size from the routed design
set ::env(FIGURES_FILE) $figures_file
flow_make [file join $work report.log] run RUN_SCRIPT=[file join $root flow report.tcl] \
  RUN_LOG_NAME_STEM=7_figures

set figures {}
set channel [open $figures_file]
foreach line [split [read $channel] \n] {
  if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
}
close $channel

# detailed-routing violations as the router counted them
set route_json [file join $logs 5_2_route.json]
if {![file exists $route_json]} { fail "no $route_json" }
set channel [open $route_json]
set text [read $channel]
close $channel
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $text -> violations]} {
  fail "no violation count in $route_json"
}
dict set figures route_violations $violations

foreach name {setup_slack_ns hold_slack_ns route_violations} {
  if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
    fail "no figure $name"
  }
}
dict for {name value} $figures { puts "$name = $value" }
