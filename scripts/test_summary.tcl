# Sums the 'N passed, N failed' lines of test logs; fails on a failure or a missing line.
set passed 0
set failed 0
foreach path $argv {
  set handle [open $path]
  set text [read $handle]
  close $handle
  if {![regexp {(\d+) passed, (\d+) failed} $text -> p f]} {
    puts stderr "$path: no result line"
    exit 1
  }
  incr passed $p
  incr failed $f
}
puts "rtl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
