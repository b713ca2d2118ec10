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

# Interpolated thresholds of the fine stage. Each record is {x v1 v2 v3 v4 v5 v6}: the input
# position x in fine LSB above the lower residue's crossing, and the comparator input at
# each step. A step-k node with NU connected units has its ideal threshold at
# T = NU * 2^(6-k). The ideal path of x gives the node of each step. A node's threshold is
# the zero of a straight line through its (x, v) samples; step-6 nodes share one slope
# (every one connects 64 units), taken from the step-6 node that has two samples.
# Returns a dict of threshold -> error in LSB.
proc measure::interp_thresholds {records} {
  set nodes [dict create]
  foreach record $records {
    if {[llength $record] != 7} {
      error "record '$record' needs x and six comparator inputs"
    }
    foreach value $record {
      if {![string is double -strict $value]} {
        error "record '$record' is not numeric"
      }
    }
    set x [lindex $record 0]
    set nu 1
    for {set k 1} {$k <= 6} {incr k} {
      set threshold [expr {$nu * (1 << (6 - $k))}]
      dict lappend nodes $threshold [list $x [lindex $record $k]]
      if {$k < 6} {
        set nu [expr {$x > $threshold ? 2 * $nu + 1 : 2 * $nu - 1}]
      }
    }
  }

  # the step-6 slope from a node with two samples
  set slope6 {}
  dict for {threshold samples} $nodes {
    if {$threshold % 2 == 1 && [llength $samples] >= 2} {
      lassign [measure::line_fit $samples] slope6
      break
    }
  }
  if {$slope6 eq "" || $slope6 == 0.0} {
    error "no step-6 node with two samples for the slope"
  }

  set errors [dict create]
  dict for {threshold samples} $nodes {
    if {$threshold % 2 == 1} {
      if {[llength $samples] >= 2} {
        lassign [measure::line_fit $samples] slope intercept
      } else {
        lassign [lindex $samples 0] x v
        set slope $slope6
        set intercept [expr {$v - $slope6 * $x}]
      }
    } else {
      if {[llength $samples] < 2} {
        error "threshold $threshold has one sample"
      }
      lassign [measure::line_fit $samples] slope intercept
    }
    if {$slope <= 0.0} {
      error "threshold $threshold has a comparator input that does not rise with the input"
    }
    dict set errors $threshold [expr {-$intercept / $slope - $threshold}]
  }
  return $errors
}

# Least-squares straight line through {x y} pairs: {slope intercept}.
proc measure::line_fit {points} {
  set count [llength $points]
  set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
  foreach point $points {
    lassign $point x y
    set sx [expr {$sx + $x}]
    set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $x * $x}]
    set sxy [expr {$sxy + $x * $y}]
  }
  set denominator [expr {$count * $sxx - $sx * $sx}]
  if {$count < 2 || abs($denominator) < 1e-18} {
    error "line fit needs two distinct points"
  }
  set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
  return [list $slope [expr {($sy - $slope * $sx) / $count}]]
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
