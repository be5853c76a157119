Lemfill input noise of the unity-gain buffer, phases frozen
.options method=gear reltol=1e-4
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_frozen.spice

* The figure is an estimate from .noise with the phases held in slot 1, since ngspice has no
* periodic noise analysis. Chopping moves the chop_ota's flicker noise to F_CH, so
* lemfill.noise takes channel 1's chop_ota at its white level, the sum of each device's sources
* other than flicker at 10 kHz, through the path that .noise finds there; every other device
* counts whole. The channels take turns on the integrator, so their white noise adds up in power
* to that of one channel held on. en_10k_nv is the amplifier's own noise and leaves out the
* 4 nV/rtHz of the 1 kOhm source, which en_10k_with_source_nv includes. The default solver
* stays, because KLU breaks .noise.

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
noise v(out) vcm dec 1 1k 100k 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
