Bias start-up from a 1 ms supply ramp and from a forced zero-current state
.options method=gear reltol=1e-4

* 1 MS RAMP
Vramp avdd_ramp 0 PWL(0 0 1m {vdd})
Vvss vss 0 0
XRAMP avdd_ramp vss ramp_main ramp_ch1 ramp_ch2 ramp_int ramp_cor ramp_rep1 ramp_rep2 bias

* FORCED ZERO-CURRENT STATE
* A PMOS holds vbp at avdd and an NMOS holds vbn at vss until 2 us. Their gates then turn them off in 5 ns,
* which couples both nodes further towards zero current and leaves the start-up branch to start the loop.
Vfull avdd_full 0 {vdd}
XZERO avdd_full vss zero_main zero_ch1 zero_ch2 zero_int zero_cor zero_rep1 zero_rep2 bias
XHOLDP xzero.vbp hold_p avdd_full avdd_full sg13_hv_pmos w=20e-6 l=0.45e-6 ng=2 m=1
XHOLDN xzero.vbn hold_n vss vss sg13_hv_nmos w=2e-6 l=0.45e-6 ng=1 m=1
Vhold_p hold_p 0 PWL(0 0 2u 0 2.005u {vdd})
Vhold_n hold_n 0 PWL(0 {vdd} 2u {vdd} 2.005u 0)

* LOADS
* Each output sources into the ib diode of the block that it feeds, through a 0 V ammeter.
Vramp_main ramp_main load_ramp_main 0
Vramp_ch1 ramp_ch1 load_ramp_ch1 0
Vramp_ch2 ramp_ch2 load_ramp_ch2 0
Vramp_int ramp_int load_ramp_int 0
Vramp_cor ramp_cor load_ramp_cor 0
Vramp_rep1 ramp_rep1 load_ramp_rep1 0
Vramp_rep2 ramp_rep2 load_ramp_rep2 0
XLramp_main load_ramp_main load_ramp_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLramp_ch1 load_ramp_ch1 load_ramp_ch1 vss vss sg13_hv_nmos w=50e-6 l=2e-6 ng=100 m=1
XLramp_ch2 load_ramp_ch2 load_ramp_ch2 vss vss sg13_hv_nmos w=50e-6 l=2e-6 ng=100 m=1
XLramp_int load_ramp_int load_ramp_int vss vss sg13_hv_nmos w=16e-6 l=2e-6 ng=4 m=1
XLramp_cor load_ramp_cor load_ramp_cor vss vss sg13_hv_nmos w=16e-6 l=2e-6 ng=4 m=1
XLramp_rep1 load_ramp_rep1 load_ramp_rep1 vss vss sg13_hv_nmos w=10e-6 l=2e-6 ng=4 m=1
XLramp_rep2 load_ramp_rep2 load_ramp_rep2 vss vss sg13_hv_nmos w=10e-6 l=2e-6 ng=4 m=1
Vzero_main zero_main load_zero_main 0
Vzero_ch1 zero_ch1 load_zero_ch1 0
Vzero_ch2 zero_ch2 load_zero_ch2 0
Vzero_int zero_int load_zero_int 0
Vzero_cor zero_cor load_zero_cor 0
Vzero_rep1 zero_rep1 load_zero_rep1 0
Vzero_rep2 zero_rep2 load_zero_rep2 0
XLzero_main load_zero_main load_zero_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLzero_ch1 load_zero_ch1 load_zero_ch1 vss vss sg13_hv_nmos w=50e-6 l=2e-6 ng=100 m=1
XLzero_ch2 load_zero_ch2 load_zero_ch2 vss vss sg13_hv_nmos w=50e-6 l=2e-6 ng=100 m=1
XLzero_int load_zero_int load_zero_int vss vss sg13_hv_nmos w=16e-6 l=2e-6 ng=4 m=1
XLzero_cor load_zero_cor load_zero_cor vss vss sg13_hv_nmos w=16e-6 l=2e-6 ng=4 m=1
XLzero_rep1 load_zero_rep1 load_zero_rep1 vss vss sg13_hv_nmos w=10e-6 l=2e-6 ng=4 m=1
XLzero_rep2 load_zero_rep2 load_zero_rep2 vss vss sg13_hv_nmos w=10e-6 l=2e-6 ng=4 m=1

.control
set num_threads=1
save v(avdd_ramp)
save i(vramp_main) i(vramp_ch1) i(vramp_ch2) i(vramp_int) i(vramp_cor) i(vramp_rep1) i(vramp_rep2)
save i(vzero_main) i(vzero_ch1) i(vzero_ch2) i(vzero_int) i(vzero_cor) i(vzero_rep1) i(vzero_rep2)
tran 100n 1.04m
rusage tranpoints accept rejected traniter trantime

* START-UP
* Final values are means over the last 20 us. An output that ends below 1 uA never started,
* and its start then counts as the whole run.
let run_end = 1.04m
let release = 2u
let full = -1
let t90 = -1
meas tran full find v(avdd_ramp) at=1.03m
let level = 0.9*full
meas tran t90 when v(avdd_ramp)=$&level rise=1
if t90 < 0
  echo "powerup: the ramp never reached 90 %"
  quit 1
end
let settled_ramp = t90
let settled_zero = release
foreach name main ch1 ch2 int cor rep1 rep2
  let final_ramp = -1
  let final_zero = -1
  meas tran final_ramp avg i(vramp_$name) from=1.02m to=1.04m
  meas tran final_zero avg i(vzero_$name) from=1.02m to=1.04m
  if final_ramp < 1u
    let settled_ramp = run_end
  else
    let late = (abs(i(vramp_$name)/final_ramp - 1) gt 0.02)*time
    if vecmax(late) > settled_ramp
      let settled_ramp = vecmax(late)
    end
  end
  if final_zero < 1u
    let settled_zero = run_end
  else
    let late = (abs(i(vzero_$name)/final_zero - 1) gt 0.02)*time
    if vecmax(late) > settled_zero
      let settled_zero = vecmax(late)
    end
  end
end
let t_ramp_us = (settled_ramp - t90)*1e6
let t_zero_us = (settled_zero - release)*1e6
echo "t_ramp_us = $&t_ramp_us"
echo "t_zero_us = $&t_zero_us"
.endc
.end
