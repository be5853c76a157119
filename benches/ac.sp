Lemfill open-loop response, supply rejection and offset-loop crossover, chopper frozen
.options method=gear reltol=1e-4 klu rshunt=1e14
.include $ROOT/spice/lemfill.spice
.include $ROOT/spice/phase_gen_frozen.spice

* SUPPLIES
Vavdd avdd 0 dc {vdd} ac 0
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* INPUT AND LOAD
.param input_cm=1.8
Vcm source 0 {input_cm}
Rinp source inp 1k
Cload out vss 20p

* LOOP BREAK
* Closed at DC, so the offset loop finds its own operating point, and open from 1 mHz up. With
* some 250 dB of loop gain the default solver's composite sweep jumped by up to 100 dB between
* points, and a smaller L C left the loop closed through the break below 10 mHz, so the deck uses KLU.
Lbreak out inn 1e15
Cbreak inn drive 1e6
Vdrive drive 0 dc 0 ac 1

* CLOCK, RESET AND TRIM
Rclk vss clk 1k
Rrst dvdd rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

.include $ROOT/benches/frozen_start.spice

XDUT avdd dvdd vss inp inn out clk rst_n trim3 trim2 trim1 trim0 lemfill

* STABILIZATION PATH SHORT
* Grounds the integrator outputs for the main-path run only.
Cshort_p xdut.hold_p vss 1e-18
Cshort_n xdut.hold_n vss 1e-18

.control
set num_threads=1

* COMPOSITE LOOP
ac dec 20 1m 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
set composite = $curplot
meas ac gain_db find loop_db at=1m
meas ac ugb when loop_db=0
meas ac phase_ugb find loop_deg when loop_db=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"

* PAST THE CROSSOVER
* The gain margin and any resonance of main_amp's local loops need 200 points a decade.
ac dec 200 1meg 1g
let loop_hf = -v(out)/v(inn)
wrdata loop.txt loop_hf
setplot $composite

* MAIN PATH ALONE
alter cshort_p = 1
alter cshort_n = 1
ac dec 20 1m 100meg
let main_loop = -v(out)/v(inn)
let main_db = db(main_loop)
meas ac main_gain_db find main_db at=1m
echo "main_gain_db = $&main_gain_db"

* STABILIZATION OVER MAIN
* The composite loop is the main loop times one plus the stabilization path over the main path.
let ratio = {$composite}.loop/main_loop - 1
let ratio_db = db(ratio)
meas ac stab_over_main_db find ratio_db at=1m
meas ac crossover when ratio_db=0
let fx_khz = crossover/1e3
echo "stab_over_main_db = $&stab_over_main_db"
echo "fx_khz = $&fx_khz"

* SUPPLY REJECTION
* With the loop open, the output from avdd over the loop gain is the input-referred supply error.
alter cshort_p = 1e-18
alter cshort_n = 1e-18
alter @vdrive[acmag] = 0
alter @vavdd[acmag] = 1
ac dec 20 1m 100meg
let supply_db = db(v(out))
meas ac supply_gain_db find supply_db at=1m
let psrr_db = {$composite}.gain_db - supply_gain_db
echo "psrr_db = $&psrr_db"
.endc
.end
