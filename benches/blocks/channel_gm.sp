fill channel transconductance, trim step, output common mode, node capacitances and CMFB margin
.options method=gear reltol=1e-4

* The bench reads the chop_ota's device currents by their schematic paths, which the drawn channel's
* extraction renumbers, so it runs with --schematic. On the extraction ngspice finds no such device
* and the run is void.

* SUPPLY
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vheld avdd avdd_held 0
Vfree avdd avdd_free 0

* BIAS
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* PHASES
* Frozen with the chopper straight, the channel on the integrator and the short open.
Vhigh high 0 {vdd}
Rch high ch 1k
Rch_b vss ch_b 1k
Ron high on 1k
Ron_b vss on_b 1k
Rsh vss sh 1k
Rsh_b high sh_b 1k
Ridle_on vss idle_on 1k
Ridle_on_b high idle_on_b 1k

* TRIM
* Code 8 to start with. The control block rewrites the sources for codes 0 and 15.
Vt3 t3_drive 0 {vdd}
Vt2 t2_drive 0 0
Vt1 t1_drive 0 0
Vt0 t0_drive 0 0
Vtb3 tb3_drive 0 0
Vtb2 tb2_drive 0 {vdd}
Vtb1 tb1_drive 0 {vdd}
Vtb0 tb0_drive 0 {vdd}
Rt3 t3_drive t3 1k
Rt2 t2_drive t2 1k
Rt1 t1_drive t1 1k
Rt0 t0_drive t0 1k
Rtb3 tb3_drive tb3 1k
Rtb2 tb2_drive tb2 1k
Rtb1 tb1_drive tb1 1k
Rtb0 tb0_drive tb0 1k

* INPUTS
Vcm cm 0 1.8
Vdiff p_drive cm 0
Ediff n_drive cm p_drive cm -1
Rinp p_drive inp 1k
Rinn n_drive inn 1k

* HELD CHANNEL
* Its outputs sit at the 1.6 V common mode on sources that read the output current.
Xheld avdd_held vss inp inn held_p held_n ib_ch1 ib_rep1 ch ch_b on on_b sh sh_b t3 t2 t1 t0 tb3 tb2 tb1 tb0 fill_channel
Vheld_p held_p 0 1.6
Vheld_n held_n 0 1.6

* FREE CHANNEL
* Its outputs load only the integrator's input stand-in, so its CMFB sets their level.
Xfree avdd_free vss inp inn free_p free_n ib_ch2 ib_rep2 ch ch_b on on_b sh sh_b t3 t2 t1 t0 tb3 tb2 tb1 tb0 fill_channel
Xload_p free_p vss cap_cmim w=8.2e-6 l=8.2e-6 m=1
Xload_n free_n vss cap_cmim w=8.2e-6 l=8.2e-6 m=1

* IDLE CHANNEL
* Handed away, so the replica loads its outputs. It borrows two spare outputs of the bias block,
* and its integrator pins sit at 1.6 V behind the open switches.
Xidle avdd vss inp inn idle_p idle_n ib_main ib_cor ch ch_b idle_on idle_on_b sh sh_b t3 t2 t1 t0 tb3 tb2 tb1 tb0 fill_channel
Vidle_p idle_p 0 1.6
Vidle_n idle_n 0 1.6

* CMFB LOOP PROBES
* The loop is cut at the sensed outputs by two current injections, one common-mode pair into the outputs and one
* into the CMFB output. With both responses the loop gain is the product of the two transfers.
Isense_p 0 xfree.ota_p dc 0 ac 0
Isense_n 0 xfree.ota_n dc 0 ac 0
Igate 0 xfree.ota_cmfb dc 0 ac 0
Isense_idle_p 0 xidle.ota_p dc 0 ac 0
Isense_idle_n 0 xidle.ota_n dc 0 ac 0
Igate_idle 0 xidle.ota_cmfb dc 0 ac 0

