.subckt lemfill avdd dvdd vss inp inn out clk rst_n trim3 trim2 trim1 trim0

* BIAS
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias

* MAIN AMPLIFIER
Xmain avdd vss inp inn out ib_main cor_p cor_n main_amp

* PHASES
Xphase dvdd vss clk rst_n ch1_low ch2_low on1_low off2_low short1_low short2_low phase_gen
Xshift_ch1 dvdd avdd vss ch1_low ch1 ch1_b level_shifter
Xshift_ch2 dvdd avdd vss ch2_low ch2 ch2_b level_shifter
* Each channel has its own select shifter, so that reset can take both channels off the integrator. Both
* take the same input while running, and channel 2 takes its select from the complementary output, so that
* a handover is timed by out against out_b of two equal shifters.
Xshift_on1 dvdd avdd vss on1_low on1 on1_b level_shifter
Xshift_off2 dvdd avdd vss off2_low on2_b on2 level_shifter
Xshift_short1 dvdd avdd vss short1_low short1 short1_b level_shifter
Xshift_short2 dvdd avdd vss short2_low short2 short2_b level_shifter

* TRIM OF CHANNEL 2
Xshift_t3 dvdd avdd vss trim3 t3 tb3 level_shifter
Xshift_t2 dvdd avdd vss trim2 t2 tb2 level_shifter
Xshift_t1 dvdd avdd vss trim1 t1 tb1 level_shifter
Xshift_t0 dvdd avdd vss trim0 t0 tb0 level_shifter

* FILL-IN CHANNELS
* Channel 1 holds code 8, so its tail equals channel 2's at the nominal code.
Xchannel1 avdd vss inp inn int_p int_n ib_ch1 ib_rep1 ch1 ch1_b on1 on1_b short1 short1_b
+ avdd vss vss vss vss avdd avdd avdd fill_channel
Xchannel2 avdd vss inp inn int_p int_n ib_ch2 ib_rep2 ch2 ch2_b on2 on2_b short2 short2_b
+ t3 t2 t1 t0 tb3 tb2 tb1 tb0 fill_channel

* OFFSET LOOP
Xintegrator avdd vss int_p int_n hold_p hold_n ib_int integrator
* cor_ota draws more from out_p when in_p is high, which lowers out, so its outputs cross.
Xcorrection avdd vss hold_p hold_n cor_n cor_p ib_cor cor_ota

* WIRE LOADS
* Estimated at 0.1 fF/um for the routes that cross the macro.
Xwire_inp inp vss cparasitic C=15f
Xwire_inn inn vss cparasitic C=15f
Xwire_ch1 ch1 vss cparasitic C=20f
Xwire_ch1_b ch1_b vss cparasitic C=20f
Xwire_ch2 ch2 vss cparasitic C=20f
Xwire_ch2_b ch2_b vss cparasitic C=20f
Xwire_on1 on1 vss cparasitic C=20f
Xwire_on1_b on1_b vss cparasitic C=20f
Xwire_on2 on2 vss cparasitic C=20f
Xwire_on2_b on2_b vss cparasitic C=20f
Xwire_short1 short1 vss cparasitic C=10f
Xwire_short1_b short1_b vss cparasitic C=10f
Xwire_short2 short2 vss cparasitic C=10f
Xwire_short2_b short2_b vss cparasitic C=10f
Xwire_int_p int_p vss cparasitic C=10f
Xwire_int_n int_n vss cparasitic C=10f
Xwire_hold_p hold_p vss cparasitic C=10f
Xwire_hold_n hold_n vss cparasitic C=10f
Xwire_cor_p cor_p vss cparasitic C=10f
Xwire_cor_n cor_n vss cparasitic C=10f

* CHANNEL PORT WIRES
* The routes from the macro to each channel's ports, which the drawn channel does not hold. The trim
* lines are static.
Xwire_channel1_inp inp vss cparasitic C=5f
Xwire_channel1_inn inn vss cparasitic C=5f
Xwire_channel1_int_p int_p vss cparasitic C=5f
Xwire_channel1_int_n int_n vss cparasitic C=5f
Xwire_channel1_ib_ch1 ib_ch1 vss cparasitic C=5f
Xwire_channel1_ib_rep1 ib_rep1 vss cparasitic C=5f
Xwire_channel1_ch1 ch1 vss cparasitic C=5f
Xwire_channel1_ch1_b ch1_b vss cparasitic C=5f
Xwire_channel1_on1 on1 vss cparasitic C=5f
Xwire_channel1_on1_b on1_b vss cparasitic C=5f
Xwire_channel1_short1 short1 vss cparasitic C=5f
Xwire_channel1_short1_b short1_b vss cparasitic C=5f
Xwire_channel2_inp inp vss cparasitic C=5f
Xwire_channel2_inn inn vss cparasitic C=5f
Xwire_channel2_int_p int_p vss cparasitic C=5f
Xwire_channel2_int_n int_n vss cparasitic C=5f
Xwire_channel2_ib_ch2 ib_ch2 vss cparasitic C=5f
Xwire_channel2_ib_rep2 ib_rep2 vss cparasitic C=5f
Xwire_channel2_ch2 ch2 vss cparasitic C=5f
Xwire_channel2_ch2_b ch2_b vss cparasitic C=5f
Xwire_channel2_on2 on2 vss cparasitic C=5f
Xwire_channel2_on2_b on2_b vss cparasitic C=5f
Xwire_channel2_short2 short2 vss cparasitic C=5f
Xwire_channel2_short2_b short2_b vss cparasitic C=5f

.ends lemfill
