Lemfill common-mode feedback loops of the chopped OTAs and the integrator, phases frozen
.options method=gear reltol=1e-4 klu
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_frozen.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* INPUT AND LOAD
Vcm source 0 1.8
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

* LOOP PROBES
* Each loop is cut at its sense node by two current injections, one into the sense node and one
* into the CMFB gate. The loop gain is minus the product of the two transfers, with every other
* loop closed. Channel 1 drives the integrator and channel 2 its replica in the frozen slot.
* Both the chopped OTA and the integrator sense each output with its own pair, so the two
* sensed nodes take the same current. On the
* integrator_ac block bench at tt this method gave 65.6 deg at 4.82 MHz, and opening the sense
* resistors there gave 65.4 deg at 4.85 MHz.
Isense_ota_p 0 xdut.xchannel1.ota_p dc 0 ac 0
Isense_ota_n 0 xdut.xchannel1.ota_n dc 0 ac 0
Igate_ota 0 xdut.xchannel1.ota_cmfb dc 0 ac 0
Isense_replica_p 0 xdut.xchannel2.ota_p dc 0 ac 0
Isense_replica_n 0 xdut.xchannel2.ota_n dc 0 ac 0
Igate_replica 0 xdut.xchannel2.ota_cmfb dc 0 ac 0
Isense_int_p 0 xdut.xintegrator.sense_p dc 0 ac 0
Isense_int_n 0 xdut.xintegrator.sense_n dc 0 ac 0
Igate_int 0 xdut.xintegrator.vcmfb dc 0 ac 0

.control
set num_threads=1
* A vector made before the first analysis lives in the const plot and outlasts the ac plots.
let margins = vector(3)

* OPERATING POINT
op
let error_uv = 1e6*(v(out) - v(source))
let ota_cm_v = (v(xdut.int_p) + v(xdut.int_n))/2
let replica_cm_v = (v(xdut.xchannel2.ota_p) + v(xdut.xchannel2.ota_n))/2
let int_cm_v = (v(xdut.hold_p) + v(xdut.hold_n))/2
echo "error_uv = $&error_uv"
echo "ota_cm_v = $&ota_cm_v"
echo "replica_cm_v = $&replica_cm_v"
echo "int_cm_v = $&int_cm_v"

* CHANNEL 1 INTO THE INTEGRATOR
alter @isense_ota_p[acmag] = 0.5
alter @isense_ota_n[acmag] = 0.5
ac dec 40 1 1g
let forward = v(xdut.xchannel1.ota_cmfb)/((v(xdut.xchannel1.ota_p)+v(xdut.xchannel1.ota_n))/2)
set forward_plot = $curplot
alter @isense_ota_p[acmag] = 0
alter @isense_ota_n[acmag] = 0
alter @igate_ota[acmag] = 1
ac dec 40 1 1g
let loop = -{$forward_plot}.forward*((v(xdut.xchannel1.ota_p)+v(xdut.xchannel1.ota_n))/2)/v(xdut.xchannel1.ota_cmfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ota_dc_db find loop_db at=1
meas ac ota_ugf when loop_db=0
meas ac ota_phase find loop_deg when loop_db=0
let ota_ugf_mhz = ota_ugf/1e6
let ota_pm_deg = 180 + ota_phase
echo "ota_ugf_mhz = $&ota_ugf_mhz"
echo "ota_pm_deg = $&ota_pm_deg"
let margins[0] = ota_pm_deg
alter @igate_ota[acmag] = 0

* CHANNEL 2 INTO ITS REPLICA
alter @isense_replica_p[acmag] = 0.5
alter @isense_replica_n[acmag] = 0.5
ac dec 40 1 1g
let forward = v(xdut.xchannel2.ota_cmfb)/((v(xdut.xchannel2.ota_p)+v(xdut.xchannel2.ota_n))/2)
set forward_plot = $curplot
alter @isense_replica_p[acmag] = 0
alter @isense_replica_n[acmag] = 0
alter @igate_replica[acmag] = 1
ac dec 40 1 1g
let loop = -{$forward_plot}.forward*((v(xdut.xchannel2.ota_p)+v(xdut.xchannel2.ota_n))/2)/v(xdut.xchannel2.ota_cmfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac replica_dc_db find loop_db at=1
meas ac replica_ugf when loop_db=0
meas ac replica_phase find loop_deg when loop_db=0
let replica_ugf_mhz = replica_ugf/1e6
let replica_pm_deg = 180 + replica_phase
echo "replica_ugf_mhz = $&replica_ugf_mhz"
echo "replica_pm_deg = $&replica_pm_deg"
let margins[1] = replica_pm_deg
alter @igate_replica[acmag] = 0

* INTEGRATOR
alter @isense_int_p[acmag] = 1
alter @isense_int_n[acmag] = 1
ac dec 40 1 1g
let forward = 2*v(xdut.xintegrator.vcmfb)/(v(xdut.xintegrator.sense_p) + v(xdut.xintegrator.sense_n))
set forward_plot = $curplot
alter @isense_int_p[acmag] = 0
alter @isense_int_n[acmag] = 0
alter @igate_int[acmag] = 1
ac dec 40 1 1g
let loop = -{$forward_plot}.forward*(v(xdut.xintegrator.sense_p) + v(xdut.xintegrator.sense_n))/2/v(xdut.xintegrator.vcmfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac int_dc_db find loop_db at=1
meas ac int_ugf when loop_db=0
meas ac int_phase find loop_deg when loop_db=0
let int_ugf_mhz = int_ugf/1e6
let int_pm_deg = 180 + int_phase
echo "int_ugf_mhz = $&int_ugf_mhz"
echo "int_pm_deg = $&int_pm_deg"
let margins[2] = int_pm_deg

* WORST LOOP
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
.endc
.end
