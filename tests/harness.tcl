# Counters and assertions shared by the Tcl tests

set passed 0
set failed 0

proc check {ok what} {
  global passed failed
  if {$ok} {
    incr passed
  } else {
    incr failed
    puts "FAIL $what"
  }
}

proc fails {script what} {
  check [catch {uplevel 1 $script}] "$what must fail"
}

# the summary line that the test target reads, and a non-zero exit on any failure
proc finish {name} {
  global passed failed
  puts "$name: $passed passed, $failed failed"
  exit [expr {$failed > 0}]
}
