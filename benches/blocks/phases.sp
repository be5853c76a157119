phase generator under co-simulation with its level shifters
.options method=gear reltol=1e-4
.include $ROOT/spice/phase_gen_cosim.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Vhalf_avdd half_avdd 0 {vdd/2}

* CLOCK AND RESET
* rst_n starts high, since the asynchronous reset acts only on an edge.
Vclk clk_source 0 PULSE(0 {dvdd} 1.25u 5n 5n 1.245u 2.5u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 {dvdd} 0.5u {dvdd} 0.505u 0 3.1u 0 3.105u {dvdd})
Rrst rst_source rst_n 1k

XDUT dvdd vss clk rst_n ch1 ch2 on1 off2 short1 short2 phase_gen

* LEVEL SHIFTERS
Xch1 dvdd avdd vss ch1 ch1_hv ch1_hv_b level_shifter
Xch2 dvdd avdd vss ch2 ch2_hv ch2_hv_b level_shifter
Xon1 dvdd avdd vss on1 on1_hv on1_hv_b level_shifter
* Channel 2 takes its select from the complementary output, as in the macro.
Xoff2 dvdd avdd vss off2 on2_hv_b on2_hv level_shifter
Xshort1 dvdd avdd vss short1 short1_hv short1_hv_b level_shifter
Xshort2 dvdd avdd vss short2 short2_hv short2_hv_b level_shifter

* LOADS
Cch1 ch1_hv vss 100f
Cch1_b ch1_hv_b vss 100f
Cch2 ch2_hv vss 100f
Cch2_b ch2_hv_b vss 100f
Con1 on1_hv vss 100f
Con1_b on1_hv_b vss 100f
Con2 on2_hv vss 100f
Con2_b on2_hv_b vss 100f
Cshort1 short1_hv vss 100f
Cshort1_b short1_hv_b vss 100f
Cshort2 short2_hv vss 100f
Cshort2_b short2_hv_b vss 100f

.control
set num_threads=1
save v(half_avdd) v(ch1_hv) v(ch2_hv) v(on1_hv) v(on2_hv) v(short1_hv) v(short2_hv)
tran 1n 30u
let half_a = v(half_avdd)[0]

* SLOT CHECK
* Reset ends at 3.1 us, so the rising clock edge at 3.75 us opens slot 0. Both selects stay low, holding the
* integrator, until the falling edge at 5.0 us, so the twenty slots sampled mid-slot start at slot 1.
compose ch1_table values 1 1 1 1 0 0 0 0
compose ch2_table values 0 0 1 1 1 1 0 0
compose on1_table values 0 1 1 0 0 1 1 0
compose on2_table values 1 0 0 1 1 0 0 1
compose short1_table values 0 0 0 1 0 0 0 1
compose short2_table values 0 1 0 0 0 1 0 0
let slot_failures = 0
let checked = 0
let k = 1
let slot = 1
while k < 21
  let sample_time = 3.75u + (k + 0.5)*1.25u
  foreach name ch1 ch2 on1 on2 short1 short2
    let level = -1
    meas tran level find v({$name}_hv) at=$&sample_time
    if level < 0
      echo "no sample of $name at $&sample_time"
    else
      let bit = level gt half_a
      let expected = {$name}_table[slot]
      if bit ne expected
        let slot_failures = slot_failures + 1
        echo "$name slot $&slot at $&sample_time: $&bit"
      end
      let checked = checked + 1
    end
  end
  let k = k + 1
  let slot = slot + 1
  if slot eq 8
    let slot = 0
  end
end
let missed = 120 - checked
let slot_failures = slot_failures + missed
echo "slot_failures = $&slot_failures"

* HOLD IN RESET
* Neither channel may drive the integrator in reset, mid-reset at 2.5 us.
let held_on = -1
meas tran held_on max v(on1_hv) from=2.4u to=2.6u
let held_on2 = -1
meas tran held_on2 max v(on2_hv) from=2.4u to=2.6u
let reset_on = (held_on lt 0) + (held_on gt half_a) + (held_on2 lt 0) + (held_on2 gt half_a)
echo "reset_on = $&reset_on"

* HANDOVER SKEW
* The handovers at 7.5 us (channel 2 on) and 10.0 us (channel 1 on), after reset.
meas tran on1_rise when v(on1_hv)=$&half_a rise=1 td=9u
meas tran on2_fall when v(on2_hv)=$&half_a fall=1 td=9u
meas tran on1_fall when v(on1_hv)=$&half_a fall=1 td=6u
meas tran on2_rise when v(on2_hv)=$&half_a rise=1 td=6u
let skew_rise = abs(on1_rise - on2_fall)*1e12
let skew_fall = abs(on1_fall - on2_rise)*1e12
let select_skew_ps = skew_rise
if skew_fall > skew_rise
  let select_skew_ps = skew_fall
end
echo "select_skew_ps = $&select_skew_ps"
.endc
.end
