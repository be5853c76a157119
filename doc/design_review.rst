Design review
=============

The plan was reviewed before design work, by reading only, and twice more after it changed. Each finding below keeps its failing case, its severity, the fix taken into the plan and the test or run that covers it. The status column says what was run on the joined macro or its blocks, and gives the command. Every run is a schematic simulation with ``signoff sim signoff/lemfill.toml BENCH``, on commit 6e24cf7 or on d02dbd1, whose circuits are the same, unless the row names another commit. Rows R22 to R26 and the rows updated with them name commit 1b18e82, whose main_amp, chop_ota and cor_ota were resized. Rows R27 to R31 and the rows updated with them name the commit of each run. Each record run was made once outside CI.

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
     - met on commit 1b18e82. ``settle --corner ss_cold,ff_hot --at main_skew=5m`` settles in 171.3 us at ss_cold with 2.62 uV left at 250 us, and the integrator's output difference peaks at 0.32 V against the ±0.60 V over which its gain holds at ss_cold (integrator_ac). At ff_hot the same run gives 121.3 us, 0.10 uV and 0.34 V against ±1.10 V. On commit d02dbd1, with gm1 at 0.34 mS, the same runs gave 141.3 us, 0.60 uV and 0.31 V, and 121.3 us, 0.09 uV and 0.28 V
   * - R2
     - gm1/(2π Cc) = 5 MHz at tt falls to about 4 MHz at ss_cold
     - blocks unity_gain_bandwidth
     - 5.7 MHz at tt, output gm at least 2 mS
     - ac at ss_cold and ff_hot
     - covered by the ac bench at every corner: 5.78, 4.77 and 7.17 MHz at tt, ss_cold and ff_hot, with 68.5, 71.0 and 64.6 deg (``.ci/run`` of commit 1b18e82). gm1 is now 0.62 mS at tt with 8 pF Miller capacitors a side
   * - R3
     - 45 dB of stabilization gain over the main path leaves 21 uV from a 2 mV skew
     - blocks offset_residual
     - at least 70 dB above the main path at DC, f_x ≥ 5 kHz at ss_cold
     - ac prints the gain ratio; settle prints the residual at every corner
     - met. The ac bench gives 115.0, 115.1 and 113.2 dB of stabilization gain over the main path at tt, ss_cold and ff_hot (commit 1b18e82). Before the chop_ota's common mode was sensed by pairs (commit 513c8e3) it gave 72.7, 75.9 and 69.2 dB, because the resistive sense loaded the OTA's outputs
   * - R4
     - sel and sel_b skew of one sign folds at 4 F_CH; a resistive shorting load drifts over corners
     - can block imd_after_trim at ss_cold
     - crossing point set by cross-coupled inverters, skew ≤ 50 ps; replica of the integrator input as shorting load
     - handover step of level_shifter and fill_mux at each corner
     - covered by the handover block bench, which drives the channels from the macro's two select shifters (``handover --corner C``, commit 0ec7ad8): skew between channel 1's and channel 2's select 27, 23 and 32 ps at tt, ss_cold and ff_hot, node step -7.9, -9.6 and -10.1 ps at its worse edge, all within 50 ps. With the tail mirrors at L 8 um (commit 8f7017b) the skew is 27, 23 and 32 ps and the step 11.0, 20.8 and 4.0 ps. On commit 1b18e82, with one sel shifter, they were 22, 17 and 30 ps and -7.6, -8.1 and -8.9 ps
   * - R5
     - sel toggling on falling edges comes out of reset inverted on half of all resets
     - blocks imd_after_trim
     - sel is ch1 XOR ch2 registered on falling edges
     - Icarus bench with rst_n released in both clock phases and 1 ns either side of each edge
     - covered: ``make test-rtl`` passes 2480 checks on commit 329647f, where each channel's select is registered from ch1 XOR ch2 (R30). With sel made a free toggle an earlier version of the bench reported 280 failures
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
     - met on commit 1b18e82. The noise bench gives 17.7 nV/rtHz at 10 kHz at tt (an estimate from .noise), of which main_amp is 12.4, the chop_ota at its white level 11.1, the input switches 5.7, cor_ota 2.0 and the integrator 1.4. The folding sources are 160/8 and the sinks 30/6 behind a 320/6 pair at gm1 0.62 mS. The attempts before are in doc/design_failures.md
   * - R8
     - each handover charges the integrator's own offset onto the OTA node
     - costs margin
     - term added to the offset budget, C_node ≤ 150 fF
     - offset with the integrator pair's delvto at ±5 mV: the residual moves by no more than 4 uV
     - met. ``offset --corner tt --samples 0 --at integrator_skew=5m,-5m`` gives -1.18 and +1.18 uV on commit 1b18e82, against 0.04 to 1.03 uV over the mismatch samples (on 6e24cf7 it gave -2.86 and +2.87 uV). The first run of this record moved the offset by 230 uV, which found the chop_ota's resistive common-mode sense (doc/design_failures.md)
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
     - measured: the input_charge block bench gives a worst C_swap of 23.5, 23.3 and 24.3 fF at tt, ss_cold and ff_hot with the chop_ota pair at 11.3 um² a side (commit 329647f; 20.0, 20.1 and 20.7 fF at 9 um² on 1b18e82, 6.4, 7.8 and 7.2 fF with the first pair), and a 38.3 fF cap_cmim in the same chopper reads 39.1 fF at tt, before any wiring is drawn. With the tail mirrors at L 8 um (commit 8f7017b) it gives 23.5, 23.4 and 24.2 fF. On the extracted channel (``input_charge --corner tt,ss_cold,ff_hot``, commit 1777312, fingers merged) it gives 33.3, 33.1 and 33.8 fF, within the 40 fF; the first drawn channel gave 43.6 to 44.2 fF before its links and the wiring of chop_ota and the chopper were shortened (doc/design_failures.md). At 34 fF the plan's arithmetic puts this term near -111.5 dBc. The model's part is not built yet and stands in signoff/pending
   * - R13
     - a small replica load makes the handover step far larger than 50 ps
     - blocks imd_after_trim
     - the replica is a full-size copy of the integrator's input pair at its current
     - handover step with signal current flowing, every corner
     - covered: with 3.5 to 4.3 uA of signal current the handover bench gives -7.9, -9.6 and -10.1 ps at tt, ss_cold and ff_hot (commit 0ec7ad8), and 11.0, 20.8 and 4.0 ps with the tail mirrors at L 8 um (commit 8f7017b, ``handover --corner tt,ss_cold,ff_hot``). The sign turned with the change of the chop_ota's bias mirrors, which moved the channel's free output common mode by -8, +21 and -28 mV at tt, ss_cold and ff_hot; the cause was not traced further, and the step stays within 50 ps. On the extracted channel (``handover --corner tt,ss_cold,ff_hot``, commit 1777312, fingers merged) the step is -7.0, 28.1 and -21.1 ps, the loss through the short 20.1, 21.7 and 17.5 ps, where it was under 2 ps on the schematic, and the select skew 10, 11 and 10 ps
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
     - covered: ``powerup`` gives 0.57, 0.52 and 0.56 us at tt, ss_cold and ff_hot, each the forced-zero start (``.ci/run`` of commit 1b18e82). With the start-up branch cut (tests/faults/bias_startup_open.patch) the forced-zero start never happens, t_start_us reads 1038 us at all three corners, and the fault entry in signoff/lemfill.toml catches it
   * - R17
     - the plan's correction OTA was not telescopic
     - misses the specification's topology
     - NMOS cascodes on the degenerated pair, drains into cor_p and cor_n
     - ac prints the main path's gain with cor_ota attached
     - covered: the ac bench's main_gain_db, with cor_ota on the folding nodes, is 143.4, 146.9 and 129.6 dB at tt, ss_cold and ff_hot (commit 1b18e82)
   * - R18
     - a short across the demodulated outputs drains the integrator at every hand-away
     - blocks imd_after_trim
     - the short sits across the replica's inputs, beyond on_b
     - handover step toggles the short and prints the charge lost per handover
     - met. Both transients of the handover bench now start from one operating point (a reset before the run with the shorts held open, 3.3 to 4.7 uV apart), and the loss through the short reads -0.65, -1.83 and -0.13 ps at tt, ss_cold and ff_hot (``handover --corner C``, commit 0ec7ad8), where the different starts gave 24.0 ps at ss_cold on 1b18e82. With ``--at known_loss=1`` a cap_cmim switched onto channel 1's line takes 0.695 fC (177.6 ps) at tt, and the loss moves by 177.45 ps, within 0.1 % (commit 78b6dfe)
   * - R19
     - no register on one clock edge can make the short phase
     - blocks imd_after_trim or fails the slot table
     - short1 and short2 decoded from the registered ch1, ch2 and sel
     - Icarus bench checks both shorts in every slot
     - covered: ``make test-rtl`` passes. An earlier version of the bench, before the selects of R30, reported 196 failures for short1 decoded on ch1 != ch2, which was not run again
   * - R20
     - with rhigh degeneration f_x falls to about 3.3 kHz at ss_cold
     - costs settling margin
     - rppd degeneration, f_x near 6 kHz at tt
     - ac prints f_x at every corner; settle and offset at ss_cold
     - covered, with f_x below the plan. cor_ota_dc gives f_x = 4.91, 5.03 and 4.83 kHz at tt, ss_cold and ff_hot at gm_ota = 100 uS (commit 0b7746c), after the degeneration was lengthened to 4 x 95 um for the noise at 10 kHz (R27). The settle bench gives 151.3, 181.3 and 121.3 us at tt, ss_cold and ff_hot, with 1.58, 4.85 and 0.32 uV left at 250 us (commit 8625c44). The plan kept f_x at or above 5 kHz at ss_cold, and the ac bench's own f_x is lower at ss_cold than at tt
   * - R21
     - the replicas' own offset is missing from the handover-offset term
     - costs margin
     - offset budget 12.5 uV with the replicas counted
     - the R8 run with one replica pair's delvto at ±5 mV
     - met. ``offset --corner tt --samples 0 --at replica_skew=5m,-5m`` gives +0.30 and -0.30 uV on commit 1b18e82, against 0.003 uV without skew on 6e24cf7
   * - R22
     - main_amp's output-branch cascodes run out of headroom at ff_hot
     - costs the main path's gain at ff_hot
     - output devices at L = 1 um, whose VSG of about 1.0 V and VGS of 0.9 V give the folding sources, sinks and cascodes their headroom, with cascodes two and three times wider
     - the ac bench's main_gain_db at every corner and at 1.3 V and 2.4 V input
     - met on commit 1b18e82. ``ac --corner tt,ss_cold,ff_hot --at input_cm=1.3,1.8,2.4`` gives main_gain_db of 142.6, 143.4 and 141.9 dB at tt, 146.3, 146.9 and 144.9 dB at ss_cold, and 128.0, 129.6 and 128.7 dB at ff_hot (1.3, 1.8 and 2.4 V). main_amp_ac alone gives 129.5, 131.5 and 123.7 dB at tt, ss_cold and ff_hot on commit bde3ae9
   * - R23
     - main_amp's tail leaves saturation at the bottom of the input range
     - costs the bandwidth row's margin at ss_cold
     - a 120 uA tail of 48/2 at 2.5 uA/um, 0.14 V over its Vdsat at 1.3 V input
     - ac with input_cm = 1.3 V and 2.4 V at every corner
     - met on commit 1b18e82 in the same run. The unity-gain frequency is 5.66, 5.78 and 5.86 MHz at tt, 4.66, 4.77 and 4.85 MHz at ss_cold and 7.04, 7.17 and 7.25 MHz at ff_hot, with phase margins from 64.3 deg (ff_hot, 2.4 V) to 71.4 deg (ss_cold, 1.3 V). The least, 4.66 MHz at ss_cold and 1.3 V, holds the 4.6 MHz aimed at for the drawn channel
   * - R24
     - the chopped OTA's 1 um2 input pair makes the output ripple five times the plan's
     - costs the datasheet's ripple
     - a pair of 7.5/1.2 with two fingers (9 um2 a side, nine times the area) at W/L 6.25, so that gm stays near 100 uS
     - the offset bench's ripple over the eight samples
     - met. The ``.ci/run`` of commit 329647f, with the pair at 8.4/1.34 (11.3 um² a side, R27), reads ripple_uv of 0.41 to 0.90 mV from peak to peak over the eight offset samples, within the 1 mV aimed at. With the 9 um² pair the ``.ci/run`` of commit 1b18e82 read 0.52 to 1.28 mV, and with the first pair 0.9 to 2.9 mV. With the extracted channel the ``.ci/run`` of commit 1777312 reads 0.32 to 0.78 mV over the eight samples, which are other dies than on the schematic because the extraction orders the devices, and so the mismatch draws, differently
   * - R25
     - CI over the 30-minute aim before the drawn channel and the model
     - costs the specification's CI aim
     - the long transients at ngspice's default trtol (XSPICE devices lower it to 1 unless xtrtol is set), a 100 ns maximum step between clock edges, KLU, and a power-up macro run of 43 us
     - CPU minutes of every bench and the wall time of the whole of CI
     - met on this machine. The ``.ci/run`` of commit 329647f took 14.0 minutes on 8 cores and 80 CPU minutes, against the 30 minutes and 150 CPU minutes aimed at, with each settle or offset run at about 6 CPU minutes. The same benches took 11.2 to 12.9 CPU minutes a run on the machine of commit 1b18e82, where its ``.ci/run`` took 28.6 minutes and 164 CPU minutes, so a machine of that speed would take about twice as long. The cuts of the long transients (xtrtol=7, a 100 ns maximum step, KLU, a 43 us power-up macro run) are in doc/design_failures.md. With the drawn channel, a settle run at tt took 1305 s of transient analysis with 28,436 accepted steps on Magic's netlist of one device a finger, against 306 s and 25,489 steps on the schematic, so the cost lay in the device count, not in the step; the macro benches now take the extraction with each device's fingers merged (lemfill/merge_fingers.py), where the same run takes 412 s, and no bench was shortened. The ``.ci/run`` of commit 1777312, with both configurations and both faults, took 19.4 minutes on 8 cores and 107 CPU minutes, with each offset or settle run at 7.1 to 8.1 CPU minutes
   * - R26
     - the buffer's loop gain rises again near 80 MHz, which the first 0 dB crossing does not show
     - blocks every transient row and the noise fix
     - a snubber of 2 kOhm rppd and 2.9 pF cap_cmim from gate_n to vss damps the local loop that the Miller capacitors close around the output stage (doc/design_failures.md); the ac bench prints the gain margin at every -180 deg crossing, the highest point above the crossover and the number of second crossings, held as project rows over the input range
     - gain_margin and second_crossings in signoff/lemfill.toml; the step bench
     - met on commit 1b18e82. The gain margin is at least 13.19 dB (tt, 2.4 V) over the three corners and the three input common modes, the loop gain's highest point past the crossover is -13.0 dB or lower, and no point rises back through 0 dB (``ac --corner tt,ss_cold,ff_hot --at input_cm=1.3,1.8,2.4``). Before, the peak was -4.9 dB at 84 MHz at tt. ``step --corner C`` gives a 20 mV step with 1.84, 0.70 and 4.25 % of overshoot at tt, ss_cold and ff_hot, settling to 1 % in 107, 85 and 93 ns, with a single peak in the edge's slope (five on the old cell, from the resonance). The powerup bench ran to its end with the new cells
   * - R27
     - the noise estimate drops the chop_ota flicker that chopping folds back to 10 kHz
     - leaves the noise row with 4 % of margin and the figure untrue
     - count the folded flicker; take the margin first where it costs no C_swap
     - noise.py with a test of a known 1/f corner; the noise row at tt; input_charge at every corner
     - met on commit 329647f. The noise bench sweeps .noise from 10 kHz to 510 kHz and adds each chop_ota device's flicker at kF_CH ± 10 kHz (k = 1, 3, 5) with a weight of (2/kπ)², taken through the 10 kHz path by the ratio of the device's own thermal noise at 10 kHz and there. On the cells of 59abd5d this gives 23.8 nV/rtHz at tt. With f_x lowered to about 4.9 kHz (cor_ota's degeneration 4 × 95 um), the chop_ota pair at 8.4/1.34 (11.3 um² a side) and its sinks at L 16 um, ``noise --corner tt`` gives 20.7 nV/rtHz (an estimate from .noise): main_amp 13.0, chop_ota 15.2 (white 9.4, folded flicker 11.9), input switches 4.8. ``input_charge --corner tt,ss_cold,ff_hot`` gives a worst c_swap of 23.5, 23.3 and 24.3 fF, within the 25 fF aimed at. The three attempts, with their noise, c_swap and settling, are in doc/design_failures.md
   * - R28
     - the trim range does not cover the channels' tail mismatch, and a trim made at one temperature drifts
     - blocks imd_after_trim on an unlucky sample
     - size the tail mirrors for matching, so that ±3σ of the ratio lies inside the bus span and the drift stays within half a step
     - trim_match, a fixed-seed DC Monte Carlo of both channels with the bias, read by ``python3 -m lemfill.trim_match``
     - met on commit 8f7017b. Before, ``trim_match --corner tt,ss_cold,ff_hot --samples 200`` (commit a95d97a, every mirror at L 2 um) gave a tail-ratio sigma of 2.10, 2.90 and 1.62 % and a gm-ratio sigma of 1.26, 1.74 and 0.97 %, so 3σ left the -4.0 to +3.5 % span by 5.4 % at ss_cold, and a drift sigma from tt of 0.81 % to ss_cold and 0.48 % to ff_hot against the 0.25 % half-step. With the tail, its trim units, MNB0, MNB1 and MNB2 at L 8 um (same W/L, 16 times the gate area) the same command, read by ``python3 -m lemfill.trim_match``, gives a tail-ratio sigma of 0.57, 0.71 and 0.47 % and a gm-ratio sigma of 0.37, 0.45 and 0.31 %, so 3σ spans -2.08 to +2.15 % at ss_cold, 1.35 % inside the span, and a drift sigma from tt of 0.14 % to ss_cold and 0.10 % to ff_hot (worst sample 43, -0.38 %). The CMFB tails stay at L 2 um, which keeps the replica CMFB margin at 60.3 to 61.7 deg (55 deg with them at L 8 um, doc/design_failures.md). The bias outputs add 0.4 to 0.5 % of the sigma
   * - R29
     - the benches reach inside fill_channel by schematic names that the extraction changes
     - blocks the drawn channel's re-simulation; can pass a record without its skew
     - nets that benches read are fill_channel nets; every probe and alter that finds nothing fails the run
     - a misspelled alter path; tests of the scripts; each bench on the extracted channel once drawn
     - partly met. chop_ota brings its CMFB gate out as port cmfb on the channel net ota_cmfb, which cmfb and channel_gm read. The buffer run keeps the skewed devices in one group, reads each delvto back into skews.txt, and settle and offset fail on a missing or differing read-back (tests/test_settle.py, tests/test_offset.py). A scratch deck with a misspelled main-pair path failed in ngspice and in lemfill.settle (commit 31acf9b). noise.py fails when it finds no chop_ota device and also takes flattened names (xota_xmip). ``cmfb --corner tt`` gives 61.6 deg and channel_gm 96.1 uS with margins of 73.3 and 61.6 deg (commit 8f7017b). met on the drawn channel (commit 1777312). cmfb, noise, input_charge and handover read only fill_channel nets and ran on the extraction at every corner (noise at tt): cmfb 58.3, 55.2 and 59.7 deg, noise 20.6 nV/rtHz with the chop_ota's share at 15.1 nV/rtHz as on the schematic, because noise.py places an extracted channel's devices by their nets (tests/test_noise.py). channel_gm and trim_match, which read chop_ota device currents by schematic path, run with ``--schematic``; ``channel_gm --corner tt`` and ``trim_match --corner tt`` on the extraction were void with 'no such device' from ngspice. The channel skews of the buffer run and the reset record alter schematic devices and also need ``--schematic``; they were not run on the extraction
   * - R30
     - in reset the loop integrates channel 2's own offset
     - costs recovery time after a long reset
     - reset holds the integrator: channel 1's select and channel 2's deselect have their own registers and level shifters, and in reset neither channel is on the integrator
     - reset_recovery: 300 us of reset at ss_cold with channel 2's pair skewed by 10 mV; ``make test-rtl``; phases
     - met on commit 6305579. Before the change, ``reset_recovery --corner ss_cold`` (commit 0ff5942) took the integrator's output difference to 1.33 V and needed 281.3 us from the release to within 20 uV, over the 250 us of offset_settling. With the hold it needs 111.3 us, leaves 0.80 uV 250 us after the release, and the integrator moves by 6.7 mV in reset. ``make test-rtl`` passes 2480 checks, among them both selects off through reset and until the first falling edge after it, and reports 12 failures with off2 low in reset. phases gives 0 slots off the table and a select skew of 10, 14 and 20 ps at tt, ss_cold and ff_hot
   * - R31
     - four lesser points: PSRR without mismatch, main_amp without wire loads, cor_ota_dc away from the integrator's common mode, an output range never measured
     - costs truth of stated figures
     - DC PSRR with the clock running; wire loads on main_amp; cor_ota_dc driven by the integrator; the output range measured
     - offset at two supplies; ac and main_amp_ac; cor_ota_dc; output_range
     - met, recorded. ``offset --corner tt --samples 3 --at vdd=3.2,3.4`` with ``lemfill.psrr`` gives 129.5, 134.5 and 137.3 dB on samples 1 to 3, on the cells of 59abd5d, where the shifts of 0.03 to 0.07 uV are 3 to 7 times the resolution of the period means. main_amp carries 13 wire loads from a 260 um by 155 um floorplan, and ac still gives at least 4.67 MHz, 64.6 deg and 13.34 dB of gain margin (commit 0c80b49). cor_ota_dc now drives cor_ota from the integrator at 1.612, 1.766 and 1.474 V, and on commit 0b7746c the worst tail margin over ±5 mV of correction is 0.215, 0.376 and 0.042 V at tt, ss_cold and ff_hot, which is thin at ff_hot after the longer degeneration asked ±0.41 V. output_range reads 0.45 to 2.90 V at tt, 0.37 to 2.70 V at ss_cold and 0.59 to 3.10 V at ff_hot (open-loop gain within 6 dB, with its feedback resistor, a 1 um by 150 um rppd to mid-input, as load besides 20 pF, commit f5ace43), and the pin table gives 0.6 V to avdd - 0.5 V with that load; the range into 20 pF alone is not measured here and is expected to be narrower at ff_hot, as the resistor lowers the gain at mid-supply more than at the edges

Crossings
---------

The sign-off corners pair slow transistors with the low supply and cold, fast ones with the high supply and hot, and the passives with the transistors. We ran each block's shortest bench and the macro's ac, cmfb and step once outside CI at four crossings that they skip, on commit 1b18e82 (schematic): ff at 85 C and 3.0 V, ss at -40 C and 3.6 V, ss at -40 C and 3.0 V with rppd and cap_cmim at their low extreme (res and cap bcs), and ff at 85 C and 3.6 V with them at their high extreme (res and cap wcs). The corners are in benches/records/crossings.toml, and ``make crossings`` runs the block benches and ac there. Every block kept working, and the rows that these benches judge (the ac rows, the gain-margin rows and cmfb_phase_margin) were met at each of them. The settle, offset, noise and powerup benches were not run there.

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Figure
     - ff, 3.0 V
     - ss, 3.6 V
     - ss, rppd low
     - ff, rppd high
   * - ac: unity-gain frequency at 1.3, 1.8 and 2.4 V (MHz)
     - 6.98, 7.10, 7.17
     - 4.72, 4.82, 4.90
     - 6.87, 7.01, 7.10
     - 4.73, 4.82, 4.89
   * - ac: phase margin, least over the three (deg)
     - 64.1
     - 71.0
     - 65.9
     - 69.9
   * - ac: gain margin, least over the three (dB), second crossings
     - 13.78, 0
     - 13.38, 0
     - 13.28, 0
     - 13.40, 0
   * - ac: main path's gain, least (dB); f_x at 1.3 and 1.8 V (kHz)
     - 119.9; 7.13, 7.20
     - 147.4; 4.95, 5.08
     - 143.3; 7.33, 7.52
     - 135.5; 4.80, 4.86
   * - bias_start: start-up after 90 % (us), supply of seven outputs (uA)
     - 0, 105.5
     - 0.24, 60.3
     - 0.17, 81.4
     - 0.21, 76.4
   * - main_amp_ac: gain (dB), unity-gain frequency (MHz), phase and gain margin
     - 123.7, 6.17, 65.4 deg, 16.4 dB
     - 131.4, 5.86, 70.1 deg, 16.1 dB
     - 132.1, 7.11, 65.9 deg, 16.3 dB
     - 123.6, 5.09, 69.5 deg, 16.5 dB
   * - integrator_ac: gain (dB), swing (± V), CMFB margin (deg)
     - 81.3, 0.60, 60.9
     - 81.4, 0.65, 69.2
     - 81.3, 0.50, 63.3
     - 81.8, 1.15, 67.2
   * - cor_ota_dc: gm_cor (uS), each tail (uA), f_x at gm_ota = 100 uS (kHz)
     - 10.48, 8.70, 5.97
     - 8.72, 4.88, 6.14
     - 10.65, 6.68, 6.19
     - 8.54, 6.25, 5.96
   * - channel_gm: gm (uS), free output common mode (V), CMFB margins (deg)
     - 108.0, 1.474, 74.2 and 66.4
     - 90.7, 1.740, 73.1 and 62.6
     - 108.5, 1.558, 73.4 and 63.9
     - 89.7, 1.631, 74.5 and 64.5
   * - level_shifter: skew (ps), delay (ns); phases: slots off the table
     - 11, 1.32; 0
     - 15, 1.07; 0
     - 15, 2.06; 0
     - 18, 1.07; 0
   * - cmfb: worst margin (deg)
     - 66.3
     - 62.6
     - 63.8
     - 64.5
   * - step: overshoot (%), settling to 1 % (ns), slope peaks
     - 4.47, 94, 1
     - 0.62, 85, 1
     - 3.13, 93, 1
     - 1.12, 115, 1

Two figures sit at the edge of the plan without missing a row. f_x falls to 4.80 kHz with rppd at its high extreme under fast transistors, and to 4.95 kHz at ss and 3.6 V at 1.3 V input, against the 5 kHz that the plan keeps at ss_cold, because gm1 follows the bias's rppd while gm_cor follows cor_ota's. The settling row is taken at tt, where f_x is 5.98 kHz. The integrator's swing within 3 dB of its gain narrows to ±0.50 V with rppd low under slow transistors, against the 0.32 V that a 5 mV correction took at ss_cold in the R1 record.

Trim match
----------

A fixed-seed DC Monte Carlo of the bias and both channels at code 8 (benches/blocks/trim_match.sp), 200 samples with the same seeds at every corner, run once outside CI with ``signoff sim signoff/lemfill.toml trim_match --corner tt,ss_cold,ff_hot --samples 200`` and read with ``python3 -m lemfill.trim_match RUN_FOLDER`` (schematic). The ratios are channel 2's over channel 1's, in %; the drift is each sample's ratio at the corner less its ratio at tt. The trim bus spans -4.0 % (code 0) to +3.5 % (code 15) around code 8, and half a step is 0.25 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - commit a95d97a, ib mirrors at L 2 um
     - commit 8f7017b, tail, trim units, MNB0, MNB1 and MNB2 at L 8 um
   * - tail ratio sigma at tt, ss_cold, ff_hot
     - 2.10, 2.90, 1.62
     - 0.57, 0.71, 0.47
   * - gm ratio sigma at tt, ss_cold, ff_hot
     - 1.26, 1.74, 0.97
     - 0.37, 0.45, 0.31
   * - ±3σ of the tail ratio at ss_cold
     - outside the span by 5.4
     - -2.08 to +2.15, 1.35 inside the span
   * - drift sigma of the tail ratio, ss_cold and ff_hot
     - 0.81, 0.48
     - 0.14, 0.10
   * - worst drift of one sample
     -
     - -0.38 (sample 43)

Drawn channel
-------------

fill_channel is drawn by layout/fill_channel.tcl from its three cells and signed off by ``signoff run signoff/fill_channel.toml`` (SIGNOFF PASS in the ``.ci/run`` of commit 1777312: DRC, LVS, extraction, channel_transconductance 87.6 uS at ss_cold, finger_widths 0, and the layout fault caught by LVS). The macro benches then simulate the extraction with its fingers merged. These runs, each made once outside CI on the commit named, checked that the extraction and the merge serve the benches.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``channel --corner tt,ss_cold,ff_hot`` on signoff/fill_channel.toml, extracted and ``--schematic`` (commit 375e8b7 and later)
     - gm 96.1, 87.6 and 107.1 uS in both views, straight and crossed, and the channel's offset under 0.1 uV without mismatch
   * - ``cmfb --corner tt,ss_cold,ff_hot``, fill_mux replica in 3 um and 0.5 um fingers (commit cd5cae9)
     - replica common mode 1.74 V at tt and 2.62 V at ss_cold, where the loop into the replica had no gain; LVS had passed on the merged widths. The replica now has the schematic's fingers, and lemfill/fingers.py compares every drawn finger with the schematic's
   * - ``cmfb --corner tt``, one device a finger against merged fingers (layout of commit 334f49a)
     - replica margin 58.32 deg against 58.35 deg, unity-gain frequency 18.94 against 18.92 MHz. A first merge that left as at zero on the dummies let the kit recompute their junctions and read 51.3 deg
   * - ``settle --corner tt``, schematic (commit 334f49a), one device a finger (commit cd5cae9, before the replica was redrawn) and merged (commit 1b7b8fb)
     - 161.26, 151.26 and 161.26 us to within 20 uV, residual 1.86, 0.27 and 1.54 uV, 306, 1305 and 412 s of transient analysis
   * - ``ac --corner ss_cold --at input_cm=2.4``, merged (commit 16de729)
     - the operating point failed with a singular matrix at a chop_ota tail, which the ``.ci/run`` of that commit caught; with rshunt=1e14 in benches/ac.sp every ac run converges, and the ac rows read as on the schematic (4.78 MHz, 64.5 deg, 13.36 dB)
   * - ``input_charge`` and ``handover --corner tt,ss_cold,ff_hot``, merged (commit 1777312)
     - c_swap 33.3, 33.1 and 33.8 fF; handover step -7.0, 28.1 and -21.1 ps, loss through the short 20.1, 21.7 and 17.5 ps

Two things in the extraction are not the layout's. Magic books each signal net's Metal1 area and perimeter as the source junction of one fully shorted charge-injection dummy on that net (for example 4.5 pm² and 40.8 um on chopped_p before the chopper was redrawn, 2.8 pm² and 31.7 um after), so the junction capacitance of the switched nodes errs high by about 2 to 4 fF a net. And it leaves as at zero on other dummies, where the kit's MOS subcircuits then compute all four junction figures from the finger's width; the merge gives such fingers the same figures.
