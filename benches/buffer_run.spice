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
Vrst rst_source 0 PWL(0 {dvdd} 0.1u {dvdd} 0.105u 0 0.5u 0 0.505u {dvdd})
Rrst rst_source rst_n 1k
Rtrim3 dvdd trim3 1k
Rtrim2 vss trim2 1k
Rtrim1 vss trim1 1k
Rtrim0 vss trim0 1k

XDUT avdd dvdd vss inp out out clk rst_n trim3 trim2 trim1 trim0 lemfill

* UNCORRECTED START
* The integrator's outputs and inputs are held at their common modes through the operating point,
* so the loop settles from the whole offset. Held outputs alone let a chopped OTA's offset drive
* the integrator's inputs to a rail in the operating point, and its outputs then jumped by up to
* 2.6 V at the release.
.param hold_cm=1.6
.param int_cm=1.6
.ic v(xdut.hold_p)={hold_cm} v(xdut.hold_n)={hold_cm} v(xdut.int_p)={int_cm} v(xdut.int_n)={int_cm}

* SKEWS
* A skew left at zero is not applied, so that it keeps the device's own mismatch draw.
* chopped_pairs_ideal clears the threshold mismatch of both chopped OTAs' input pairs.
.param integrator_skew=0
.param replica_skew=0
.param chopped_pairs_ideal=0
.csparam main_skew={main_skew}
.csparam integrator_skew={integrator_skew}
.csparam replica_skew={replica_skew}
.csparam chopped_pairs_ideal={chopped_pairs_ideal}

* SOLVER
* KLU takes the same steps as the default solver in about 10 % less time. It stays out of the .noise decks,
* which it breaks.
.options klu

.control
set num_threads=1
* A deck with XSPICE devices runs at trtol=1 unless xtrtol is set. ngspice's default of 7 halves the steps
* at the logic's edges, which are most of the run, and moves no period mean by more than 0.01 uV.
set xtrtol=7
save v(out) v(source) v(xdut.ch1) v(xdut.hold_p) v(xdut.hold_n)

* SKEWED DEVICES
* Schematic paths. The drawn channel's extraction renumbers its devices, so the channel's skews
* (replica_skew, chopped_pairs_ideal) need --schematic. On the extraction their alter finds no device,
* ngspice reports it and the run is void.
set main_device = "n.xdut.xmain.xmip.nsg13_hv_nmos"
set integrator_device = "n.xdut.xintegrator.xmip.nsg13_hv_nmos"
set replica_device = "n.xdut.xchannel1.xmux.xmrp.nsg13_hv_nmos"
set chopped_pair_devices = ( n.xdut.xchannel1.xota.xmip.nsg13_hv_nmos n.xdut.xchannel1.xota.xmin.nsg13_hv_nmos n.xdut.xchannel2.xota.xmip.nsg13_hv_nmos n.xdut.xchannel2.xota.xmin.nsg13_hv_nmos )

* SKEWS
if main_skew ne 0
  alter @{$main_device}[delvto]=$&main_skew
end
if integrator_skew ne 0
  alter @{$integrator_device}[delvto]=$&integrator_skew
end
if replica_skew ne 0
  alter @{$replica_device}[delvto]=$&replica_skew
end
if chopped_pairs_ideal ne 0
  foreach device $chopped_pair_devices
    alter @{$device}[delvto]=0
  end
end

* Between the clock edges the step grows to 100 ns, where tstep alone held it at 10 ns.
tran 10n 250u 0 100n
rusage tranpoints accept rejected traniter trantime
let error = v(out) - v(source)
let held = v(xdut.hold_p) - v(xdut.hold_n)
wrdata buffer.txt error v(xdut.ch1) held

* SKEWS READ BACK
* An alter that misses its device or leaves the value unchanged lets the run pass without its skew,
* so the scripts compare each asked delvto with the one the run used.
echo "device asked read" > skews.txt
if main_skew ne 0
  unlet read
  let read = @{$main_device}[delvto]
  echo "$main_device $&main_skew $&read" >> skews.txt
end
if integrator_skew ne 0
  unlet read
  let read = @{$integrator_device}[delvto]
  echo "$integrator_device $&integrator_skew $&read" >> skews.txt
end
if replica_skew ne 0
  unlet read
  let read = @{$replica_device}[delvto]
  echo "$replica_device $&replica_skew $&read" >> skews.txt
end
if chopped_pairs_ideal ne 0
  foreach device $chopped_pair_devices
    unlet read
    let read = @{$device}[delvto]
    echo "$device 0 $&read" >> skews.txt
  end
end
.endc
