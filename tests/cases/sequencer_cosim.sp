* sequencer in d_cosim, run from its own folder
vclk clk 0 pulse(0 1.8 0.3367u 2n 2n 0.3347u 0.6735u)
vrst rst 0 pwl(0 0 1u 0 1.002u 1.8)
vtrim trim 0 0

ain [clk rst trim trim trim trim] [clk_d rst_d trim3_d trim2_d trim1_d trim0_d] seq_in
aseq [clk_d rst_d trim3_d trim2_d trim1_d trim0_d]
+ [sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d pch_d az_d amp_d smp_d prst_d fast_d
+ ts3_d ts2_d ts1_d ts0_d row2_d row1_d row0_d frame_d] seq_cosim
aout [pch_d prst_d] [pch prst] seq_out

.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model seq_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=200p t_fall=200p
.model seq_cosim d_cosim simulation="ivlng" sim_args=["seq.vvp"]

.control
tran 10n 12u
meas tran pch_high when v(pch)=0.9 rise=1
meas tran prst_level find v(prst) at=10u
echo RESULT pch_high $&pch_high
echo RESULT prst_level $&prst_level
.endc
.end
