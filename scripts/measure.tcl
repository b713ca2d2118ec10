# Measurements of the ADC benches: sine-fit SNDR, DC level error, bisection of a trip point.
package require Tcl 8.6

namespace eval measure {}

# Reads "index value" lines and returns the values.
proc measure::read_values {path} {
  set values {}
  foreach record [measure::read_records $path 2] {
    lappend values [expr {double([lindex $record 1])}]
  }
  return $values
}

# Fits offset + A cos + B sin at a known number of cycles in the record and returns
# {sndr_db amplitude offset}. The residual holds noise and every harmonic.
proc measure::sine_fit {values cycles} {
  set count [llength $values]
  if {$count < 8} {
    error "record of $count samples is too short"
  }
  set pi [expr {acos(-1.0)}]
  set columns {}
  for {set n 0} {$n < $count} {incr n} {
    set phase [expr {2.0 * $pi * $cycles * $n / $count}]
    lappend columns [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}]]
  }

  # normal equations, 3 x 3
  for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 4} {incr j} { set m($i,$j) 0.0 }
  }
  foreach row $columns value $values {
    for {set i 0} {$i < 3} {incr i} {
      for {set j 0} {$j < 3} {incr j} {
        set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
      }
      set m($i,3) [expr {$m($i,3) + [lindex $row $i] * $value}]
    }
  }
  for {set i 0} {$i < 3} {incr i} {
    set pivot $m($i,$i)
    if {abs($pivot) < 1e-12} {
      error "sine fit is singular: cycles $cycles in $count samples"
    }
    for {set j $i} {$j < 4} {incr j} { set m($i,$j) [expr {$m($i,$j) / $pivot}] }
    for {set k 0} {$k < 3} {incr k} {
      if {$k == $i} continue
      set factor $m($k,$i)
      for {set j $i} {$j < 4} {incr j} {
        set m($k,$j) [expr {$m($k,$j) - $factor * $m($i,$j)}]
      }
    }
  }
  set offset $m(0,3)
  set a $m(1,3)
  set b $m(2,3)

  set residual 0.0
  foreach row $columns value $values {
    set fit [expr {$offset + $a * [lindex $row 1] + $b * [lindex $row 2]}]
    set residual [expr {$residual + ($value - $fit) ** 2}]
  }
  set residual [expr {$residual / $count}]
  set amplitude [expr {hypot($a, $b)}]
  if {$amplitude <= 0.0} {
    error "no sine in the record"
  }
  if {$residual <= 0.0} {
    set residual 1e-30
  }
  set sndr [expr {10.0 * log10($amplitude ** 2 / 2.0 / $residual)}]
  return [list $sndr $amplitude $offset]
}

# Largest |error| in LSB of DC levels. Each level is {input_volts code}; the ideal code
# of an input v is (v + full/2) / lsb - 0.5 (the middle of its code).
proc measure::level_error {levels lsb full_scale} {
  if {[llength $levels] == 0} {
    error "no levels"
  }
  set worst -1.0
  set worst_signed 0.0
  foreach level $levels {
    if {[llength $level] != 2} {
      error "level '$level' is not {input code}"
    }
    lassign $level input code
    if {![string is double -strict $input] || ![string is double -strict $code]} {
      error "level '$level' is not numeric"
    }
    set ideal [expr {($input + $full_scale / 2.0) / $lsb - 0.5}]
    set error [expr {$code - $ideal}]
    if {abs($error) > $worst} {
      set worst [expr {abs($error)}]
      set worst_signed $error
    }
  }
  return [list $worst $worst_signed]
}

# Bisection of a trip point: 'decide' is a command prefix called with a trial value that
# returns 1 when the trial lies above the trip point. Returns the midpoint of the last bracket.
proc measure::bisect {decide low high steps} {
  if {$steps < 1 || $high <= $low} {
    error "bad bisection bracket $low .. $high ($steps steps)"
  }
  set above_low [{*}$decide $low]
  set above_high [{*}$decide $high]
  if {$above_low == $above_high} {
    error "trip point outside $low .. $high"
  }
  # the decision may rise or fall across the bracket
  set rising [expr {!$above_low}]
  for {set i 0} {$i < $steps} {incr i} {
    set middle [expr {($low + $high) / 2.0}]
    set above [{*}$decide $middle]
    if {$above == $rising} {
      set high $middle
    } else {
      set low $middle
    }
  }
  return [expr {($low + $high) / 2.0}]
}

