# Linear least squares by the normal equations, for the few terms of a block-run fit.
package require Tcl 8.6

namespace eval fit {}

# Each row holds the basis values of one sample; returns the coefficients that best give
# 'values'. A singular system (a basis that the samples cannot tell apart) fails.
proc fit::least_squares {rows values} {
  set terms [llength [lindex $rows 0]]
  if {[llength $rows] != [llength $values] || [llength $rows] < $terms || $terms == 0} {
    error "fit of [llength $rows] rows, [llength $values] values and $terms terms"
  }
  for {set i 0} {$i < $terms} {incr i} {
    for {set j 0} {$j <= $terms} {incr j} { set m($i,$j) 0.0 }
  }
  foreach row $rows value $values {
    if {[llength $row] != $terms} {
      error "row of [llength $row] terms, expected $terms"
    }
    for {set i 0} {$i < $terms} {incr i} {
      set x [lindex $row $i]
      for {set j 0} {$j < $terms} {incr j} {
        set m($i,$j) [expr {$m($i,$j) + $x * [lindex $row $j]}]
      }
      set m($i,$terms) [expr {$m($i,$terms) + $x * $value}]
    }
  }

  # Gauss-Jordan with partial pivoting
  for {set i 0} {$i < $terms} {incr i} {
    set pivot $i
    for {set k [expr {$i + 1}]} {$k < $terms} {incr k} {
      if {abs($m($k,$i)) > abs($m($pivot,$i))} { set pivot $k }
    }
    if {abs($m($pivot,$i)) < 1e-300} {
      error "singular fit: term $i is not told apart"
    }
    for {set j 0} {$j <= $terms} {incr j} {
      set swap $m($i,$j)
      set m($i,$j) $m($pivot,$j)
      set m($pivot,$j) $swap
    }
    set scale $m($i,$i)
    for {set j 0} {$j <= $terms} {incr j} { set m($i,$j) [expr {$m($i,$j) / $scale}] }
    for {set k 0} {$k < $terms} {incr k} {
      if {$k == $i} continue
      set factor $m($k,$i)
      for {set j 0} {$j <= $terms} {incr j} {
        set m($k,$j) [expr {$m($k,$j) - $factor * $m($i,$j)}]
      }
    }
  }
  set result {}
  for {set i 0} {$i < $terms} {incr i} { lappend result $m($i,$terms) }
  return $result
}
