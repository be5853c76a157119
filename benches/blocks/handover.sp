fill-in handover of the integrator between the two channels with signal current flowing
.options method=gear reltol=1e-4 klu

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Vhalf_avdd half_avdd 0 {vdd/2}

* BIAS
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* PHASES
* Slots of 1.25 us from time 0 in the order of the timing table. sel falls at 3.75 us and 8.75 us
* (channel 1 away, channel 2 back) and rises at 6.25 us and 11.25 us (channel 2 away, channel 1
* back). Each short rises with its channel's hand-away and falls one slot later. The second run
* holds the shorts open with short_high at 0.
.param short_high={dvdd}
Vsel sel_source 0 PULSE(0 {dvdd} 1.25u 5n 5n 2.495u 5u)
Vshort1 short1_source 0 PULSE(0 {short_high} 3.75u 5n 5n 1.245u 5u)
Vshort2 short2_source 0 PULSE(0 {short_high} 1.25u 5n 5n 1.245u 5u)
Rsel sel_source sel_low 1k
Rshort1 short1_source short1_low 1k
Rshort2 short2_source short2_low 1k
* As in the macro, channel 1's select and channel 2's deselect shifters take the same input while
* running. sel is channel 1's on and sel_b channel 2's, the complementary output of the second shifter.
Xshift_on1 dvdd avdd vss sel_low sel on1_b level_shifter
Xshift_off2 dvdd avdd vss sel_low on2_b sel_b level_shifter
Xshift_short1 dvdd avdd vss short1_low short1 short1_b level_shifter
Xshift_short2 dvdd avdd vss short2_low short2 short2_b level_shifter

* Chopping is frozen with both choppers straight, so that a DC input gives a DC signal current.
Vhigh high 0 {vdd}
Rch high ch 1k
Rch_b vss ch_b 1k

* TRIM
* Channel 1 holds code 8 as in the macro. Channel 2 gets code 8 through its pins.
Rt3 high t3 1k
Rtb3 vss tb3 1k
Rt210 vss t210 1k
Rtb210 high tb210 1k

* INPUTS
* 40 mV differential, the input error of the 395 kHz tone at its peak, which gives about 4 uA of
* signal current. The sign flips at 7 us.
Vcm cm 0 1.8
Vinp p_drive cm PWL(0 20m 7u 20m 7.005u -20m)
Vinn n_drive cm PWL(0 -20m 7u -20m 7.005u 20m)
Rinp p_drive inp 1k
Rinn n_drive inn 1k

* CHANNELS
* Channel 1 takes sel as on, channel 2 takes sel_b. Zero-volt sources read each channel's current.
Xch1 avdd vss inp inn ch1_p ch1_n ib_ch1 ib_rep1 ch ch_b sel on1_b short1 short1_b
+ avdd vss vss vss vss avdd avdd avdd fill_channel
Xch2 avdd vss inp inn ch2_p ch2_n ib_ch2 ib_rep2 ch ch_b sel_b on2_b short2 short2_b
+ t3 t210 t210 t210 tb3 tb210 tb210 tb210 fill_channel
Vch1_p ch1_p int_p 0
Vch1_n ch1_n int_n 0
Vch2_p ch2_p int_p 0
Vch2_n ch2_n int_n 0

* INTEGRATOR AND CORRECTION OTA
* cor_ota's outputs sit on the main amplifier's folding nodes, 0.45 V below avdd.
Xintegrator avdd vss int_p int_n hold_p hold_n ib_int integrator
Xcorrection avdd vss hold_p hold_n cor_n cor_p ib_cor cor_ota
Vcor_p cor_p 0 {vdd-0.45}
Vcor_n cor_n 0 {vdd-0.45}

* WIRE LOADS
Xwire_inp inp vss cparasitic C=15f
Xwire_inn inn vss cparasitic C=15f
Xwire_sel sel vss cparasitic C=20f
Xwire_sel_b sel_b vss cparasitic C=20f
Xwire_on1_b on1_b vss cparasitic C=20f
Xwire_on2_b on2_b vss cparasitic C=20f
Xwire_short1 short1 vss cparasitic C=10f
Xwire_short1_b short1_b vss cparasitic C=10f
Xwire_short2 short2 vss cparasitic C=10f
Xwire_short2_b short2_b vss cparasitic C=10f
Xwire_int_p int_p vss cparasitic C=10f
Xwire_int_n int_n vss cparasitic C=10f
Xwire_hold_p hold_p vss cparasitic C=10f
Xwire_hold_n hold_n vss cparasitic C=10f

