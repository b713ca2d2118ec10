# Logic bench: builds the controller's RTL benches in Icarus from source and prints their figures.
package require Tcl 8.6

namespace eval logic_bench {}

# The controller's analog front end in every bench: source file and module.
set logic_bench::front_end {model/adc_analog.sv adc_analog}

set logic_bench::rtl {rtl/fine_sar_rule.sv rtl/sar_ctrl.sv}

proc logic_bench::read_log {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return $text
}

# Failed checks of one bench log. Exactly one 'NAME: P passed, F failed' line must be there, with
# one FAIL line for each failed check, or the log is not a finished run of that bench.
proc logic_bench::failed {text name} {
  set results [regexp -all -inline -line "^$name: (\\d+) passed, (\\d+) failed\$" $text]
  if {[llength $results] != 3} {
    error "$name: [expr {[llength $results] / 3}] result lines instead of one"
  }
  lassign $results - passed failed
  set fail_lines [regexp -all -line {^FAIL } $text]
  if {$fail_lines != $failed} {
    error "$name: $failed failed checks but $fail_lines FAIL lines"
  }
  if {$passed + $failed == 0} {
    error "$name: no checks ran"
  }
  return $failed
}

# A figure printed once as 'NAME = N', N a count.
proc logic_bench::count {text name} {
  set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
  if {[llength $values] != 2} {
    error "$name: [expr {[llength $values] / 2}] lines instead of one"
  }
  set value [lindex $values 1]
  if {![string is digit -strict $value]} {
    error "$name: '$value' is not a count"
  }
  return [scan $value %d]
}

proc logic_bench::compile {work name sources defines} {
  set log [file join $work $name.compile.log]
  if {[catch {exec iverilog -g2012 -Wno-sensitivity-entire-vector {*}$defines \
                 -o [file join $work $name.vvp] {*}$sources 2> $log} message]} {
    error "$name does not compile: $message (see $log)"
  }
}

proc logic_bench::simulate {work name} {
  set log [file join $work $name.log]
  if {[catch {exec vvp -n [file join $work $name.vvp] >& $log} message]} {
    error "$name did not run to its end: $message (see $log)"
  }
  return [logic_bench::read_log $log]
}

# Builds and runs the benches in work and returns {failures unknown_outputs}.
proc logic_bench::run {work front_end} {
  variable rtl
  file mkdir $work
  lassign $front_end front_source front_module
  foreach path [concat $rtl [list $front_source]] {
    if {![file exists $path]} {
      error "missing source $path"
    }
  }
  set defines [list -DFRONT_END=$front_module]
  set benches [list \
    fine_rule [list rtl/fine_sar_rule.sv tests/rtl/tb_fine_rule.sv] \
    ctrl      [concat $rtl [list $front_source tests/rtl/tb_ctrl.sv]] \
    reset     [concat $rtl [list $front_source tests/rtl/tb_reset.sv]]]

  set failures 0
  foreach {name sources} $benches {
    logic_bench::compile $work $name $sources $defines
    set text [logic_bench::simulate $work $name]
    foreach line [split $text \n] {
      if {[string match "FAIL *" $line] || [string match "MISS *" $line]} {
        puts stderr "$name: $line"
      }
    }
    incr failures [logic_bench::failed $text $name]
    if {$name eq "reset"} {
      set unknown [logic_bench::count $text unknown_outputs]
    }
  }
  return [list $failures $unknown]
}

if {[info script] eq $::argv0} {
  if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
  } else {
    set work [file join build logic]
  }
  if {[catch {logic_bench::run $work $logic_bench::front_end} result]} {
    puts stderr "logic bench: $result"
    exit 1
  }
  lassign $result failures unknown
  puts "failures = $failures"
  puts "unknown_outputs = $unknown"
}