* NODE PROBES
* The swapped node is the OTA side of the input chopper. The inputs' own capacitance, seen through
* the closed switch, adds a few fF, so that figure errs high. The real part of the same admittance
* gives the input switch's resistance behind the 1 kOhm source. The output node is driven
* differentially, which leaves the CMFB out of its admittance.
Iswap 0 xheld.chopped_p dc 0 ac 0
Iout_p 0 xheld.ota_p dc 0 ac 0
Iout_n xheld.ota_n 0 dc 0 ac 0

.control
set num_threads=1

* TRANSCONDUCTANCE AND SUPPLY AT CODE 8
dc vdiff -1m 1m 1m
let iout = i(vheld_p) - i(vheld_n)
let vin = v(inp) - v(inn)
let gm = (iout[2] - iout[0])/(vin[2] - vin[0])
let gm_us = gm*1e6
let idd_ua = i(vheld)[1]*1e6
echo "gm_us = $&gm_us"
echo "idd_ua = $&idd_ua"

* OPERATING POINT AT CODE 8
op
let vout_cm = (v(free_p) + v(free_n))/2
let tail_code8 = @n.xheld.xota.xmip.nsg13_hv_nmos[ids] + @n.xheld.xota.xmin.nsg13_hv_nmos[ids]
let tail8_ua = tail_code8*1e6
set tail8 = "$&tail_code8"
let vhigh = v(high)
set logic_high = "$&vhigh"
let replica_ua = 1e6*(@n.xheld.xmux.xmrt.nsg13_hv_nmos[ids] + @n.xheld.xmux.xmrm.nsg13_hv_nmos[ids])
let ota_idd_ua = i(vheld)*1e6 - replica_ua
echo "vout_cm = $&vout_cm"
echo "tail_code8_ua = $&tail8_ua"
echo "replica_ua = $&replica_ua"
echo "ota_idd_ua = $&ota_idd_ua"

* CODE 0
alter vt3 dc = 0
alter vtb3 dc = $logic_high
op
let tail_code0 = @n.xheld.xota.xmip.nsg13_hv_nmos[ids] + @n.xheld.xota.xmin.nsg13_hv_nmos[ids]
set tail0 = "$&tail_code0"
dc vdiff -1m 1m 1m
let iout = i(vheld_p) - i(vheld_n)
let vin = v(inp) - v(inn)
let gm_code0_us = 1e6*(iout[2] - iout[0])/(vin[2] - vin[0])
echo "gm_code0_us = $&gm_code0_us"

* CODE 15
alter vt3 dc = $logic_high
alter vt2 dc = $logic_high
alter vt1 dc = $logic_high
alter vt0 dc = $logic_high
alter vtb3 dc = 0
alter vtb2 dc = 0
alter vtb1 dc = 0
alter vtb0 dc = 0
op
let tail_code15 = @n.xheld.xota.xmip.nsg13_hv_nmos[ids] + @n.xheld.xota.xmin.nsg13_hv_nmos[ids]
let dac_step_pct = 100*(tail_code15 - $tail0)/(15*$tail8)
echo "dac_step_pct = $&dac_step_pct"
dc vdiff -1m 1m 1m
let iout = i(vheld_p) - i(vheld_n)
let vin = v(inp) - v(inn)
let gm_code15_us = 1e6*(iout[2] - iout[0])/(vin[2] - vin[0])
echo "gm_code15_us = $&gm_code15_us"

* BACK TO CODE 8
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vtb2 dc = $logic_high
alter vtb1 dc = $logic_high
alter vtb0 dc = $logic_high