* START
* The integrator has no DC feedback here, so the operating point holds its inputs and outputs.
* The outputs start 0.35 V apart against the signal, so that the ramp of 0.1 V/us over the
* run stays inside their swing.
.param start_cm=1.6
.ic v(int_p)={start_cm} v(int_n)={start_cm} v(hold_p)={start_cm-0.175} v(hold_n)={start_cm+0.175}

* KNOWN LOSS
* With known_loss=1 a 2 um by 2 um cap_cmim is switched onto channel 1's integrator line during
* short1 through a transmission gate, and precharged to start_cm - known_step (known_step above it
* after the signal flips at 7 us) while short1 is low. It takes C (v(int_p) - v(known_plate)) from
* that line at each hand-away of channel 1, whose signal part is C known_step. The cap_cmim alone
* is 6.32 fF at tt (1.5 fF/um2 and 40 aF/um), 0.316 fC at 50 mV, but the four switches' junctions
* and overlaps on known_plate about double C, so Vknown_sense reads the charge itself (known_ps),
* and lost1_ps must move by that figure.
.param known_loss=0
.param known_step=50m
.csparam known_loss={known_loss}
.if (known_loss == 1)
Vknown known_source 0 PWL(0 {start_cm-known_loss*known_step} 7u {start_cm-known_loss*known_step}
+ 7.005u {start_cm+known_loss*known_step})
XMknown_pre_n known_plate short1_b known_source vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1
XMknown_pre_p known_source short1 known_plate avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1
XMknown_n known_plate short1 known_sense vss sg13_hv_nmos w=1e-6 l=0.45e-6 ng=1 m=1
XMknown_p known_sense short1_b known_plate avdd sg13_hv_pmos w=1e-6 l=0.45e-6 ng=1 m=1
Vknown_sense known_sense ch1_p 0
Xknown known_plate vss cap_cmim w=2e-6 l=2e-6 m=1
.endif

.control
set num_threads=1

* The handover charge is about 1e-4 of what 210 ns carries, so this run tightens reltol.
option reltol=1e-6
save i(vch1_p) i(vch1_n) i(vch2_p) i(vch2_n) v(sel) v(sel_b) v(half_avdd)
save v(xch1.ota_p) v(xch1.ota_n) v(xch2.ota_p) v(xch2.ota_n)
if known_loss eq 1
  save i(vknown_sense)
end

* RUN WITH THE SHORTS
tran 0.5n 12u 0 1n

