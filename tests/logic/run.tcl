# Tests of the logic bench's log reading and of its refusal to run without its sources.
source [file join [file dirname [info script]] .. .. scripts logic_bench.tcl]

source [file join [file dirname [info script]] .. harness.tcl]

set case_dir [file join [file dirname [info script]] .. cases]

proc case {name} {
  global case_dir
  logic_bench::read_log [file join $case_dir $name]
}

# known answers
check [expr {[logic_bench::failed [case logic_two_failed.log] ctrl] == 2}] "two failed checks read as 2"
check [expr {[logic_bench::failed [case logic_reset_three_unknown.log] reset] == 1}] "one failed reset check read as 1"
check [expr {[logic_bench::count [case logic_reset_three_unknown.log] unknown_outputs] == 3}] "three unknown outputs read as 3"
check [expr {[logic_bench::failed "fine_rule: 513 passed, 0 failed\n" fine_rule] == 0}] "a clean log reads as 0"

# missing, garbled or inconsistent logs
fails {case no_such_log.log} "a missing log"
fails {logic_bench::failed [case logic_two_failed.log] reset} "a log of another bench"
fails {logic_bench::failed [case logic_no_result.log] ctrl} "a log with no result line"
fails {logic_bench::count [case logic_no_result.log] unknown_outputs} "a log with no unknown_outputs line"
fails {logic_bench::failed [case logic_garbled.log] ctrl} "a garbled result line"
fails {logic_bench::count [case logic_garbled.log] unknown_outputs} "a garbled unknown_outputs line"
fails {logic_bench::failed [case logic_disagree.log] ctrl} "FAIL lines that the result line does not count"
fails {logic_bench::count [case logic_disagree.log] unknown_outputs} "two unknown_outputs lines"
fails {logic_bench::failed "ctrl: 0 passed, 0 failed\n" ctrl} "a bench with no checks"
fails {logic_bench::failed "ctrl: 88 passed, 0 failed\nctrl: 88 passed, 0 failed\n" ctrl} "two result lines"
fails {logic_bench::count "unknown_outputs = -1\n" unknown_outputs} "a negative count"

# a bench that cannot be built fails
set work [file join build tests logic_missing]
fails {logic_bench::run $work {tests/rtl/nokit_frontend.sv nokit_frontend}} "a missing front end"
set broken [file join build tests logic_broken.sv]
file mkdir [file dirname $broken]
set handle [open $broken w]
puts $handle "module broken_frontend (input logic a; endmodule"
close $handle
fails {logic_bench::run $work [list $broken broken_frontend]} "a front end that does not compile"
fails {logic_bench::run $work [list [file join $case_dir logic_fatal_frontend.sv] fatal_frontend]} "a simulation that stops with an error"

finish logic
