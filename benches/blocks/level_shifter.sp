level shifter skew, delay and current at 400 kHz toggling
.options method=gear reltol=1e-4

* SUPPLIES
* The input buffer has its own dvdd source, so that idd_ua counts the shifter alone.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vbuffer dvdd_buffer 0 {dvdd}
Vvss vss 0 0
Vhalf_avdd half_avdd 0 {vdd/2}
Vhalf_dvdd half_dvdd 0 {dvdd/2}

* INPUT
Vin source 0 PULSE(0 {dvdd} 1.25u 5n 5n 1.245u 2.5u)
Rin source buffer_in 1k
Xbuffer in buffer_in dvdd_buffer vss sg13g2_buf_1

XDUT dvdd avdd vss in out out_b level_shifter

* LOADS
Cout out vss 100f
Cout_b out_b vss 100f

.control
set num_threads=1
tran 1n 12.6u
let half_a = v(half_avdd)[0]
let half_d = v(half_dvdd)[0]

* CROSSINGS
meas tran in_rise when v(in)=$&half_d rise=3
meas tran in_fall when v(in)=$&half_d fall=3
meas tran out_rise when v(out)=$&half_a rise=3
meas tran out_fall when v(out)=$&half_a fall=3
meas tran out_b_rise when v(out_b)=$&half_a rise=3
meas tran out_b_fall when v(out_b)=$&half_a fall=3

let skew_rise = abs(out_rise - out_b_fall)*1e12
let skew_fall = abs(out_fall - out_b_rise)*1e12
let skew_ps = skew_rise
if skew_fall > skew_rise
  let skew_ps = skew_fall
end
let delay_rise = (out_rise - in_rise)*1e9
let delay_fall = (out_fall - in_fall)*1e9
let delay_ns = delay_rise
if delay_fall > delay_rise
  let delay_ns = delay_fall
end
echo "skew_ps = $&skew_ps"
echo "delay_ns = $&delay_ns"

* CURRENT
* Four whole periods, both supplies of the shifter.
meas tran i_avdd avg i(vavdd) from=2.5u to=12.5u
meas tran i_dvdd avg i(vdvdd) from=2.5u to=12.5u
let idd_ua = -(i_avdd + i_dvdd)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
