input chopper charge per chopping edge against the differential input
.options method=gear reltol=1e-4

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0

* BIAS
Xbias avdd vss ib_main ib_ch1 ib_ch2 ib_int ib_cor ib_rep1 ib_rep2 bias
XLmain ib_main ib_main vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLch2 ib_ch2 ib_ch2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLcor ib_cor ib_cor vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1
XLrep2 ib_rep2 ib_rep2 vss vss sg13_hv_nmos w=2e-6 l=2e-6 ng=1 m=1

* CHOPPING PHASE
* ch rises at 2 us and 6 us and falls at 3.5 us and 7.5 us.
Vch ch_source 0 PULSE(0 {dvdd} 2u 5n 5n 1.495u 4u)
Rch ch_source ch_low 1k
Xshift_ch dvdd avdd vss ch_low ch ch_b level_shifter
Xwire_ch ch vss cparasitic C=20f
Xwire_ch_b ch_b vss cparasitic C=20f

* MULTIPLEXER AND TRIM
* The channel drives the integrator throughout, at code 8.
Vhigh high 0 {vdd}
Ron high on 1k
Ron_b vss on_b 1k
Rsh vss sh 1k
Rsh_b high sh_b 1k

* INPUTS
* v_d = inp - inn is +10 mV up to 4.75 us and -10 mV after. Zero-volt sources read the current
* that each inp source delivers.
Vcm cm 0 1.8
Vinp p_drive cm PWL(0 5m 4.75u 5m 4.755u -5m)
Vinn n_drive cm PWL(0 -5m 4.75u -5m 4.755u 5m)
Vsense p_drive p_sense 0
Rinp p_sense inp 1k
Rinn n_drive inn 1k
Xwire_inp inp vss cparasitic C=15f
Xwire_inn inn vss cparasitic C=15f

* CHANNEL AND INTEGRATOR
XDUT avdd vss inp inn int_p int_n ib_ch1 ib_rep1 ch ch_b on on_b sh sh_b
+ avdd vss vss vss vss avdd avdd avdd fill_channel
Xintegrator avdd vss int_p int_n hold_p hold_n ib_int integrator
Xwire_int_p int_p vss cparasitic C=10f
Xwire_int_n int_n vss cparasitic C=10f

* KNOWN CAPACITANCE
* The chopper with a 38.3 fF cap_cmim (1.5 fF/um2 and 40 aF/um at tt) across its OTA side in place
* of chop_ota, and a bare chopper, each from its own shifter. Their difference must read the
* capacitor. Both are the chopper's schematic, because the drawn channel's extraction holds no
* chopper of its own.
.subckt test_chopper avdd vss a_p a_n b_p b_n ph ph_b
.include $ROOT/build/netlists/chopper.spice
.ends test_chopper
Rch_test ch_source ch_test_low 1k
Xshift_test dvdd avdd vss ch_test_low ch_test ch_test_b level_shifter
Vsense_test p_drive p_test 0
Rtest_p p_test test_inp 1k
Rtest_n n_drive test_inn 1k
Xtest avdd vss test_inp test_inn test_a test_b ch_test ch_test_b test_chopper
Xknown test_a test_b cap_cmim w=5e-6 l=5e-6 m=1
Rch_bare ch_source ch_bare_low 1k
Xshift_bare dvdd avdd vss ch_bare_low ch_bare ch_bare_b level_shifter
Vsense_bare p_drive p_bare 0
Rbare_p p_bare bare_inp 1k
Rbare_n n_drive bare_inn 1k
Xbare avdd vss bare_inp bare_inn bare_a bare_b ch_bare ch_bare_b test_chopper

* CHARGE COUNTERS
* Each zero-volt source's current is copied into 1 pF, so that the solver itself integrates the
* charge. Integrating the saved current afterwards read the known capacitor a few percent off.
* 1 GOhm across each counter keeps the inputs' leakage at ff_hot from lifting it to volts, where
* the solver resolves it only to a fraction of a millivolt, and loses 1e-3 of a count in 1 us.
Fcount 0 count Vsense 1
Ccount count 0 1p
Rcount count 0 1G
Fcount_test 0 count_test Vsense_test 1
Ccount_test count_test 0 1p
Rcount_test count_test 0 1G
Fcount_bare 0 count_bare Vsense_bare 1
Ccount_bare count_bare 0 1p
Rcount_bare count_bare 0 1G

* START
* The integrator has no DC feedback here, so the operating point holds its inputs and outputs.
.param start_cm=1.6
.ic v(int_p)={start_cm} v(int_n)={start_cm} v(hold_p)={start_cm} v(hold_n)={start_cm}

.control
set num_threads=1
save v(count) v(count_test) v(count_bare)

