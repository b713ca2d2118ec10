# Fails unless vlnggen kept the wrapper's output vectors in the order the decks wire them.
set handle [open [lindex $argv 0]]
set names {}
foreach line [split [read $handle] \n] {
  if {[regexp {VL_DATA\(([0-9]*),(\w+),(\d+),(\d+)\)} $line -> size name msb lsb]} {
    lappend names "$name:$msb:$lsb"
  }
}
close $handle
set expected {out_a:31:0 out_b:31:0 out_c:31:0}
if {$names ne $expected} {
  puts stderr "cosim output order is '$names', the decks expect '$expected'"
  exit 1
}
puts "cosim outputs: $names"
