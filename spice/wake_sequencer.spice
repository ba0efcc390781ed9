.subckt wake_sequencer vddd vssd clk rst_n pd precharge fast_reset ready

* pins to logic
ain [%vd(clk vssd) %vd(rst_n vssd) %vd(pd vssd)] [clk_d rst_n_d pd_d] wake_in
.model wake_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n)

* The list order sets the bit order, first entry to the msb of the wrapper
* vectors, and must match rtl/wake_sequencer_cosim.sv.
alogic [clk_d rst_n_d pd_d] [precharge_d fast_reset_d ready_d] wake_logic
.model wake_logic d_cosim(simulation="$ROOT/build/wake_sequencer_cosim.so")

* logic to pins
aout [precharge_d fast_reset_d ready_d] [%vd(precharge vssd) %vd(fast_reset vssd) %vd(ready vssd)] wake_out
.model wake_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1f t_rise=0.2n t_fall=0.2n)

.ends
