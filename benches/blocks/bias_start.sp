bias start-up from a 1 us supply ramp
.options method=gear reltol=1e-4

* SUPPLY
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vvss vss 0 0

XDUT avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias

* LOADS
* Each load is the diode-connected NMOS that takes ib in main_amp, so every output sources its current.
Vmain ib_main load_main 0
Vch1 ib_ch1 load_ch1 0
Vch2 ib_ch2 load_ch2 0
Vint ib_int load_int 0
Vcor ib_cor load_cor 0
Vrep1 ib_rep1 load_rep1 0
Vrep2 ib_rep2 load_rep2 0
XLmain load_main load_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch1 load_ch1 load_ch1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 load_ch2 load_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLint load_int load_int vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLcor load_cor load_cor vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep1 load_rep1 load_rep1 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 load_rep2 load_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

.control
set num_threads=1
tran 10n 40u
let t90 = 0.9u
let tlast = t90
foreach name main ch1 ch2 int cor rep1 rep2
  let current = i(v$name)
  meas tran final_$name avg current from=35u to=40u
  let deviation = abs(current/final_$name - 1)
  let late = (deviation gt 0.02) * time
  let tout = vecmax(late)
  if tout > tlast
    let tlast = tout
  end
  let ua_$name = final_$name*1e6
end
echo "i_main_ua = $&ua_main"
echo "i_ch1_ua = $&ua_ch1"
echo "i_ch2_ua = $&ua_ch2"
echo "i_int_ua = $&ua_int"
echo "i_cor_ua = $&ua_cor"
echo "i_rep1_ua = $&ua_rep1"
echo "i_rep2_ua = $&ua_rep2"
let t_start = (tlast - t90)*1e6
echo "t_start_us = $&t_start"
meas tran idd avg i(vavdd) from=35u to=40u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
