# SNDR of the adc_sine codes: 32 samples at 15 cycles.
source [file join [file dirname [info script]] measure.tcl]

set record [file join $env(SIGNOFF_DIR) codes.txt]
set values [measure::read_values $record]
if {[llength $values] != 32} {
  puts stderr "expected 32 codes in $record, read [llength $values]"
  exit 1
}
lassign [measure::sine_fit $values 15] sndr amplitude offset
puts "sndr_db = [format %.2f $sndr]"
puts "sine_amplitude_codes = [format %.1f $amplitude]"
