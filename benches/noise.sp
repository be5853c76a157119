Lemfill input noise of the unity-gain buffer, phases frozen
.options method=gear reltol=1e-4
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_frozen.spice

* The figure is an estimate from .noise with the phases held in slot 1, since ngspice has no
* periodic noise analysis. Chopping multiplies the chop_ota's own noise by a square wave, so 10 kHz
* receives the sum over odd k of (2/k pi)^2 times its noise at kF_CH - 10 kHz and kF_CH + 10 kHz.
* White noise comes through unchanged, but flicker whose corner lies near F_CH comes back folded.
* lemfill.noise therefore takes channel 1's chop_ota without its flicker at 10 kHz and adds each
* device's flicker at those points for k = 1, 3 and 5, which the linear sweep below holds, taken
* through the 10 kHz path by the ratio of the device's own channel thermal noise at 10 kHz and at
* that point. Every other device counts whole. The channels take turns on the integrator, so their
* noise adds up in power to that of one channel held on. en_10k_nv is the amplifier's own noise and
* leaves out the 4 nV/rtHz of the 1 kOhm source, which en_10k_with_source_nv includes. The default
* solver stays, because KLU breaks .noise.

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* INPUT AND LOAD
Vcm source 0 dc 1.8 ac 1
Rinp source inp 1k
Cload out vss 20p

* CLOCK, RESET AND TRIM
Rclk vss clk 1k
Rrst dvdd rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

.param input_cm=1.8
.include $ROOT/benches/frozen_start.spice

XDUT avdd dvdd vss inp out out clk rst_n trim3 trim2 trim1 trim0 lemfill

.control
set num_threads=1

* OPERATING POINT
op
let error_uv = 1e6*(v(out) - v(source))
let hold_v = v(xdut.hold_p) - v(xdut.hold_n)
let int_cm = (v(xdut.int_p) + v(xdut.int_n))/2
echo "error_uv = $&error_uv"
echo "hold_v = $&hold_v"
echo "int_cm_v = $&int_cm"

* NOISE
* 10 kHz to 510 kHz in steps of 20 kHz
noise v(out) vcm lin 26 10k 510k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
