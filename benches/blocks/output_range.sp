main amplifier output range, inverting at a gain of -1 through rppd into 20 pF
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Xbias avdd vss ib ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLch1 ib_ch1 ib_ch1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint ib_int ib_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep1 ib_rep1 ib_rep1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* INVERTING STAGE
* inp sits at 1.8 V, so the input common mode stays put while the output swings.
Vcm cm 0 1.8
Rcm cm inp 1k
Vin drive 0 dc 1.8 ac 1
Rsource drive source 1k
XRin source inn vss rppd w=1e-6 l=150e-6 m=1 b=0
XRfeedback inn out vss rppd w=1e-6 l=150e-6 m=1 b=0
XDUT avdd vss inp inn out ib cor_p cor_n main_amp
Cload out 0 20p

* CORRECTION OTA AT ZERO CORRECTION
* Its tails draw from the folding nodes as in the macro.
Vhold hold 0 1.6
Rholdp hold hold_p 1k
Rholdn hold hold_n 1k
XCOR avdd vss hold_p hold_n cor_n cor_p ib_cor cor_ota

.control
set num_threads=1
* Vectors made before the first analysis live in the const plot and survive the later ones.
* The range ends where the in-circuit open-loop gain at 10 mHz, v(out)/(v(inp) - v(inn)),
* falls 6 dB below its value at 1.8 V output.
let gain_mid_db = 0
let out_low_v = -1
let out_high_v = -1
let step = 0.01
let side = 0
let vin = 1.8
let gain_here = 0
let gain_last = 0
let out_here = 0
let out_last = 0
let inside = 1
let edge = vector(2)
let vdd_now = 0
op
let vdd_now = v(avdd)
ac lin 1 10m 10m
let gain_mid_db = db(v(out)/(v(inp)-v(inn)))
echo "gain_mid_db = $&gain_mid_db"

* SWEEP
* Steps the input outward on each side and interpolates the output at the 6 dB point.
while side < 2
  let vin = 1.8
  let gain_last = gain_mid_db
  let out_last = 1.8
  let inside = 1
  let edge[side] = -1
  while inside > 0
    let vin = vin + step*(1 - 2*side)
    alter vin dc = $&vin
    op
    let out_here = v(out)
    ac lin 1 10m 10m
    let gain_here = db(v(out)/(v(inp)-v(inn)))
    if gain_here < gain_mid_db - 6
      let edge[side] = out_last + (out_here - out_last)*(gain_last - gain_mid_db + 6)/(gain_last - gain_here)
      let inside = 0
    end
    let gain_last = gain_here
    let out_last = out_here
    if vin < 0.01 or vin > 3.59
      let inside = 0
    end
  end
  let side = side + 1
end
let out_low_v = edge[0]
let out_high_v = edge[1]
let low_margin_v = out_low_v
let high_margin_v = vdd_now - out_high_v
if out_low_v < 0 or out_high_v < 0
  echo "the gain does not fall 6 dB inside the sweep"
end
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "low_margin_v = $&low_margin_v"
echo "high_margin_v = $&high_margin_v"
.endc
.end
