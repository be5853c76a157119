fill channel handover with signal current flowing
.options method=gear reltol=1e-4

* SUPPLY
Vavdd avdd 0 {vdd}
Vvss vss 0 0

* BIAS
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLcor ib_cor ib_cor vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* PHASES
* Chopping frozen. sel hands the integrator from one channel to the other every 2.5 us, and each
* channel's short fills the first 1.25 us slot of its idle window.
Vhigh high 0 {vdd}
Rch high ch 1k
Rch_b vss ch_b 1k
Vsel sel_drive 0 PULSE(0 {vdd} 2.5u 0.3n 0.3n {2.5u-0.3n} 5u)
Vsel_b sel_b_drive 0 PULSE({vdd} 0 2.5u 0.3n 0.3n {2.5u-0.3n} 5u)
Vshort1 short1_drive 0 PULSE(0 {vdd} 5u 0.3n 0.3n {1.25u-0.3n} 5u)
Vshort1_b short1_b_drive 0 PULSE({vdd} 0 5u 0.3n 0.3n {1.25u-0.3n} 5u)
Vshort2 short2_drive 0 PULSE(0 {vdd} 2.5u 0.3n 0.3n {1.25u-0.3n} 5u)
Vshort2_b short2_b_drive 0 PULSE({vdd} 0 2.5u 0.3n 0.3n {1.25u-0.3n} 5u)
Rsel sel_drive sel 100
Rsel_b sel_b_drive sel_b 100
Rshort1 short1_drive short1 100
Rshort1_b short1_b_drive short1_b 100
Rshort2 short2_drive short2 100
Rshort2_b short2_b_drive short2_b 100

* TRIM
* Both channels at code 8.
Rt3 high t3 1k
Rtb3 vss tb3 1k
Rt210 vss t210 1k
Rtb210 high tb210 1k

* INPUTS
* 2 mV differential on the 1.8 V common mode.
Vcm cm 0 1.8
Vinp p_drive cm 1m
Vinn n_drive cm -1m
Rinp p_drive inp 1k
Rinn n_drive inn 1k

* CHANNELS
Xch1 avdd vss inp inn ch1_p ch1_n ib_ch1 ib_rep1 ch ch_b sel sel_b short1 short1_b t3 t210 t210 t210 tb3 tb210 tb210 tb210 fill_channel
Xch2 avdd vss inp inn ch2_p ch2_n ib_ch2 ib_rep2 ch ch_b sel_b sel short2 short2_b t3 t210 t210 t210 tb3 tb210 tb210 tb210 fill_channel
Vch1_p ch1_p int_p 0
Vch1_n ch1_n int_n 0
Vch2_p ch2_p int_p 0
Vch2_n ch2_n int_n 0

* INTEGRATOR STAND-IN
* The integrator's Miller loop holds its input at about 1/gm of its input pair. 4 pF a side holds
* the node, and an rppd of 2/gm across the pair stands in for that input resistance, so that the
* node carries the signal level and not a ramp while the channels take turns.
Xhold_p int_p vss cap_cmim w=52e-6 l=52e-6 m=1
Xhold_n int_n vss cap_cmim w=52e-6 l=52e-6 m=1
Xin int_p int_n vss rppd w=1e-6 l=62e-6 m=1 b=0

.control
set num_threads=1

* The handover charge is about 1e-5 of what a window carries, so this run tightens reltol.
option reltol=1e-6
save i(vch1_p) i(vch1_n) i(vch2_p) i(vch2_n) v(xch1.ota_p) v(xch1.ota_n)
tran 0.5n 22.5u 0 5n

* CURRENT INTO THE INTEGRATOR
let iload = i(vch1_p) + i(vch2_p) - i(vch1_n) - i(vch2_n)
let node = v(xch1.ota_p) - v(xch1.ota_n)

* CHANNEL 1 TAKES OVER AT 17.5 US
meas tran isignal avg iload from=18.5u to=19.9u
meas tran node_idle find node at=17.49u
meas tran node_on find node at=17.9u
meas tran charge_back integ iload from=17.49u to=17.7u
let handover_step_mv = (node_on - node_idle)*1e3
let handover_charge_fc = (charge_back - isignal*210n)*1e15
let handover_error_ps = 1e12*(charge_back - isignal*210n)/isignal
let isignal_na = isignal*1e9
echo "isignal_na = $&isignal_na"
echo "handover_step_mv = $&handover_step_mv"
echo "handover_charge_fc = $&handover_charge_fc"
echo "handover_error_ps = $&handover_error_ps"

* CHANNEL 2 TAKES OVER AT 20 US
meas tran isignal2 avg iload from=21u to=22.4u
meas tran charge_away integ iload from=19.99u to=20.2u
let handover2_charge_fc = (charge_away - isignal2*210n)*1e15
let handover2_error_ps = 1e12*(charge_away - isignal2*210n)/isignal2
echo "handover2_charge_fc = $&handover2_charge_fc"
echo "handover2_error_ps = $&handover2_error_ps"
.endc
.end