* INPUT COMMON-MODE RANGE
alter vcm dc = 1.3
dc vdiff -1m 1m 1m
let iout = i(vheld_p) - i(vheld_n)
let vin = v(inp) - v(inn)
let gm_cm_low_us = 1e6*(iout[2] - iout[0])/(vin[2] - vin[0])
let vout_cm_low = (v(free_p)[1] + v(free_n)[1])/2
echo "gm_cm_low_us = $&gm_cm_low_us"
echo "vout_cm_low = $&vout_cm_low"
alter @iswap[acmag] = 1
ac lin 1 10meg 10meg
let r_switch_low_kohm = (1/real(1/v(xheld.chopped_p)) - 1k)/1k
echo "r_switch_low_kohm = $&r_switch_low_kohm"
alter @iswap[acmag] = 0
alter vcm dc = 2.3
dc vdiff -1m 1m 1m
let iout = i(vheld_p) - i(vheld_n)
let vin = v(inp) - v(inn)
let gm_cm_high_us = 1e6*(iout[2] - iout[0])/(vin[2] - vin[0])
let vout_cm_high = (v(free_p)[1] + v(free_n)[1])/2
echo "gm_cm_high_us = $&gm_cm_high_us"
echo "vout_cm_high = $&vout_cm_high"
alter @iswap[acmag] = 1
ac lin 1 10meg 10meg
let r_switch_high_kohm = (1/real(1/v(xheld.chopped_p)) - 1k)/1k
echo "r_switch_high_kohm = $&r_switch_high_kohm"
alter @iswap[acmag] = 0
alter vcm dc = 1.8

* NODE CAPACITANCES AND SWITCH AT 10 MHZ
alter @iswap[acmag] = 1
ac lin 1 10meg 10meg
let c_swap_ff = 1e15*imag(1/v(xheld.chopped_p))/(2*pi*10meg)
let r_switch_kohm = (1/real(1/v(xheld.chopped_p)) - 1k)/1k
echo "c_swap_ff = $&c_swap_ff"
echo "r_switch_kohm = $&r_switch_kohm"
alter @iswap[acmag] = 0
alter @iout_p[acmag] = 1
alter @iout_n[acmag] = 1
ac lin 1 10meg 10meg
let c_out_ff = 1e15*imag(1/v(xheld.ota_p))/(2*pi*10meg)
echo "c_out_ff = $&c_out_ff"
alter @iout_p[acmag] = 0
alter @iout_n[acmag] = 0

* CMFB LOOP
alter @isense_p[acmag] = 0.5
alter @isense_n[acmag] = 0.5
ac dec 40 1k 10g
let forward = v(xfree.ota_cmfb)/((v(xfree.ota_p)+v(xfree.ota_n))/2)
set forward_plot = $curplot
alter @isense_p[acmag] = 0
alter @isense_n[acmag] = 0
alter @igate[acmag] = 1
ac dec 40 1k 10g
let back = (v(xfree.ota_p)+v(xfree.ota_n))/2/v(xfree.ota_cmfb)
let loop = -{$forward_plot}.forward*back
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=1k
let cmfb_dc_db = loop_dc_db
meas ac cmfb_ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let cmfb_ugf_mhz = cmfb_ugf/1e6
let cmfb_pm_deg = 180 + phase_ugf
echo "cmfb_dc_db = $&cmfb_dc_db"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* CMFB LOOP INTO THE REPLICA
alter @igate[acmag] = 0
alter @isense_idle_p[acmag] = 0.5
alter @isense_idle_n[acmag] = 0.5
ac dec 40 1k 10g
let forward = v(xidle.ota_cmfb)/((v(xidle.ota_p)+v(xidle.ota_n))/2)
set forward_plot = $curplot
alter @isense_idle_p[acmag] = 0
alter @isense_idle_n[acmag] = 0
alter @igate_idle[acmag] = 1
ac dec 40 1k 10g
let back = (v(xidle.ota_p)+v(xidle.ota_n))/2/v(xidle.ota_cmfb)
let loop = -{$forward_plot}.forward*back
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac idle_ugf when loop_db=0
meas ac idle_phase_ugf find loop_deg when loop_db=0
let cmfb_idle_ugf_mhz = idle_ugf/1e6
let cmfb_idle_pm_deg = 180 + idle_phase_ugf
echo "cmfb_idle_ugf_mhz = $&cmfb_idle_ugf_mhz"
echo "cmfb_idle_pm_deg = $&cmfb_idle_pm_deg"
.endc
.end
