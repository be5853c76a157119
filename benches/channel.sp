fill channel demodulated transconductance with the chopper held straight and crossed
.options method=gear reltol=1e-4

* SUPPLY
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vdut avdd avdd_dut 0

* BIAS
* The macro's bias block from its schematic feeds the channel, so that the tail follows the bias over
* the corners as in the macro. It is not drawn with the channel. The outputs that serve other blocks
* in the macro sink into diodes of their own.
.subckt bias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2
.include $ROOT/build/netlists/bias.spice
.ends bias
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLcor ib_cor ib_cor vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* PHASES
* The chopper starts straight and the control block crosses it. The channel drives the integrator
* and its short is open.
Vhigh high 0 {vdd}
Vch ch_drive 0 {vdd}
Vch_b ch_b_drive 0 0
Rch ch_drive ch 1k
Rch_b ch_b_drive ch_b 1k
Ron high on 1k
Ron_b vss on_b 1k
Rsh vss sh 1k
Rsh_b high sh_b 1k

* INPUTS
Vcm cm 0 1.8
Vdiff p_drive cm 0
Ediff n_drive cm p_drive cm -1
Rinp p_drive inp 1k
Rinn n_drive inn 1k

* CHANNEL
* Trimmed to code 8 as channel 1 is in the macro. Its outputs sit at the integrator's 1.6 V input
* common mode on sources that read the output current.
XDUT avdd_dut vss inp inn out_p out_n ib_ch1 ib_rep1 ch ch_b on on_b sh sh_b
+ avdd vss vss vss vss avdd avdd avdd fill_channel
Vout_p out_p 0 1.6
Vout_n out_n 0 1.6

.control
set num_threads=1

* STRAIGHT
dc vdiff -1m 1m 1m
let iout = i(vout_p) - i(vout_n)
let vin = v(inp) - v(inn)
let gm_straight = (iout[2] - iout[0])/(vin[2] - vin[0])
let offset_straight = -iout[1]/gm_straight
set straight_offset = "$&offset_straight"
let vhigh = v(high)[1]
let idd_ua = 1e6*i(vdut)[1]
set logic_high = "$&vhigh"
set straight = "$&gm_straight"
set idd = "$&idd_ua"

* CROSSED
alter vch dc = 0
alter vch_b dc = $logic_high
dc vdiff -1m 1m 1m
let iout = i(vout_p) - i(vout_n)
let vin = v(inp) - v(inn)
let gm_crossed = (iout[2] - iout[0])/(vin[2] - vin[0])
let offset_crossed_uv = -1e6*iout[1]/gm_crossed
let offset_straight_uv = 1e6*$straight_offset

let gm_straight_us = 1e6*$straight
let gm_crossed_us = 1e6*gm_crossed
let gm_us = min(gm_straight_us, gm_crossed_us)
echo "gm_straight_us = $&gm_straight_us"
echo "gm_crossed_us = $&gm_crossed_us"
echo "gm_us = $&gm_us"
echo "idd_ua = $idd"
echo "offset_straight_uv = $&offset_straight_uv"
echo "offset_crossed_uv = $&offset_crossed_uv"
.endc
.end
