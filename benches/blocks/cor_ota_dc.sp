cor_ota driven by the integrator, its tails' headroom and the offset correction it gives the main amplifier
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vcoravdd avdd avdd_cor 0
Xbias avdd vss ib ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLch1 ib_ch1 ib_ch1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep1 ib_rep1 ib_rep1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* INTEGRATOR
* The chopped OTAs drive its inputs with a current, so they see 1 GOhm to the OTAs' common mode.
* A slow bench loop holds out_p - out_n at vset, as the offset loop does in the macro, and leaves
* the output common mode to the integrator's own CMFB.
Vcm cm 0 1.6
Rinp cm in_p 1G
Rinn cm in_n 1G
Esense sense 0 hold_p hold_n 1
Vset sense offset dc 0
Rlowpass offset lowpass 1meg
Clowpass lowpass 0 1
Gfbp in_p 0 lowpass 0 1u
Gfbn 0 in_n lowpass 0 1u
XINT avdd vss in_p in_n hold_p hold_n ib_int integrator

* CORRECTION OTA
* Wired as in the macro: out_p draws from cor_n.
XDUT avdd_cor vss hold_p hold_n drain_p drain_n ib_cor cor_ota
Vcorp cor_n drain_p 0
Vcorn cor_p drain_n 0

* MAIN AMPLIFIER AS A UNITY-GAIN BUFFER
Vref ref 0 1.8
Rref ref inp 1k
Vtie out inn 0
XMAIN avdd vss inp inn out ib cor_p cor_n main_amp
Cload out 0 20p

.control
set num_threads=1
* Vectors made before the first analysis live in the const plot and survive the later ones.
let gm_cor_us = -1
let gm_cor_ratio_pos = -1
let gm_cor_ratio_neg = -1
let vos_shift_pos_mv = 0
let vos_shift_neg_mv = 0
let fx_khz = -1
let tail_p_margin_v = -1
let tail_n_margin_v = -1
let failed = 0

* OPERATING POINT
* At zero input the degeneration carries no current, so each drain takes its own tail.
op
let cor_tail_p_ua = i(vcorp)*1e6
let cor_tail_n_ua = i(vcorn)*1e6
let cor_avdd_ua = i(vcoravdd)*1e6
let cor_idd_ua = cor_avdd_ua + cor_tail_p_ua + cor_tail_n_ua
let cor_input_cm_v = (v(hold_p) + v(hold_n))/2
let buffer_out_v = v(out)
echo "cor_input_cm_v = $&cor_input_cm_v"
echo "cor_tail_p_ua = $&cor_tail_p_ua"
echo "cor_tail_n_ua = $&cor_tail_n_ua"
echo "cor_avdd_ua = $&cor_avdd_ua"
echo "cor_idd_ua = $&cor_idd_ua"
echo "buffer_out_v = $&buffer_out_v"

* TRANSFER
* The tail margin is Vds less the model's own saturation voltage (PSP's vsat output).
save all @n.xdut.xmntp.nsg13_hv_nmos[vsat] @n.xdut.xmntn.nsg13_hv_nmos[vsat]
dc vset -0.5 0.5 0.005
let hold_deviation = vecmax(abs(v(hold_p) - v(hold_n) - v(sense) + v(offset)))
let vd = v(hold_p) - v(hold_n)
let idiff = i(vcorp) - i(vcorn)
let gm = deriv(idiff)/deriv(vd)
let vos_mv = (v(out) - v(inp))*1000
let margin_p = @n.xdut.xmntp.nsg13_hv_nmos[vsat]
let margin_n = @n.xdut.xmntn.nsg13_hv_nmos[vsat]
let gm_centre = -1
let gm_pos = -1
let gm_neg = -1
let vos_centre = -1e3
let vos_pos = -1e3
let vos_neg = -1e3
meas dc gm_centre find gm when vd=0
meas dc gm_pos find gm when vd=0.3
meas dc gm_neg find gm when vd=-0.3
meas dc vos_centre find vos_mv when vd=0
meas dc vos_pos find vos_mv when vd=0.33
meas dc vos_neg find vos_mv when vd=-0.33
if gm_centre < 0 or gm_pos < 0 or gm_neg < 0 or vos_centre < -900 or vos_pos < -900 or vos_neg < -900
  echo "a transfer measure failed"
  let failed = 1
