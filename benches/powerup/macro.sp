Lemfill power-up from a 1 us ramp of both supplies, clock running
* rshunt gives every node 1 TOhm to ground. Without it, a macro whose bias had not started stopped with
* "timestep too small" at inp as dvdd passed 0.6 V, since the unbiased OTAs leave nodes floating.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_cosim.spice

* SUPPLIES
Vavdd avdd 0 PWL(0 0 1u {vdd})
Vdvdd dvdd 0 PWL(0 0 1u {dvdd})
Vvss vss 0 0

* STEP PACING
* Breakpoints every 2 ns up to 2 us hold the step short through the ramp and the reset, where the level
* shifters switch at a low supply. Without them the intact macro stopped at ff_hot with "timestep too small".
Vpace pace 0 PULSE(0 1 0 2n 2n 2n 8n 250)
Rpace pace 0 1k

* INPUT AND LOAD
* The input comes up with the supply, so that it never forward-biases the input switches' wells.
Vcm source 0 PWL(0 0 1u 1.8)
Rinp source inp 1k
Cload out vss 20p

* CLOCK, RESET AND TRIM
* rst_n rises with dvdd and falls after the ramp, because the asynchronous reset acts only on an edge.
Vclk clk_source 0 PULSE(0 {dvdd} 0 5n 5n 1.245u 2.5u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 1u {dvdd} 1.1u {dvdd} 1.105u 0 1.5u 0 1.505u {dvdd})
Rrst rst_source rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

XDUT avdd dvdd vss inp out out clk rst_n trim3 trim2 trim1 trim0 lemfill

.control
set num_threads=1
* As in the buffer run, xtrtol puts back ngspice's default trtol, which XSPICE devices lower to 1.
set xtrtol=7
save v(avdd) v(xdut.ch1) i(vavdd) i(vdvdd)
save @n.xdut.xbias.xmo1.nsg13_hv_pmos[ids] @n.xdut.xbias.xmo2.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xmo3.nsg13_hv_pmos[ids] @n.xdut.xbias.xmo4.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xmo5.nsg13_hv_pmos[ids] @n.xdut.xbias.xmo6.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xmo7.nsg13_hv_pmos[ids]
* The run ends just after the ch1 rise at 42.5 us, so the figures are means over two whole periods from 22.5 us.
tran 10n 43u 0 100n
rusage tranpoints accept rejected traniter trantime

* WHOLE CHOPPING PERIODS AFTER START-UP
* A failed meas keeps its old value, so each starts from a value that the checks below reject.
let run_end = 43u
let full = -1
let t90 = -1
let t_first = -1
let t_last = -1
meas tran full find v(avdd) at=42u
let level = 0.9*full
let threshold = 0.5*full
meas tran t90 when v(avdd)=$&level rise=1
meas tran t_first when v(xdut.ch1)=$&threshold rise=1 td=20u
meas tran t_last when v(xdut.ch1)=$&threshold rise=last
let periods = (t_last - t_first)/10u
if t90 < 0 or t_first < 20u or periods < 0.99
  echo "powerup: no whole chopping period after 20 us"
  quit 1
end

* SUPPLY CURRENT
let supply = -(i(vavdd) + i(vdvdd))
let idd = 0
meas tran idd avg supply from=$&t_first to=$&t_last
let idd_ma = idd*1e3
echo "idd_ma = $&idd_ma"

* BIAS OUTPUTS
* Each output's current is the drain current of its mirror device, which the kit's model reports.
let i_main = abs(@n.xdut.xbias.xmo1.nsg13_hv_pmos[ids])
let i_ch1 = abs(@n.xdut.xbias.xmo2.nsg13_hv_pmos[ids])
let i_ch2 = abs(@n.xdut.xbias.xmo3.nsg13_hv_pmos[ids])
let i_int = abs(@n.xdut.xbias.xmo4.nsg13_hv_pmos[ids])
let i_cor = abs(@n.xdut.xbias.xmo5.nsg13_hv_pmos[ids])
let i_rep1 = abs(@n.xdut.xbias.xmo6.nsg13_hv_pmos[ids])
let i_rep2 = abs(@n.xdut.xbias.xmo7.nsg13_hv_pmos[ids])

* START-UP
* An output that ends below 1 uA never started, and the start then counts as the whole run.
let t_settled = t90
foreach name main ch1 ch2 int cor rep1 rep2
  let final_$name = -1
  meas tran final_$name avg i_$name from=$&t_first to=$&t_last
  if final_$name < 1u
    let t_settled = run_end
  else
    let deviation = abs(i_$name/final_$name - 1)
    let late = (deviation gt 0.02)*time
    if vecmax(late) > t_settled
      let t_settled = vecmax(late)
    end
  end
end
let i_main_ua = final_main*1e6
let i_ch1_ua = final_ch1*1e6
let i_ch2_ua = final_ch2*1e6
let i_int_ua = final_int*1e6
let i_cor_ua = final_cor*1e6
let i_rep1_ua = final_rep1*1e6
let i_rep2_ua = final_rep2*1e6
echo "i_main_ua = $&i_main_ua"
echo "i_ch1_ua = $&i_ch1_ua"
echo "i_ch2_ua = $&i_ch2_ua"
echo "i_int_ua = $&i_int_ua"
echo "i_cor_ua = $&i_cor_ua"
echo "i_rep1_ua = $&i_rep1_ua"
echo "i_rep2_ua = $&i_rep2_ua"
let t_macro_us = (t_settled - t90)*1e6
echo "t_macro_us = $&t_macro_us"
.endc
.end
