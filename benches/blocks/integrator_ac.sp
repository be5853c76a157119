integrator open-loop gain, output swing and common-mode loop, loaded by cor_ota
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Vintavdd avdd avdd_int 0
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch1 ib_ch1 ib_ch1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep1 ib_rep1 ib_rep1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* INPUTS
* The chopped OTA drives the inputs with a current, so they see 1 GOhm and a test current.
Vcm cm 0 1.6
Rinp cm in_p 1G
Rinn cm in_n 1G
Iacp 0 in_p dc 0 ac 0.5n
Iacn in_n 0 dc 0 ac 0.5n

* DIFFERENTIAL DC LOOP
* Holds out_p - out_n at vset below 1 uHz and is open at every frequency measured.
Esense sense 0 out_p out_n 1
Vset sense offset dc 0
Rlowpass offset lowpass 1meg
Clowpass lowpass 0 1
Gfbp in_p 0 lowpass 0 1u
Gfbn 0 in_n lowpass 0 1u

XDUT avdd_int vss in_p in_n out_p out_n ib_int integrator

* LOAD
* cor_ota drains into the folding nodes of main_amp, which sit near 2.7 V.
XCOR avdd vss out_p out_n fold_p fold_n ib_cor cor_ota
Vfoldp fold_p 0 2.7
Vfoldn fold_n 0 2.7

* CM LOOP BREAK
* The bench opens RSP and RSN inside the cell before the CM run, so these close the loop at DC and inject above it.
Lbreakp out_p xdut.sense_p 1G
Lbreakn out_n xdut.sense_n 1G
Cinjectp xdut.sense_p inject 1e-18
Cinjectn xdut.sense_n inject 1e-18
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
* Vectors made before the first analysis live in the const plot and survive the later ones.
let int_idd_ua = 0
let int_vout_cm = 0
let int_gain_db = 0
let int_swing_v = 0
let int_cmfb_pm_deg = -1
let int_cmfb_fu_mhz = -1
let step = 0.05
let limit = 1.5
let edge = vector(2)
let side = 0
let sign = 1
let vout = 0
let vs = 0
let inside = 1
let gain_here = 0
let held = 0
op
let int_idd_ua = i(vintavdd)*1e6
let int_vout_cm = (v(out_p)+v(out_n))/2
echo "int_idd_ua = $&int_idd_ua"
echo "int_vout_cm = $&int_vout_cm"

* OPEN-LOOP GAIN
ac lin 1 1 1
let int_gain_db = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
echo "int_gain_db = $&int_gain_db"

* SWING
* Steps the held output outward on each side until the 1 Hz gain leaves the 3 dB band around its centre value.
while side < 2
  let sign = 1 - 2*side
  let vout = 0
  let edge[side] = 0
  let inside = 1
  while inside > 0
    let vout = vout + step
    let vs = sign*vout
    alter vset dc = $&vs
    op
    let held = abs(v(out_p)-v(out_n)-vs)
    ac lin 1 1 1
    let gain_here = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
    if abs(gain_here - int_gain_db) > 3 or held > 0.01 or vout > limit
      let inside = 0
    else
      let edge[side] = vout
    end
  end
  let side = side + 1
end
let int_swing_v = vecmin(edge)
echo "int_swing_v = $&int_swing_v"
alter vset dc = 0

* CM LOOP
alter @n.xdut.xrsp.nr1[m] = 1e-12
alter @n.xdut.xrsn.nr1[m] = 1e-12
alter cinjectp = 1
alter cinjectn = 1
op
ac dec 40 1 1g
let loop = -(v(out_p)+v(out_n))/2/v(inject)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
let crossing = -1
let phase_crossing = 0
meas ac crossing when magnitude=0
meas ac phase_crossing find phase when magnitude=0
if crossing > 0
  let int_cmfb_pm_deg = 180 + phase_crossing
  let int_cmfb_fu_mhz = crossing/1e6
else
  echo "CM loop gain never crosses 0 dB"
end
echo "int_cmfb_pm_deg = $&int_cmfb_pm_deg"
echo "int_cmfb_fu_mhz = $&int_cmfb_fu_mhz"
.endc
.end
