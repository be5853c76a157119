Design review
=============

The plan was reviewed before design work, by reading only, and twice more after it changed. Each finding below keeps its failing case, its severity, the fix taken into the plan and the test or run that covers it. The status column says what was run on the joined macro or its blocks, and gives the command. Every run is a schematic simulation with ``signoff sim signoff/lemfill.toml BENCH``, on commit 6e24cf7 or on d02dbd1, whose circuits are the same, unless the row names another commit. Each record run was made once outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 24 10 20 18 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - f_x = 5 kHz, low noise and a usable correction range cannot hold together with 8 pF of integration and a telescopic correction OTA
     - blocks settling, residual, offset
     - 40 pF a side, split-tail cor_ota degenerated to about 5 uS, ±5 mV correction range
     - settle with a 5 mV skew at ss_cold and ff_hot, printing the peak integrator output against its swing; ac prints f_x
     - met. ``settle --corner ss_cold --at main_skew=5m`` settles in 141.3 us with 0.60 uV left at 250 us, and the integrator's output difference peaks at 0.31 V against the ±0.60 V over which its gain holds at ss_cold (integrator_ac). At ff_hot the same run gives 121.3 us, 0.09 uV and 0.28 V against ±1.10 V. Both runs on d02dbd1
   * - R2
     - gm1/(2π Cc) = 5 MHz at tt falls to about 4 MHz at ss_cold
     - blocks unity_gain_bandwidth
     - 5.7 MHz at tt, output gm at least 2 mS
     - ac at ss_cold and ff_hot
     - covered by the ac bench at every corner: 5.16, 4.22 and 6.44 MHz at tt, ss_cold and ff_hot, with 80.4, 81.8 and 77.1 deg (``ac``)
   * - R3
     - 45 dB of stabilization gain over the main path leaves 21 uV from a 2 mV skew
     - blocks offset_residual
     - at least 70 dB above the main path at DC, f_x ≥ 5 kHz at ss_cold
     - ac prints the gain ratio; settle prints the residual at every corner
     - met. The ac bench gives 111.2, 111.3 and 110.3 dB of stabilization gain over the main path at tt, ss_cold and ff_hot. Before the chop_ota's common mode was sensed by pairs (commit 513c8e3) it gave 72.7, 75.9 and 69.2 dB, because the resistive sense loaded the OTA's outputs
   * - R4
     - sel and sel_b skew of one sign folds at 4 F_CH; a resistive shorting load drifts over corners
     - can block imd_after_trim at ss_cold
     - crossing point set by cross-coupled inverters, skew ≤ 50 ps; replica of the integrator input as shorting load
     - handover step of level_shifter and fill_mux at each corner
     - covered by the handover block bench (``handover --corner C``): sel against sel_b skew 22, 20 and 30 ps at tt, ss_cold and ff_hot, node step -11.4, -13.6 and -11.2 ps, all within 50 ps
   * - R5
     - sel toggling on falling edges comes out of reset inverted on half of all resets
     - blocks imd_after_trim
     - sel is ch1 XOR ch2 registered on falling edges
     - Icarus bench with rst_n released in both clock phases and 1 ns either side of each edge
     - covered: ``make test-rtl`` passes 2104 checks. With sel made a free toggle an earlier version of the bench reported 280 failures
   * - R6
     - the chopped OTAs' offset leaves a triangle ripple far above 20 uV
     - blocks settling, residual, offset as worded
     - figures are means over whole chopping periods aligned to ch1 edges
     - settle on a mismatch sample comparing raw error, period mean and zeroed OTA offsets
     - covered. On mismatch sample 1 of the offset bench at tt the raw error has up to 1.5 mV of ripple from peak to peak and the period mean is 4.33 uV. With the threshold mismatch of both chopped OTAs' input pairs cleared (``offset --corner tt --samples 2 --at chopped_pairs_ideal=1``) the ripple falls to 0.91 mV and the period mean is 4.02 uV. Sample 2 gives 0.70 and 0.65 uV. Without mismatch the ripple is 0.50 mV and the mean 0.003 uV. The period mean removes the ripple, and the OTAs' offsets move it by under 0.4 uV
   * - R7
     - folding sources cannot reach 8 nV/rtHz under the class-AB headroom
     - costs margin
     - 11 nV/rtHz budget for the folding sources
     - noise at tt prints each block's share
     - open. The noise bench gives 48.9 nV/rtHz at 10 kHz at tt, of which main_amp is 43.3 and its flicker 41.1, mostly from the folding sources and sinks, since the offset loop no longer acts at 10 kHz. Three recorded attempts at longer folding devices reached 23.0 nV/rtHz (commit 0fe9eb8), but with them the powerup bench overran its time limit, so they were not kept. The row stands in signoff/pending
   * - R8
     - each handover charges the integrator's own offset onto the OTA node
     - costs margin
     - term added to the offset budget, C_node ≤ 150 fF
     - offset with the integrator pair's delvto at ±5 mV: the residual moves by no more than 4 uV
     - met. ``offset --corner tt --samples 0 --at integrator_skew=5m,-5m`` gives -2.86 and +2.87 uV against 0.003 uV without skew. The first run of this record moved the offset by 230 uV, which found the chop_ota's resistive common-mode sense (doc/design_failures.md)
   * - R9
     - a 1.2 V lower input limit does not fit the main pair
     - pin table
     - lower limit 1.4 V, then 1.3 V (R14)
     - ac at a low common mode at ss_cold
     - covered with R14
   * - R10
     - the CI estimate left out faults, the drawn channel and realistic step counts
     - costs the 30-minute aim
     - trim search sweeps as make targets, runs shortened before anything else
     - CPU time of every bench and the wall time of the whole of CI
     - measured. The ``.ci/run`` of commit 6e24cf7 took 32.2 minutes on 8 cores and 140.7 CPU minutes, under the 200 CPU minutes that a 2-core machine allows in 120 minutes, but over the 30-minute aim. A settle or offset run takes about 11 to 16 CPU minutes, a powerup run about 4, and ac, noise and cmfb under a minute each
   * - R11
     - a trim search on the 395 kHz tone alone walks to code 0 and unmatches the channels
     - defeats the production trim
     - read all 16 codes, treat codes within 1 dB of the best as tied, break the tie on the 195 kHz fold
     - model test from a known gm mismatch of channel 2
     - not built yet: the model and the trim routine come later, and the case stands in signoff/pending
   * - R12
     - the input choppers fold the 395 kHz tone through the 1 kOhm source, outside the budget and the model
     - can block imd_after_trim alone
     - C_swap ≤ 40 fF a channel, IMD budget -103 dBc with both terms, the model carries the source and the charge
     - input charge of chopper plus chop_ota at 1.37, 1.8 and 2.23 V, every corner
     - measured: the input_charge block bench gives a worst C_swap of 6.4, 7.8 and 7.2 fF at tt, ss_cold and ff_hot (a 38.3 fF cap_cmim in the same chopper reads 39.1 fF at tt), before any wiring is drawn, on commit 89e2f22. The model's part is not built yet and stands in signoff/pending
   * - R13
     - a small replica load makes the handover step far larger than 50 ps
     - blocks imd_after_trim
     - the replica is a full-size copy of the integrator's input pair at its current
     - handover step with signal current flowing, every corner
     - covered: with 4.0 to 4.2 uA of signal current the handover bench gives -11.4, -13.6 and -11.2 ps at tt, ss_cold and ff_hot
   * - R14
     - the 0.3 Vrms tone on 1.8 V swings below the planned input range
     - can hide distortion behind a passing model row
     - input range from 1.3 V; ac and the chop_ota's fit runs also at 1.37 V and 2.23 V at ss_cold
     - ac of the macro and the chop_ota's block bench at 1.37 and 2.23 V at ss_cold
     - covered for the transistors. ``ac --corner ss_cold --at input_cm=1.37,2.23`` gives 219.4 and 220.5 dB, 4.15 and 4.26 MHz, 82.0 and 81.7 deg. channel_gm runs the chop_ota at 1.3 V and 2.3 V at every corner, a little beyond both ends, and gives 98.2 and 106.2 uS at ss_cold against 103.0 at 1.8 V (commit 6e24cf7). The model's fit runs come with the model
   * - R15
     - the short phases asked of the phase generator were missing
     - misses a deliverable
     - short1 and short2 in the timing table, a short switch in fill_mux, nine level shifters
     - Icarus bench checks the shorts in every slot; settle runs with them
     - covered: ``make test-rtl`` checks both shorts in every slot, and the settle, offset and handover benches run with them
   * - R16
     - a 1 us supply ramp can start the bias loop with the start-up branch dead
     - can hide a start-up failure
     - start-up figure is the worst of a 1 us ramp of the macro, a 1 ms ramp of the bias and a forced zero-current state
     - powerup, and the start-up fault must fail it
     - covered: ``powerup`` gives 0.57, 0.52 and 0.56 us at tt, ss_cold and ff_hot, each the forced-zero start. With the start-up branch cut (tests/faults/bias_startup_open.patch) the forced-zero start never happens, t_start_us reads 1038 us at all three corners, and the fault entry in signoff/lemfill.toml catches it
   * - R17
     - the plan's correction OTA was not telescopic
     - misses the specification's topology
     - NMOS cascodes on the degenerated pair, drains into cor_p and cor_n
     - ac prints the main path's gain with cor_ota attached
     - covered: the ac bench's main_gain_db, with cor_ota on the folding nodes, is 104.0, 109.0 and 81.5 dB at tt, ss_cold and ff_hot
   * - R18
     - a short across the demodulated outputs drains the integrator at every hand-away
     - blocks imd_after_trim
     - the short sits across the replica's inputs, beyond on_b
     - handover step toggles the short and prints the charge lost per handover
     - covered: the handover bench's loss through the short is -0.55, -1.84 and -0.10 ps at tt, ss_cold and ff_hot. No case with a known loss was run, so the bench is not shown to detect one
   * - R19
     - no register on one clock edge can make the short phase
     - blocks imd_after_trim or fails the slot table
     - short1 and short2 decoded from the registered ch1, ch2 and sel
     - Icarus bench checks both shorts in every slot
     - covered: ``make test-rtl`` passes, and reports 196 failures for short1 decoded on ch1 != ch2
   * - R20
     - with rhigh degeneration f_x falls to about 3.3 kHz at ss_cold
     - costs settling margin
     - rppd degeneration, f_x near 6 kHz at tt
     - ac prints f_x at every corner; settle and offset at ss_cold
     - covered: the ac bench gives f_x = 6.36, 6.06 and 7.30 kHz at tt, ss_cold and ff_hot
   * - R21
     - the replicas' own offset is missing from the handover-offset term
     - costs margin
     - offset budget 12.5 uV with the replicas counted
     - the R8 run with one replica pair's delvto at ±5 mV
     - met. ``offset --corner tt --samples 0 --at replica_skew=5m,-5m`` gives +0.31 and -0.31 uV against 0.003 uV without skew