end

* CORRECTION RANGE
* The integrator output difference that shifts the buffer's offset by +5 mV and by -5 mV.
let shift_mv = vos_mv - vos_centre
let vd_plus5 = -1e3
let vd_minus5 = -1e3
meas dc vd_plus5 find vd when shift_mv=5
meas dc vd_minus5 find vd when shift_mv=-5
if vd_plus5 < -900 or vd_minus5 < -900
  echo "the correction does not reach 5 mV in both directions"
  let failed = 1
end

* GM, CROSSOVER AND TAIL MARGIN
* gm_cor/gm1 is the offset shift over the differential input, taken across the whole +-0.33 V.
if failed < 1
  let gm_cor_us = gm_centre*1e6
  let gm_cor_ratio_pos = gm_pos/gm_centre
  let gm_cor_ratio_neg = gm_neg/gm_centre
  let vos_shift_pos_mv = vos_pos - vos_centre
  let vos_shift_neg_mv = vos_neg - vos_centre
  let ratio = abs(vos_shift_pos_mv - vos_shift_neg_mv)/1000/0.66
  let fx_khz = 100e-6*ratio/(2*pi*40e-12)/1000
  let gm1_ms = gm_cor_us/ratio/1000
  echo "gm1_ms = $&gm1_ms"
  let low = vd_plus5
  let high = vd_minus5
  if low > high
    let low = vd_minus5
    let high = vd_plus5
  end
  let tail_p_margin_plus5 = -1
  let tail_p_margin_minus5 = -1
  let tail_n_margin_plus5 = -1
  let tail_n_margin_minus5 = -1
  meas dc tail_p_margin_plus5 find margin_p when shift_mv=5
  meas dc tail_p_margin_minus5 find margin_p when shift_mv=-5
  meas dc tail_n_margin_plus5 find margin_n when shift_mv=5
  meas dc tail_n_margin_minus5 find margin_n when shift_mv=-5
  let tail_margin_centre = -1
  meas dc tail_margin_centre find margin_p when vd=0
  * worst over the sweep points inside the range and its two ends
  let inside = vd ge low and vd le high
  let tail_p_margin_v = vecmin(margin_p + 10*(1 - inside))
  let tail_n_margin_v = vecmin(margin_n + 10*(1 - inside))
  let tail_p_margin_v = min(tail_p_margin_v, min(tail_p_margin_plus5, tail_p_margin_minus5))
  let tail_n_margin_v = min(tail_n_margin_v, min(tail_n_margin_plus5, tail_n_margin_minus5))
  echo "tail_margin_centre_v = $&tail_margin_centre"
  echo "vd_plus5_v = $&vd_plus5"
  echo "vd_minus5_v = $&vd_minus5"
  echo "tail_p_margin_plus5_v = $&tail_p_margin_plus5"
  echo "tail_p_margin_minus5_v = $&tail_p_margin_minus5"
  echo "tail_n_margin_plus5_v = $&tail_n_margin_plus5"
  echo "tail_n_margin_minus5_v = $&tail_n_margin_minus5"
end
echo "hold_deviation_v = $&hold_deviation"
echo "gm_cor_us = $&gm_cor_us"
echo "gm_cor_ratio_pos = $&gm_cor_ratio_pos"
echo "gm_cor_ratio_neg = $&gm_cor_ratio_neg"
echo "vos_shift_pos_mv = $&vos_shift_pos_mv"
echo "vos_shift_neg_mv = $&vos_shift_neg_mv"
echo "fx_khz = $&fx_khz"
echo "tail_p_margin_v = $&tail_p_margin_v"
echo "tail_n_margin_v = $&tail_n_margin_v"
.endc
.end
