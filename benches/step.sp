Lemfill unity-gain buffer small step into 20 pF, chopper frozen
.options method=gear reltol=1e-4 klu
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_frozen.spice

* The phases are held in slot 1, so the step shows the buffer's own loop without chopping ripple.
* The offset loop holds its operating point, since it is far slower than the step.

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* INPUT AND LOAD
* 20 mV up at 0.5 us and down at 2.25 us, 5 ns edges through the 1 kOhm source
.param input_cm=1.8
.param step=20m
Vstep source 0 PWL(0 {input_cm} 0.5u {input_cm} 0.505u {input_cm+step} 2.25u {input_cm+step} 2.255u {input_cm})
Rinp source inp 1k
Cload out vss 20p

* CLOCK, RESET AND TRIM
Rclk vss clk 1k
Rrst dvdd rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

.include $ROOT/benches/frozen_start.spice

XDUT avdd dvdd vss inp out out clk rst_n trim3 trim2 trim1 trim0 lemfill

.control
set num_threads=1
save v(out) v(source)
tran 1n 4u
wrdata step.txt v(out) v(source)
.endc
.end
