* bit clock, 200 MHz, first rise at 2.545 ns
* It drives only the controller's clock input, so it is generated there as an event clock. As an
* analog pulse through a bridge it set four breakpoints a cycle, about 40 % of all timepoints.
vclk_control clk_control 0 0.5
aclk_bit clk_control d_clk_bit clk_bit_osc
.model clk_bit_osc d_osc(cntl_array=[0 1] freq_array=[200e6 200e6] duty_cycle=0.5 init_phase=0
+ rise_delay=45p fall_delay=45p)
