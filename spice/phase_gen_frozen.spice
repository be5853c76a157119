.subckt phase_gen dvdd vss clk rst_n ch1 ch2 on1 off2 short1 short2

* SLOT 1
* Held in slot 1 for .ac and .noise, where the co-simulated logic can't run: both choppers
* straight, channel 1 on the integrator, channel 2 on its replica with its short closed.
Xch1 ch1 dvdd dvdd vss sg13g2_buf_1
Xch2 ch2 vss dvdd vss sg13g2_buf_1
Xon1 on1 dvdd dvdd vss sg13g2_buf_1
Xoff2 off2 dvdd dvdd vss sg13g2_buf_1
Xshort1 short1 vss dvdd vss sg13g2_buf_1
Xshort2 short2 dvdd dvdd vss sg13g2_buf_1

.ends phase_gen