* EDGES
* Edges 0 and 2 hand channel 1 away, edges 1 and 3 channel 2, at +40 mV and then at -40 mV.
compose edge values 3.75u 6.25u 8.75u 11.25u
let span_before = 50n
let span_after = 160n
let span_mean = 100n
let failed = 0
let half_a = v(half_avdd)[0]
let current1 = i(vch1_p) - i(vch1_n)
let current2 = i(vch2_p) - i(vch2_n)
let iload = current1 + current2
let crossing = vector(4)
let skew = vector(4)
let error = vector(4)
let signal = vector(4)
let away = vector(4)
let k = 0
while k < 4
  let te = edge[k]
  let window_from = te - span_before
  let window_to = te + span_after
  let t_sel = -1
  let t_sel_b = -1
  if k eq 0 or k eq 2
    meas tran t_sel when v(sel)=$&half_a fall=1 td=$&window_from
    meas tran t_sel_b when v(sel_b)=$&half_a rise=1 td=$&window_from
  else
    meas tran t_sel when v(sel)=$&half_a rise=1 td=$&window_from
    meas tran t_sel_b when v(sel_b)=$&half_a fall=1 td=$&window_from
  end
  if t_sel < 0 or t_sel_b < 0
    let failed = failed + 1
  end
  let crossing[k] = (t_sel + t_sel_b)/2
  let skew[k] = t_sel_b - t_sel

  * Signal current of the channel that hands away and of the one that takes over
  * The integrator's ramp moves the current by about 2e-4 a microsecond, so each current is read
  * in two 100 ns halves next to the window and carried into it along their slope.
  let m1 = 0
  let m2 = 0
  let n1 = 0
  let n2 = 0
  let q_away = 0
  let q_total = 0
  let from_a = window_from - 2*span_mean
  let mid_a = window_from - span_mean
  let mid_b = window_to + span_mean
  let to_b = window_to + 2*span_mean
  if k eq 0 or k eq 2
    meas tran m1 avg current1 from=$&from_a to=$&mid_a
    meas tran m2 avg current1 from=$&mid_a to=$&window_from
    meas tran n1 avg current2 from=$&window_to to=$&mid_b
    meas tran n2 avg current2 from=$&mid_b to=$&to_b
    meas tran q_away integ current1 from=$&window_from to=$&window_to
  else
    meas tran m1 avg current2 from=$&from_a to=$&mid_a
    meas tran m2 avg current2 from=$&mid_a to=$&window_from
    meas tran n1 avg current1 from=$&window_to to=$&mid_b
    meas tran n2 avg current1 from=$&mid_b to=$&to_b
    meas tran q_away integ current2 from=$&window_from to=$&window_to
  end
  meas tran q_total integ iload from=$&window_from to=$&window_to
  if m1 eq 0 or m2 eq 0 or n1 eq 0 or n2 eq 0 or q_total eq 0 or q_away eq 0
    let failed = failed + 1
  end
  let slope_away = (m2 - m1)/span_mean
  let slope_back = (n2 - n1)/span_mean
  let i_away = m2 + slope_away*span_mean/2
  let i_back = n1 - slope_back*span_mean/2
  let t_cross = crossing[k]
  let before = t_cross - window_from
  let after = window_to - t_cross
  let ideal = before*(i_away + slope_away*before/2) + after*(i_back - slope_back*after/2)
  let error[k] = q_total - ideal
  let signal[k] = (i_away + i_back)/2
  let away[k] = q_away
  let k = k + 1
end

* SEL SKEW
* Positive when sel_b crosses avdd/2 after sel.
let skew_ps = skew*1e12
let sel_skew_fall_ps = skew_ps[0]
let sel_skew_rise_ps = skew_ps[1]
let sel_skew_ps = vecmax(abs(skew_ps))
echo "sel_skew_fall_ps = $&sel_skew_fall_ps"
echo "sel_skew_rise_ps = $&sel_skew_rise_ps"
echo "sel_skew_ps = $&sel_skew_ps"

* HANDOVER STEP
* The charge that the integrator receives within 210 ns of a handover beyond the signal current
* times the ideal windows, which meet at the sel crossing. The halves of the difference between
* the two signs keep the part that follows the signal. Positive means more charge of the signal's
* sign, as if the window were that much longer. The loss through the short is part of it.
let signal_current = (signal[0] - signal[2])/2
let i_signal_ua = signal_current*1e6
let q_step_to2 = (error[0] - error[2])/2
let q_step_to1 = (error[1] - error[3])/2
let q_fixed_to2 = (error[0] + error[2])/2
let q_fixed_to1 = (error[1] + error[3])/2
let q_step_to2_fc = q_step_to2*1e15
let q_step_to1_fc = q_step_to1*1e15
let q_fixed_to2_fc = q_fixed_to2*1e15
let q_fixed_to1_fc = q_fixed_to1*1e15
let step_to2_ps = 1e12*q_step_to2/signal_current
let step_to1_ps = 1e12*q_step_to1/signal_current
let step_ps = step_to2_ps
if abs(step_to1_ps) > abs(step_to2_ps)
  let step_ps = step_to1_ps
end
echo "i_signal_ua = $&i_signal_ua"
echo "q_step_to2_fc = $&q_step_to2_fc"
echo "q_step_to1_fc = $&q_step_to1_fc"
echo "q_fixed_to2_fc = $&q_fixed_to2_fc"
echo "q_fixed_to1_fc = $&q_fixed_to1_fc"
echo "step_to2_ps = $&step_to2_ps"
echo "step_to1_ps = $&step_to1_ps"
echo "step_ps = $&step_ps"

