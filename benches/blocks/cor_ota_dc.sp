cor_ota transconductance and the offset correction it gives the main amplifier
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vcoravdd avdd avdd_cor 0
Xbias avdd vss ib ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLch1 ib_ch1 ib_ch1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep1 ib_rep1 ib_rep1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* INPUTS
* Differential drive around the integrator's output common mode, through 1 kOhm a side.
Vcm cm 0 1.6
Vdiff diff 0 0
Ep drive_p cm diff 0 0.5
En drive_n cm diff 0 -0.5
Rinp drive_p in_p 1k
Rinn drive_n in_n 1k

XDUT avdd_cor vss in_p in_n drain_p drain_n ib_cor cor_ota

* MAIN AMPLIFIER AS A UNITY-GAIN BUFFER
Vcorp cor_p drain_p 0
Vcorn cor_n drain_n 0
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
let failed = 0

* OPERATING POINT
* At zero input the degeneration carries no current, so each drain takes its own tail.
op
let cor_tail_p_ua = i(vcorp)*1e6
let cor_tail_n_ua = i(vcorn)*1e6
let cor_avdd_ua = i(vcoravdd)*1e6
let cor_idd_ua = cor_avdd_ua + cor_tail_p_ua + cor_tail_n_ua
let buffer_out_v = v(out)
echo "cor_tail_p_ua = $&cor_tail_p_ua"
echo "cor_tail_n_ua = $&cor_tail_n_ua"
echo "cor_avdd_ua = $&cor_avdd_ua"
echo "cor_idd_ua = $&cor_idd_ua"
echo "buffer_out_v = $&buffer_out_v"

* TRANSFER
dc vdiff -0.4 0.4 0.01
let idiff = i(vcorp) - i(vcorn)
let gm = deriv(idiff)
let vos_mv = (v(out) - v(inp))*1000
let gm_centre = -1
let gm_pos = -1
let gm_neg = -1
let vos_centre = -1e3
let vos_pos = -1e3
let vos_neg = -1e3
meas dc gm_centre find gm at=0
meas dc gm_pos find gm at=0.3
meas dc gm_neg find gm at=-0.3
meas dc vos_centre find vos_mv at=0
meas dc vos_pos find vos_mv at=0.33
meas dc vos_neg find vos_mv at=-0.33
if gm_centre < 0 or gm_pos < 0 or gm_neg < 0 or vos_centre < -900 or vos_pos < -900 or vos_neg < -900
  echo "a transfer measure failed"
  let failed = 1
end

* CROSSOVER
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
end
echo "gm_cor_us = $&gm_cor_us"
echo "gm_cor_ratio_pos = $&gm_cor_ratio_pos"
echo "gm_cor_ratio_neg = $&gm_cor_ratio_neg"
echo "vos_shift_pos_mv = $&vos_shift_pos_mv"
echo "vos_shift_neg_mv = $&vos_shift_neg_mv"
echo "fx_khz = $&fx_khz"
.endc
.end