# Largest magnitude of a list, with its signed value.
proc measure::worst_abs {values} {
  if {[llength $values] == 0} {
    error "no values"
  }
  set worst -1.0
  set signed 0.0
  foreach value $values {
    if {![string is double -strict $value]} {
      error "value '$value' is not numeric"
    }
    if {abs($value) > $worst} {
      set worst [expr {abs($value)}]
      set signed $value
    }
  }
  return [list $worst $signed]
}

# Reads a record of numeric lines with exactly 'fields' numbers each.
proc measure::read_records {path fields} {
  if {![file readable $path]} {
    error "missing record $path"
  }
  set handle [open $path]
  set text [read $handle]
  close $handle
  set records {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $fields} {
      error "line of [llength $values] fields in $path, expected $fields: '$line'"
    }
    foreach value $values {
      if {![string is double -strict $value]} {
        error "unreadable line in $path: '$line'"
      }
    }
    lappend records $values
  }
  return $records
}

# Trip points of a trip search. Each record is {index time trip}, one a phase: the indices
# must run 1 to count and the report times must rise, so a stale or missing report fails.
proc measure::phase_trips {records count} {
  if {[llength $records] != $count} {
    error "expected $count trip points, read [llength $records]"
  }
  set trips {}
  set index 0
  set last_time -1.0
  foreach record $records {
    incr index
    if {[llength $record] != 3} {
      error "trip record '$record' is not {index time trip}"
    }
    foreach value $record {
      if {![string is double -strict $value]} {
        error "trip record '$record' is not numeric"
      }
    }
    lassign $record found time trip
    if {round($found) != $index} {
      error "trip record $found where record $index was due"
    }
    if {$time <= $last_time} {
      error "trip record $index reported at $time, not after the one before"
    }
    set last_time $time
    lappend trips [expr {double($trip)}]
  }
  return $trips
}

# Fails when a bisection result lies within one last step of its window's ends, where the
# true trip point may lie outside the window.
proc measure::inside_window {trip low high step} {
  if {$high <= $low || $step <= 0.0} {
    error "bad window $low .. $high (step $step)"
  }
  if {$trip <= $low + $step || $trip >= $high - $step} {
    error "trip point $trip lies at the end of its search window $low .. $high"
  }
  return $trip
}

# Fine thresholds from the interp bench's bisection records. Each record is {t dx f}: a
# conversion probing threshold t at t + dx/16 LSB returned fine code f. The fine code's bits
# are the six decisions, step 1 first, so t is decided at the step of its lowest set bit and
# the bits above it must be t's own; a record that left that path fails. Each threshold's
# bracket runs from its highest probe below to its lowest probe above and must be closed and
# no wider than 'width' LSB. Returns a dict of threshold -> error in LSB (bracket middle - t).
proc measure::interp_brackets {records width} {
  set below [dict create]
  set above [dict create]
  foreach record $records {
    if {[llength $record] != 3} {
      error "probe record '$record' is not {t dx f}"
    }
    foreach value $record {
      if {![string is integer -strict $value]} {
        error "probe record '$record' is not integer"
      }
    }
    lassign $record t dx f
    if {$t < 1 || $t > 63 || $f < 0 || $f > 63} {
      error "probe record '$record' is out of range"
    }
    set low 0
    while {!(($t >> $low) & 1)} { incr low }
    if {($f >> ($low + 1)) != ($t >> ($low + 1))} {
      error "probe of threshold $t at dx $dx gave fine code $f, whose decisions left the path of $t"
    }
    set x [expr {$t + $dx / 16.0}]
    if {$f >= $t} {
      if {![dict exists $above $t] || $x < [dict get $above $t]} { dict set above $t $x }
    } else {
      if {![dict exists $below $t] || $x > [dict get $below $t]} { dict set below $t $x }
    }
  }
  set errors [dict create]
  for {set t 1} {$t <= 63} {incr t} {
    if {![dict exists $below $t] || ![dict exists $above $t]} {
      error "threshold $t has no closed bracket (it lies outside its search window or was not probed)"
    }
    set low [dict get $below $t]
    set high [dict get $above $t]
    if {$high <= $low} {
      error "threshold $t is decided high at $high LSB but low at $low LSB"
    }
    if {$high - $low > $width + 1e-9} {
      error "threshold $t bracket $low .. $high is wider than $width LSB"
    }
    dict set errors $t [expr {($low + $high) / 2.0 - $t}]
  }
  return $errors
}
