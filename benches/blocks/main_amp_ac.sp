main amplifier open-loop gain and phase, loop closed at DC only
.options method=gear reltol=1e-4

* SUPPLY AND BIAS
Vavdd avdd 0 {vdd}
Vvss vss 0 0
Iib avdd ib 10u

* INPUTS
.param input_cm=1.8
Vcm cm 0 {input_cm}
Rinp cm inp 1k
Vac drive 0 0 AC 1
Cac drive inn 1
Lfeedback out feedback 1G
Rinn feedback inn 1k

XDUT avdd vss inp inn out ib cor_p cor_n main_amp
Cload out 0 20p

.control
set num_threads=1
op
let idd_ua = -i(vavdd)*1e6
let vout = v(out)
echo "idd_ua = $&idd_ua"
echo "vout_dc = $&vout"
ac dec 200 1 1g
let loop = -v(out)/v(inn)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
meas ac gain_db find magnitude at=1
meas ac ugb when magnitude=0
meas ac phase_ugb find phase when magnitude=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
wrdata loop.txt loop
.endc
.end
