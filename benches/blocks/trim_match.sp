tail and gm match of the two fill channels at code 8, with the bias block
.options method=gear reltol=1e-4

* The bench reads the chop_ota's device currents by their schematic paths, which the drawn channel's
* extraction renumbers, so it runs with --schematic. On the extraction ngspice finds no such device
* and the run is void.

* SUPPLY
Vavdd avdd 0 {vdd}
Vvss vss 0 0

* BIAS
* Zero-volt sources read the two channel outputs. The other outputs see the diode loads of their blocks.
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
Vib1 ib_ch1 ib1 0
Vib2 ib_ch2 ib2 0
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLcor ib_cor ib_cor vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* PHASES
* Frozen with both choppers straight, both channels on their outputs and the shorts open.
Vhigh high 0 {vdd}
Rch high ch 1k
Rch_b vss ch_b 1k
Ron high on 1k
Ron_b vss on_b 1k
Rsh vss sh 1k
Rsh_b high sh_b 1k

* TRIM
* Channel 1 holds code 8 as in the macro. Channel 2 gets code 8 through its pins.
Rt3 high t3 1k
Rt2 vss t2 1k
Rt1 vss t1 1k
Rt0 vss t0 1k
Rtb3 vss tb3 1k
Rtb2 high tb2 1k
Rtb1 high tb1 1k
Rtb0 high tb0 1k

* INPUTS
Vcm cm 0 1.8
Vinp p_drive cm 0
Vinn n_drive cm 0
Rinp p_drive inp 1k
Rinn n_drive inn 1k

* CHANNELS
Xch1 avdd vss inp inn ch1_p ch1_n ib1 ib_rep1 ch ch_b on on_b sh sh_b
+ avdd vss vss vss vss avdd avdd avdd fill_channel
Xch2 avdd vss inp inn ch2_p ch2_n ib2 ib_rep2 ch ch_b on on_b sh sh_b
+ t3 t2 t1 t0 tb3 tb2 tb1 tb0 fill_channel

* OUTPUT LOADS
* Each output goes through a kit resistor to the 1.6 V common mode, far below the OTA's own output
* resistance, and a zero-volt source reads its current.
Vout_cm out_cm 0 1.6
Vch1_p ch1_p load1_p 0
Vch1_n ch1_n load1_n 0
Vch2_p ch2_p load2_p 0
Vch2_n ch2_n load2_n 0
XRch1_p load1_p out_cm vss rppd w=1e-6 l=4e-6 m=1 b=0
XRch1_n load1_n out_cm vss rppd w=1e-6 l=4e-6 m=1 b=0
XRch2_p load2_p out_cm vss rppd w=1e-6 l=4e-6 m=1 b=0
XRch2_n load2_n out_cm vss rppd w=1e-6 l=4e-6 m=1 b=0

.control
set num_threads=1

* TAILS AND BIAS OUTPUTS AT 1.8 V
op
let ib1_ua = 1e6*i(vib1)
let ib2_ua = 1e6*i(vib2)
let tail1 = @n.xch1.xota.xmip.nsg13_hv_nmos[ids] + @n.xch1.xota.xmin.nsg13_hv_nmos[ids]
let tail2 = @n.xch2.xota.xmip.nsg13_hv_nmos[ids] + @n.xch2.xota.xmin.nsg13_hv_nmos[ids]
let tail1_ua = 1e6*tail1
let tail2_ua = 1e6*tail2
let tail_ratio_pct = 100*(tail2/tail1 - 1)
let ib_ratio_pct = 100*(ib2_ua/ib1_ua - 1)
let vib1_mv = 1e3*v(ib1)
echo "vib1_mv = $&vib1_mv"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "ib_ratio_pct = $&ib_ratio_pct"
echo "tail_ratio_pct = $&tail_ratio_pct"

* DEMODULATED GM
* Two operating points 1 mV apart, the same step as channel_gm's sweep.
alter vinp dc = 0.5m
alter vinn dc = -0.5m
* Each operating point opens a plot of its own, so the first one's values travel as variables.
op
let vin_up = v(inp) - v(inn)
let out1_up = i(vch1_p) - i(vch1_n)
let out2_up = i(vch2_p) - i(vch2_n)
set vin_up = "$&vin_up"
set out1_up = "$&out1_up"
set out2_up = "$&out2_up"
alter vinp dc = -0.5m
alter vinn dc = 0.5m
op
let vin_down = v(inp) - v(inn)
let out1_down = i(vch1_p) - i(vch1_n)
let out2_down = i(vch2_p) - i(vch2_n)
let gm1 = ($out1_up - out1_down)/($vin_up - vin_down)
let gm2 = ($out2_up - out2_down)/($vin_up - vin_down)
let gm1_us = 1e6*gm1
let gm2_us = 1e6*gm2
let gm_ratio_pct = 100*(gm2/gm1 - 1)
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm_ratio_pct = $&gm_ratio_pct"
alter vinp dc = 0
alter vinn dc = 0

* TAIL HEADROOM AT 1.3 V
* Vds less the saturation voltage of the tail and of the trim unit that code 8 turns on.
alter vcm dc = 1.3
op
let margin1 = @n.xch1.xota.xmnt.nsg13_hv_nmos[vds] - @n.xch1.xota.xmnt.nsg13_hv_nmos[vdss]
let margin2 = @n.xch2.xota.xmnt.nsg13_hv_nmos[vds] - @n.xch2.xota.xmnt.nsg13_hv_nmos[vdss]
let bit_margin1 = @n.xch1.xota.xmnt3.nsg13_hv_nmos[vds] - @n.xch1.xota.xmnt3.nsg13_hv_nmos[vdss]
let bit_margin2 = @n.xch2.xota.xmnt3.nsg13_hv_nmos[vds] - @n.xch2.xota.xmnt3.nsg13_hv_nmos[vdss]
let tail_margin_low_mv = 1e3*min(margin1, margin2)
let bit_margin_low_mv = 1e3*min(bit_margin1, bit_margin2)
echo "tail_margin_low_mv = $&tail_margin_low_mv"
echo "bit_margin_low_mv = $&bit_margin_low_mv"
.endc
.end
