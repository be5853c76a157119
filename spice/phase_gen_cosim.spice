.subckt phase_gen dvdd vss clk rst_n ch1 ch2 on1 off2 short1 short2

* INPUT BRIDGES
* in_low equals in_high: a band between them passes a 5 ns edge through unknown, which Verilog takes as two posedges.
Ainputs [clk rst_n] [clk_d rst_n_d] input_bridge
.model input_bridge adc_bridge(in_low={dvdd/2} in_high={dvdd/2})

* LOGIC
Alogic [clk_d rst_n_d] [ch1_d ch2_d on1_d off2_d short1_d short2_d] phase_gen_model
.model phase_gen_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_gen.vvp"]

* OUTPUT BRIDGES
* 500 ps ramps into the kit's buffers: with 100 ps ramps the macro's transient stopped at a reset edge
* with 'timestep too small' at ff_hot unless its steps were held at 2 ns. The buffers square the edges.
Aoutputs [ch1_d ch2_d on1_d off2_d short1_d short2_d] [ch1_a ch2_a on1_a off2_a short1_a short2_a] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={dvdd} t_rise=500p t_fall=500p)

* BUFFERS
Xch1 ch1 ch1_a dvdd vss sg13g2_buf_1
Xch2 ch2 ch2_a dvdd vss sg13g2_buf_1
Xon1 on1 on1_a dvdd vss sg13g2_buf_1
Xoff2 off2 off2_a dvdd vss sg13g2_buf_1
Xshort1 short1 short1_a dvdd vss sg13g2_buf_1
Xshort2 short2 short2_a dvdd vss sg13g2_buf_1

.ends phase_gen