* KNOWN CHARGE
* Signal part of the charge that the known capacitor took from channel 1's line, positive as a loss.
if known_loss eq 1
  let known0 = 0
  let known2 = 0
  let from0 = edge[0] - span_before
  let to0 = edge[0] + span_after
  let from2 = edge[2] - span_before
  let to2 = edge[2] + span_after
  meas tran known0 integ i(vknown_sense) from=$&from0 to=$&to0
  meas tran known2 integ i(vknown_sense) from=$&from2 to=$&to2
  if known0 eq 0 or known2 eq 0
    let failed = failed + 1
  end
  let q_known = -(known0 - known2)/2
  let q_known_fc = q_known*1e15
  let known_ps = 1e12*q_known/signal_current
  echo "q_known_fc = $&q_known_fc"
  echo "known_ps = $&known_ps"
end

* RUN WITHOUT THE SHORTS
* reset rebuilds the circuit, so that this run's operating point is found from the same start as
* the first run's. A second tran alone starts from the first run's last solution, and the
* operating point, held at start_cm by .ic against the OTAs' own common mode, came out up to 9 mV
* apart at ss_cold.
set with_shorts = $curplot
set span_before = "$&span_before"
set span_after = "$&span_after"
let start0 = v(xch1.ota_p)[0]
let start1 = v(xch1.ota_n)[0]
let start2 = v(xch2.ota_p)[0]
let start3 = v(xch2.ota_n)[0]
set start0 = "$&start0"
set start1 = "$&start1"
set start2 = "$&start2"
set start3 = "$&start3"
alterparam short_high=0
reset
option reltol=1e-6
tran 0.5n 12u 0 1n
let current1 = i(vch1_p) - i(vch1_n)
let current2 = i(vch2_p) - i(vch2_n)
let open0 = 0
let open1 = 0
let open2 = 0
let open3 = 0
let from0 = 3.75u - $span_before
let to0 = 3.75u + $span_after
let from1 = 6.25u - $span_before
let to1 = 6.25u + $span_after
let from2 = 8.75u - $span_before
let to2 = 8.75u + $span_after
let from3 = 11.25u - $span_before
let to3 = 11.25u + $span_after
meas tran open0 integ current1 from=$&from0 to=$&to0
meas tran open1 integ current2 from=$&from1 to=$&to1
meas tran open2 integ current1 from=$&from2 to=$&to2
meas tran open3 integ current2 from=$&from3 to=$&to3
let failed_measures = {$with_shorts}.failed

* START OF BOTH RUNS
let start_diff = vector(4)
let start_diff[0] = v(xch1.ota_p)[0] - $start0
let start_diff[1] = v(xch1.ota_n)[0] - $start1
let start_diff[2] = v(xch2.ota_p)[0] - $start2
let start_diff[3] = v(xch2.ota_n)[0] - $start3
let start_diff_uv = 1e6*vecmax(abs(start_diff))
echo "start_diff_uv = $&start_diff_uv"
if open0 eq 0 or open1 eq 0 or open2 eq 0 or open3 eq 0
  let failed_measures = failed_measures + 1
end

* LOSS THROUGH THE SHORT
* The charge that the channel handed away delivers within the same 210 ns with its short held
* open, minus what it delivers with the short, signal part only. Positive means charge of the
* signal's sign that the integrator lost.
let away = {$with_shorts}.away
let q_lost1 = ((open0 - away[0]) - (open2 - away[2]))/2
let q_lost2 = ((open1 - away[1]) - (open3 - away[3]))/2
let q_lost1_fc = q_lost1*1e15
let q_lost2_fc = q_lost2*1e15
let signal_current = {$with_shorts}.signal_current
let lost1_ps = 1e12*q_lost1/signal_current
let lost2_ps = 1e12*q_lost2/signal_current
let lost_ps = lost1_ps
if abs(lost2_ps) > abs(lost1_ps)
  let lost_ps = lost2_ps
end
echo "q_lost1_fc = $&q_lost1_fc"
echo "q_lost2_fc = $&q_lost2_fc"
echo "lost1_ps = $&lost1_ps"
echo "lost2_ps = $&lost2_ps"
echo "lost_ps = $&lost_ps"
echo "failed_measures = $&failed_measures"
.endc
.end
