# sar_ctrl at 200 MHz
current_design sar_ctrl

set clk_period 5.0

create_clock -name clk_bit -period $clk_period [get_ports clk_bit]
set_clock_uncertainty 0.05 [get_clocks clk_bit]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set switch_outputs {}
foreach port [all_outputs] {
  if {[get_property $port name] ni {clk_cmp_coarse clk_cmp_fine}} { lappend switch_outputs $port }
}

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# sample clock from the bench, in step with clk_bit
set_input_delay -clock clk_bit -max 1.0 [get_ports clk_s]
set_input_delay -clock clk_bit -min 0.0 [get_ports clk_s]

# The comparators fire on the rise of clk_cmp_coarse and clk_cmp_fine, which are !clk_bit
# gated here, so their decisions count from those ports. 2.1 ns is the fine comparator's
# clock-to-valid limit; its SR latch cannot move before its clock.
foreach {decision strobe} {cmp_coarse clk_cmp_coarse cmp_fine clk_cmp_fine} {
  set_input_delay -clock clk_bit -reference_pin [get_ports $strobe] -max 2.1 [get_ports $decision]
  set_input_delay -clock clk_bit -reference_pin [get_ports $strobe] -min 0.0 [get_ports $decision]
}

# A low en clears the reset synchroniser at once, and its release passes two flops.
set_false_path -from [get_ports en]

# The sequence moves at both edges, so each switch output settles within the half cycle that
# its edge starts. How much of that half cycle the arrays need is for the transistor benches.
# The second edge takes -add_delay, or it replaces the first.
set_output_delay -clock clk_bit 0.0 $switch_outputs
set_output_delay -clock clk_bit -clock_fall -add_delay 0.0 $switch_outputs