* SIGN CONVENTION
* Q is the charge that the inp source delivers into inp within 1 us of an edge, beyond what it
* delivers without one. A capacitance C between the two OTA-side nodes of the chopper draws
* Q = 2 C v_d at every edge, so c_swap = Q(v_d)/(2 v_d) is positive for a load on the source.
* Q(v_d) is half the difference between the readings at +10 mV and -10 mV, which removes the
* switches' own injection, and that injection is q_edge.
set worst = 0
set worst_edge = 0
set failed = 0
foreach cm_value 1.37 1.8 2.23
  alter vcm dc = $cm_value
  tran 0.2n 8.6u 0 2n
  let vd = 10m
  let q = vector(4)
  let q_test = vector(4)
  let q_bare = vector(4)
  let lost = 0
  compose edge values 2u 3.5u 6u 7.5u
  let k = 0
  while k < 4
    let early = edge[k] - 520n
    let from = edge[k] - 20n
    let to = edge[k] + 1u
    let read_ok = 1

    * The 500 ns before each window, carried over the window, give the charge without the edge.
    foreach counter count count_test count_bare
      let {$counter}_early = -1
      let {$counter}_from = -1
      let {$counter}_to = -1
      meas tran {$counter}_early find v({$counter}) at=$&early
      meas tran {$counter}_from find v({$counter}) at=$&from
      meas tran {$counter}_to find v({$counter}) at=$&to
      let level_early = {$counter}_early
      let level_from = {$counter}_from
      let level_to = {$counter}_to
      if level_early eq -1 or level_from eq -1 or level_to eq -1
        let read_ok = 0
      end
      let {$counter}_q = 1p*((level_to - level_from) - (level_from - level_early)*(to - from)/(from - early))
    end
    if read_ok eq 0
      let lost = lost + 1
    end
    let charge = count_q
    let charge_test = count_test_q
    let charge_bare = count_bare_q
    let q[k] = charge
    let q_test[k] = charge_test
    let q_bare[k] = charge_bare
    let k = k + 1
  end

  * Edges 0 and 2 are rising ch at +10 mV and -10 mV, edges 1 and 3 falling ch.
  let c_rise = (q[0] - q[2])/(4*vd)
  let c_fall = (q[1] - q[3])/(4*vd)
  let c_swap = c_rise
  if c_fall > c_rise
    let c_swap = c_fall
  end
  let c_swap_ff = c_swap*1e15
  let c_rise_ff = c_rise*1e15
  let c_fall_ff = c_fall*1e15
  let q_rise_fc = 1e15*(q[0] + q[2])/2
  let q_fall_fc = 1e15*(q[1] + q[3])/2
  let q_edge_fc = q_rise_fc
  if abs(q_fall_fc) > abs(q_rise_fc)
    let q_edge_fc = q_fall_fc
  end
  let c_test = ((q_test[0] - q_test[2]) + (q_test[1] - q_test[3]) - (q_bare[0] - q_bare[2]) - (q_bare[1] - q_bare[3]))/(8*vd)
  let c_test_ff = c_test*1e15
  let c_known_ff = @c.xknown.c1[capacitance]*1e15

  let cm_now = $cm_value
  if cm_now < 1.5
    echo "c_swap_1p37_ff = $&c_swap_ff"
    echo "c_rise_1p37_ff = $&c_rise_ff"
    echo "c_fall_1p37_ff = $&c_fall_ff"
    echo "q_edge_1p37_fc = $&q_edge_fc"
  else
    if cm_now < 2
      echo "c_swap_1p8_ff = $&c_swap_ff"
      echo "c_rise_1p8_ff = $&c_rise_ff"
      echo "c_fall_1p8_ff = $&c_fall_ff"
      echo "q_edge_1p8_fc = $&q_edge_fc"
      echo "c_test_ff = $&c_test_ff"
      echo "c_known_ff = $&c_known_ff"
    else
      echo "c_swap_2p23_ff = $&c_swap_ff"
      echo "c_rise_2p23_ff = $&c_rise_ff"
      echo "c_fall_2p23_ff = $&c_fall_ff"
      echo "q_edge_2p23_fc = $&q_edge_fc"
    end
  end

  if c_swap_ff > $worst
    set worst = "$&c_swap_ff"
  end
  if abs(q_edge_fc) > abs($worst_edge)
    set worst_edge = "$&q_edge_fc"
  end
  let lost = lost + $failed
  set failed = "$&lost"
end

* WORST OF THE THREE
let c_swap_ff = $worst
let q_edge_fc = $worst_edge
let failed_measures = $failed
echo "c_swap_ff = $&c_swap_ff"
echo "q_edge_fc = $&q_edge_fc"
echo "failed_measures = $&failed_measures"
.endc
.end
