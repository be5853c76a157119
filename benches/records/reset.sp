Lemfill unity-gain buffer recovering from a 300 us reset with channel 2's input pair skewed
.options method=gear reltol=1e-4 klu
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_cosim.spice

* In reset ch1, ch2 and sel are low, so channel 2 drives the integrator with its choppers static and
* the loop follows that OTA's own offset. The skew stands for a 3 sigma offset of channel 2.
.param channel2_skew=10m
.param reset_end=300u

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* INPUT AND LOAD
Vcm source 0 1.8
Rinp source inp 1k
Cload out vss 20p

* CLOCK, RESET AND TRIM
* rst_n starts high and falls after time 0, because the asynchronous reset acts only on an edge.
Vclk clk_source 0 PULSE(0 {dvdd} 1.25u 5n 5n 1.245u 2.5u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 {dvdd} 0.1u {dvdd} 0.105u 0 {reset_end} 0 {reset_end+5n} {dvdd})
Rrst rst_source rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

XDUT avdd dvdd vss inp out out clk rst_n trim3 trim2 trim1 trim0 lemfill

* START
* The integrator's outputs and inputs are held at their common modes through the operating point.
.ic v(xdut.hold_p)=1.6 v(xdut.hold_n)=1.6 v(xdut.int_p)=1.6 v(xdut.int_n)=1.6
.csparam channel2_skew={channel2_skew}
.csparam reset_end={reset_end}

.control
set num_threads=1
set xtrtol=7
save v(out) v(source) v(xdut.ch1) v(xdut.hold_p) v(xdut.hold_n)

* SKEW
* An alter of a device that does not exist only prints an error, so the skew is read back and the
* transient runs only where it holds, which leaves no waveform for the script otherwise. The skewed
* device is addressed by its schematic path, so the record runs with --schematic.
alter @n.xdut.xchannel2.xota.xmip.nsg13_hv_nmos[delvto]=$&channel2_skew
let skew_applied = 0
let skew_applied = abs(@n.xdut.xchannel2.xota.xmip.nsg13_hv_nmos[delvto] - channel2_skew) lt 1e-9
if skew_applied
  let stop = reset_end + 300e-6
  tran 10n $&stop 0 100n
  rusage tranpoints accept rejected traniter trantime
  let error = v(out) - v(source)
  let held = v(xdut.hold_p) - v(xdut.hold_n)
  wrdata buffer.txt error v(xdut.ch1) held
else
  echo "channel 2 skew not applied"
end
.endc
.end
