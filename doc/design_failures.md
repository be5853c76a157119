# Design failures

Each entry gives what failed, its cause and its fix. Entries without a fix are still open.

## Phase generator bench never left reset

The bench declared rst_n with an initial value of 0. Icarus then saw no falling edge on rst_n, so the asynchronous reset never acted and every output stayed unknown. rst_n is now declared without a value, so its first assignment is an edge from X to 0.

## $isunknown flagged known outputs

Under `iverilog -g2012`, `$isunknown` on the concatenated outputs reported unknowns on values that printed as 0 and 1 (392 false reports). The bench now tests `(^{ch1, ch2, sel}) === 1'bx`, which Icarus evaluates correctly.

## main_amp input pair starved its tail

A first pair of w=20 l=40 needed about 1.7 V of Vgs, which put the tail in triode at 0.12 V with 56 uA. Gain was 56 dB and the unity-gain frequency 0.87 MHz. The pair is now w=120 l=8 (960 um2 a side), giving gm1 = 0.343 mS with the tail at 0.75 V.

## main_amp cascodes out of saturation

The PMOS cascode gate sat at 0.53 V, forcing the PMOS cascodes into triode, and the NMOS cascode had 0.2 V under an output gate at 0.75 V. The PMOS cascode diode is now l=1.5 um (gate at 1.65 V), the folding sources are w=36 to keep 0.45 V, and the NMOS sinks are w=32 l=2 with their cascode gate at 1.23 V. Gain rose from 77 dB to 98 dB.

## main_amp bias mirrors at half current

Doubling the PMOS reference diode to w=4 halved the current of the mirrors that set the NMOS cascode and class-AB bias. Those mirrors were doubled to w=4 as well.

## bias reference too strong

An rppd of l=40 um gave 86 uA an output, since the current goes as 1/R² in strong inversion. The resistor is now l=150 um, for 9.7 uA at tt.

## level_shifter skew from the latch

The first cut drove out from one latch node and out_b from the other, each through two inverters, with the cross-coupled pair on the outputs. The skew was about 300 ps at tt, because a latch node falls through its NMOS at once but rises only through the weak PMOS after the other node has fallen, and the output pair could not overcome the drivers. A stronger latch PMOS brought tt to 16 ps but left the latch unable to flip at ss_cold. Both outputs now start from one latch node, one inverter apart, and the driver widths set equal rise and fall, which gives 13 ps at tt, 15 ps at ss_cold and 18 ps at ff_hot.

## integrator folding sources and sinks at the edge of saturation

The first cut set the PMOS cascode gate with a w=1 l=2 diode and the NMOS cascode gate with a w=1 l=4 diode, both at 2.5 uA. That left 0.28 V across the PMOS folding sources and 0.25 V across the NMOS sinks, only 0.04 V and 0.07 V above their Vdsat. The diodes are now l=5 and l=8, which puts 0.54 V and 0.42 V across them at tt and keeps at least 0.19 V of margin at ss_cold and ff_hot.

## cor_ota transconductance low

With four rppd segments of l=168 um, gm_cor was 4.68 uS against 5.4 uS. The pair's body effect (gmb/gm about 0.2) scales the degeneration, so gm_cor is about 1/((1 + gmb/gm) R/2 + 1/gm) and not 2/R. The segments are now l=144 um (293 kOhm in all), for 5.36 uS at tt.

## Offset loop ran away in the joined macro

The first join connected cor_ota's out_p to cor_p. With a 2 mV skew the integrator ramped the wrong way and the period-mean error grew from -3.2 mV to -6.8 mV in 30 us (settle bench shortened to 40 us, tt). cor_ota draws more current from out_p when in_p is high, which lowers the buffer's output, while a positive input error makes the integrator's output difference rise. Its outputs now cross (out_p to cor_n), and the same bench settles with a time constant of 26 us.

## chop_ota folding node collapsed

The first netlist sized the bias mirrors in fingers of 2.5 um against a reference diode of 0.5 um fingers at 0.2 uA/um, so each mirror gave half its intended current. The folding sources delivered 6.7 uA against a 10 uA input device, the folding node fell to the tail and the cascodes carried nothing. Every mirror of ib now counts the diode's 0.5 um fingers.

## chop_ota outputs beyond the CMFB's range

With 16 units in the fixed folding sources the PMOS side gave 3.3 uA a side more than the input pair and sinks took, because the NMOS mirror that feeds the PMOS reference runs at 1.9 V more drain voltage than the ib diode and carries 14 % more. The CMFB controls only 4 uA a side and could not take it back, so the free outputs sat at 1.76 V. The fixed sources are now w=34 um (about 15 uA), and the free outputs sit at 1.595 V at tt.

## chop_ota reference moved the wrong way at ff_hot

The first CMFB reference fed its diode from the rhigh divider, whose current rises at ff_hot, so the diode's Vgs rose with avdd instead of falling and vref spanned 1.53 V to 1.77 V over the corners. The diode now takes 4 uA from the bias mirror and falls at ff_hot, and the free outputs span 1.55 V to 1.66 V.

## chop_ota CMFB margin into the replica

With a CMFB pair of w=2 l=1 the loop crossed at 30 MHz with 51 deg of margin while the replica loaded the outputs, short of the 60 deg aim. The pair is now w=1 l=1, which gives 59 deg at 24 MHz there and 70 deg at 14 MHz into the integrator's stand-in at tt.

## fill_channel handover charge below the solver's tolerance

At reltol=1e-4 the handover bench read -22 ps from a 1.05 us window, since an error of 1e-4 of the 190 nA signal current, integrated over the window, exceeds the charge sought. The bench now integrates 210 ns around each edge and runs its transient at reltol=1e-6. On the same schematic a run at 1e-5 over the long window read -5.5 ps against -5.1 ps.

## Macro transient stopped at a reset edge at ff_hot

With 100 ps ramps out of the d_cosim's dac_bridges, the settle bench stopped at ff_hot with "timestep too small" on the output of the kit's buffer after the logic, 5 ns after rst_n fell. Holding the steps at 2 ns got it through, at 21 CPU minutes a corner. The bridges now ramp in 500 ps into the buffers, which square the edges again, and the bench runs with ngspice's own step control at all three corners.

## main_amp and chop_ota noise at 10 kHz

The noise bench of the joined buffer reads 49.3 nV/rtHz at 10 kHz at tt, against 25 nV/rtHz, with the chop_ota at its white level and without the 1 kOhm source. main_amp gives 44.0 nV/rtHz of it, and its flicker part alone is 41.9, mostly from its PMOS folding sources (MPF1, MPF2) and NMOS sinks (MNS1, MNS2) at about 20 nV/rtHz each, since at 10 kHz the offset loop no longer holds the main path down. The chop_ota's white floor is 36 nV/rtHz at 1 kHz, below f_x, and 18.9 at 10 kHz, against 21 and 9.5 in the plan, because its folding sources and sinks each add more white noise than an input device. No cell was changed: the main amplifier's folding sources and sinks need less gm for their current (longer devices or rppd degeneration) and more gate area, and the chop_ota's folding branch needs less gm.

## lemfill power-up through the supply ramp

With the start-up branch cut, the first macro deck of the powerup bench stopped at 0.51 us with "timestep too small" at inp, as the level shifters switched at a low supply while the unbiased OTAs left their nodes floating. A run that crashes judges nothing, so the deck set rshunt=1e12 (1 TOhm from every node to ground), after which the intact macro stopped the same way at ff_hot, at 0.35 us. Breakpoints every 2 ns up to 2 us now hold the step short through the ramp and the reset, and both versions run to the end at every corner tried.

## fill_channel input charge read from the saved current

Integrating the saved inp current after the run read a known 38.3 fF cap_cmim, switched by the input chopper, as 36.6 fF at reltol=1e-4 and 38.9 fF at 1e-6, since the switching spikes dominate that integral. The input_charge bench now copies the current into a 1 pF counter that the solver integrates, and subtracts each counter's drift over the 500 ns before an edge. It reads the capacitor as 39.1 fF at tt, 42.6 fF against 42.0 fF at ss_cold and 35.2 fF against 34.6 fF at ff_hot.

## fill_channel handover step tied to the current window

The first handover bench took the signal current from microsecond-long averages away from the edge, and its step at tt moved from -14 ps to -9 ps when the 210 ns window was widened to 400 ns, because the integrator's ramp moves the current by about 2e-4 a microsecond. The current is now read in two 100 ns halves on either side of the window and carried into it along their slope, and the same widening moves the step by 0.8 ps (-18.9 ps against -19.7 ps). The second transient, with the shorts held open, stopped with "timestep too small" at a handover at a 2 ns maximum step, and both transients now run at 1 ns.

## chop_ota output resistance let the integrator's offset through

The offset bench read 15 to 252 uV at tt over eight mismatch samples, against 20 uV, and every sample had settled. Skewing one integrator input device by 5 mV without mismatch moved the offset by 230 uV, while clearing the mismatch of both chopped OTAs' input pairs left it unchanged. The cause was the chop_ota's resistive common-mode sense, two 200 kOhm rhigh resistors from the outputs to the sense node, which loaded the outputs with 400 kOhm differentially. The integrator's input offset sits across the active OTA's outputs, chopped, so it drew a current that the output chopper turned into a DC error of about Vos_int/22 at the input. The chop_ota now senses each output with a pair of its own (MC1 to MC4) and puts no DC load across its outputs. The same 5 mV skew then moved the offset by -3.1 and +2.6 uV, and channel_gm's CMFB margin stayed at 69.6 deg (57.4 deg into the replica).

## Buffer run started from a railed integrator input

With the chop_ota's outputs no longer loaded, the operating point of the offset bench, which held only the integrator's outputs, let a chopped OTA's offset drive the integrator's inputs to a rail. At the release the integrator's outputs jumped by up to 2.6 V differential, and a sample was still drifting by 2.6 uV a period at 250 us. The buffer run now holds the integrator's inputs at their common mode as well, through the operating point only. The same two mismatch samples then peaked at 0.05 and 0.17 V and drifted by under 0.1 uV a period at the end.

## main_amp, chop_ota and cor_ota noise at 10 kHz (input_noise)

The first attempt kept W/L and took main_amp's folding sources to 144/8 and its sinks to 128/8, with their bias mirrors at the same L. The noise bench read 29.4 nV/rtHz at 10 kHz at tt (schematic), with main_amp down from 44.0 to 18.7, but the sinks' 2 x 1024 um2 of gate on fold_left put the mirror pole near the unity-gain frequency. main_amp_ac fell from 80.2 to 65.2 deg and from 5.30 to 4.90 MHz, and the macro's ac bench read 4.73 MHz at tt against 5.0. The other blocks alone still came to about 23 nV/rtHz, so main_amp could not meet the row by itself.

The second attempt made the sinks 40/8, whose higher Vov lowers their gm at a fifth of that gate area, and raised vcn with MNB3 at 1/2.5 so that they keep their Vds. The folding sources went to 216/12. In chop_ota the PMOS reference group went to L = 8 um with vcp lowered, which halves the folding sources' gm, and the sinks now mirror a stacked reference (MNBS under MNB3) on the 2 uA of MPB3 at a Vdsat near 0.35 V, which cuts their gm from 163 to 40 uS. cor_ota's tails and their mirror went to L = 8 um. The noise bench reads 23.7 nV/rtHz at tt (schematic), which meets the row's 25 but not the 22 sought. Its shares are main_amp 18.0, chop_ota 13.7, switches 5.8, cor_ota 3.8 and integrator 1.4. The white noise of main_amp's input pair and folding sources (5.4 and 5.7 a device) and chop_ota's input pair are the floor that is left, and the sources have no headroom for a higher Vov under the class AB gate.

Three steps on top of the second attempt were tried and undone, each at tt on the schematic. main_amp's input pair at 180/12 gave 22.8 nV/rtHz, but main_amp_ac fell to 61.4 deg from the added drain capacitance on the folding nodes. Its sinks at 60/12 gave 22.9 nV/rtHz with 4.78 MHz and 62.9 deg in main_amp_ac. chop_ota's CMFB sources and their diodes at L = 3 um took channel_gm's CMFB margins to 40.0 and 31.9 deg.

The third attempt lengthened chop_ota's PMOS reference group to L = 16 um with vcp lowered again (MPB2 at 1/10), its sink reference and sinks to L = 8 um, and cor_ota's tails and their mirror to L = 16 um. The noise bench reads 23.0 nV/rtHz at tt (schematic), 20.9 at ss_cold and 24.9 at ff_hot, with main_amp 18.0, chop_ota 12.8, switches 5.8 and cor_ota 2.9 at tt. chop_ota's folding sources fall to 4.3 and its sinks to 3.3 nV/rtHz, so what is left is main_amp's input pair, sinks and sources (8.3, 7.1 and 6.6 a device), chop_ota's input pair and CMFB sources (6.0 and 4.1), and the input switches. Each of those costs main_amp's phase margin or the CMFB's, as above, so 22 was not reached.

## Noise resizing not kept, power-up too slow

With the third attempt above in place (commit 0fe9eb8) the powerup bench no longer finished inside its 15 minutes at tt. Run alone, its macro deck took 7 CPU minutes for the first 5 us after the supply ramp, with 34,715 time points against 4,878 for the first 3 us at a steady supply, while the settle bench of the same circuits ran normally (121.3 us, 0.21 uV at tt). The cause was not found in the time there was, so the three cells went back to their earlier sizes, and the input_noise row stands in signoff/pending at 48.9 nV/rtHz, with 23.0 nV/rtHz as the best figure of the attempts.

## main_amp loop gain rising again past the crossover (R26)

main_amp_ac at tt fell to about -15 dB near 30 MHz and rose again to -5.1 dB at 85 MHz, with 13.2 dB of gain margin at 63 MHz. With the folding sources and sinks of 0fe9eb8 the same bench read 1.1 dB of gain margin, and the buffer oscillated at 63.5 MHz in the powerup bench. The resonance is the local loop that the Miller capacitors close around the output stage, from out through CCP and CCN, the cascode sources cor_n and sink_right, MPC2 and MNC2, the gate nodes gate_p and gate_n, and MPO and MNO back to out. Above gmc/(2π Cc), about 10 MHz, the capacitors are shorts and each cascode passes gmc v(out), so the loop becomes gmc gm_o/(s² C_gate C_L), a double integrator whose only damping is the cascodes' conductance against the 20 pF load. Broken at the output devices' drains, that loop crossed 0 dB at 84 MHz with 7 deg of phase margin. Both gate nodes swing together there, and the class-AB pair MPAB and MNAB, which conducts only their difference, adds little.

The cascode nodes do not set it. A wider MNC2 or MPC2, or 1 pF on sink_right or cor_n, moved that margin by a degree. An rppd in series with CCN lowers gmc and made the peak worse (-3.6 dB with 164 Ohm, +0.1 dB and a second crossing with 552 Ohm), and so did moving capacitance from CCN to CCP. On the old sizes, 0.5 pF from gate_p to avdd damped it (gm_db 16.6 dB, peak -21 dB with the noise sizes of 0fe9eb8 at tt).

With the new sizes below, whose output devices are longer and whose sink mirror is faster, the NMOS half sets the local loop. A snubber from gate_n to vss (RDN, 2 kOhm of rppd, in series with CDN, 2.9 pF of cap_cmim) is resistive above 30 MHz and lifts the local loop's phase margin from 12 to 40 deg at tt. The alternatives each cost more:
- 0.5 pF from gate_p to avdd reached 23 deg and slowed the output stage.
- The same capacitance through 2 kOhm reached 57 deg but cut main_amp_ac to 65 deg of phase margin and 9.7 dB of gain margin.
- 1 pF from out straight to gate_n gave 16.8 dB of gain margin but took 5 % off the unity-gain frequency.
- The class-AB pair and its references at L = 2 um lowered the ac bench's gain margin at ss_cold and 2.4 V from 12.9 to 10.2 dB, and at L = 0.75 um raised it by 0.75 dB only.

main_amp_ac reads a peak of -16.0 dB at 46 MHz and 16.0 dB of gain margin at tt (schematic, bde3ae9). The ac bench reads at least 13.7 dB and no second crossing at every corner from 1.3 V to 2.4 V, short of the 14 dB aimed at only at 2.4 V (13.71 dB at tt and at ss_cold). Its small step overshoots by at most 4.3 % (ff_hot) with one peak in the edge's slope.

## main_amp noise, gain and bandwidth budgets (R22, R23, input_noise)

main_amp gave 43.3 nV/rtHz of the buffer's 48.9 nV/rtHz at 10 kHz (noise bench, tt), and its own gain was 82.6 dB at ff_hot, because MPC2 and MPF share only VSG of MPO, which falls to 0.78 V there. The cell now has the following, besides the snubber above:
- a 320/6 pair at 60 uA a side (gm1 0.63 mS against 0.34 mS) on a 120 uA tail at 2.5 uA/um
- folding sources of 160/8 and sinks of 30/6
- cascodes twice and three times as wide as before
- output devices at L = 1 um
- Miller capacitors of 8 pF each

Its share reads 13.7 nV/rtHz at tt (estimate from .noise, schematic), and the whole buffer 18.3 nV/rtHz. The longer output devices raise VSG of MPO to about 1.0 V and VGS of MNO to 0.9 V. Every folding source, sink and cascode then keeps at least 0.07 V over its Vdsat at each corner with the bias's own current (7.2, 9.7 and 13.2 uA). main_amp's gain is now at least 121 dB in main_amp_ac and in the ac bench at every corner and over the input range. At 1.3 V the tail keeps 0.14 V over its Vdsat at ss_cold.

The folding sources' 2 x 1280 um2 of gate put about 14 pF on vbp, which MNB1's 10 uA took 2 us to pull down after the supply ramp. Until then the folding nodes collapsed, the output sat at avdd from 1.0 to 2.1 us, and the offset loop was left 5.5 mV to remove at its own time constant of 49 us. MNB1 and MPB1 now carry 20 uA. The output leaves avdd at 1.35 us and sits 2.4 mV low at 2 us (a 5 us copy of the power-up deck at tt).

These steps did not reach their targets, each at tt on the schematic unless named:
- A 240/5 pair at 100 uA with sources of 144/8 and sinks of 40/8 gave main_amp 14.6 nV/rtHz, but the ac bench read 4.58 MHz at ss_cold and 4.47 MHz at 1.3 V, against 4.6 MHz.
- A 320/6 pair gave 13.5 nV/rtHz and a 400/6 pair 12.5 nV/rtHz, but main_amp_ac fell to 65.8 and 63.7 deg. The sinks' 2 x 320 um2 of gate on fold_left put the mirror pole near 16 MHz. Sinks of 30/6 gave 4.5 deg back but let the local resonance through (10.5 dB of gain margin) until gate_n was damped.
- With the cascodes widened, MPB2 at 1/2 and MNB3 at 1/3.5 centred the headroom at tt but left MPC2 and MNC2 in triode at ff_hot with 13.2 uA of bias. MPB2 stays 1/1.5 and MNB3 is 1/2.8.

The larger gm1 moves the offset loop's crossover f_x to 3.32 kHz at tt, 3.17 kHz at ss_cold and 3.77 kHz at ff_hot (ac bench), and a ±5 mV correction now asks ±3.2 uA of cor_ota. Both are for cor_ota to restore. At 10 kHz the lower f_x also lowers the shares that reach the input through the stabilization path (chop_ota 11.5 nV/rtHz), and those shares return with f_x.

## ac bench composite sweep at tt and 2.4 V

With main_amp's gain at 134 dB the composite loop gain reaches 240 dB at 1 mHz. At tt and 2.4 V input the bench's first sweep (1 mHz to 100 MHz through 1e15 H and 1e6 F) jumps by up to 100 dB between neighbouring points. It printed ugb_mhz 4.68, pm_deg 770.8 and fx_khz 123.3 on bde3ae9. The 200-points-a-decade sweep of the same run is smooth and gives 5.89 MHz and 68.1 deg. A copy of the deck with KLU ran smooth and read 5.89 MHz, 68.1 deg and 3.37 kHz, and one with 1e12 H and 1e3 F agreed with it on the earlier sizes. The old cell shows two such jumps of 9 dB at the same point. A first fix with 1e12 H and 1e3 F read clean at the three corners on commit ffe7d92, but it leaves the loop closed through the break below about 10 mHz, where the ratio rests on the difference of two nearly equal voltages, and with KLU that deck read 24 to 31 MHz and phases beyond 360 deg. The bench now keeps 1e15 H and 1e6 F and runs on KLU, and at tt, ss_cold, ff_hot and ff at 3.0 V, each at 1.3, 1.8 and 2.4 V input, its first sweep agrees with the 200-points-a-decade sweep within 0.01 MHz and 0.02 deg (commit 1b18e82).

## chop_ota input pair offset and white noise

The 2 um × 0.5 um input pair gave the chopped OTA an offset sigma of about 10 mV, and the offset bench's ripple at F_CH reached 2.9 mV from peak to peak over its eight samples. The pair now has nine times the gate area. A first cut kept W/L at 4 (6 um × 1.5 um), and channel_gm read 80.8 uS at tt, because the longer device carries less current a square at the same gm/Id. The pair is now 7.5 um × 1.2 um (ng = 2), which gives 98.4 uS at tt and a worse-edge c_swap of 20.0 fF at tt, 20.1 fF at ss_cold and 20.7 fF at ff_hot (input_charge). A DC Monte Carlo of the chop_ota alone (200 fixed-seed samples of the kit's mismatch model at tt, outputs held at 1.6 V) reads an input offset sigma of 10.9 mV before and 3.3 mV after. The pair's own threshold difference is 9.8 mV and 3.1 mV of those, and the other devices give 3.6 mV and 0.9 mV. Scaled by that sigma and by the gm, the worst ripple of 2.9 mV becomes about 0.85 mV. The offset bench was not run, and since a device was added its eight samples are new draws, so their worst can land above or below that.

The noise sizes of commit 0fe9eb8 (PMOS reference group at L = 16 um, vcp lowered, sinks at L = 8 um on a stacked reference) were restored with the larger pair. The noise bench then read share_chop_ota_nv = 13.2 nV/rtHz at tt (an estimate from .noise, schematic), against 12. The pair gave 6.1 a device, the folding sources 4.5, the CMFB sources 4.3 and the sinks 3.4. The CMFB sources and their diodes are now W/L 1/2 and no longer 10/1. That cuts their gm from 41 to 11 uS and leaves less gate on vcmfb than before, where the L = 3 um attempt had added gate. The PMOS reference group and the folding sources now have half their width at L = 16 um, for 28 uS in place of 41, with MPB2 at 1/14 to keep 0.3 V over their Vdsat. The sinks and MNBS have half their width as well, for 20 uS in place of 29. MNB3 is widened to 16/0.5 and MNC narrowed to 1/1, so that the sink node sits 0.36 V below vsink and both the sinks and the cascodes stay in saturation. The noise bench reads 11.4 nV/rtHz at tt, and channel_gm's CMFB margins rise to 74.1 and 64.6 deg at tt. The macro's cmfb bench reads 64.5, 64.6 and 63.8 deg at tt, ss_cold and ff_hot.

## Handover loss figure at ss_cold after the chop_ota resizing

With the resized chop_ota the handover bench reads lost_ps = 24.0 ps at ss_cold (channel 2, 6.4 ps for channel 1), against -1.84 ps before, while tt and ff_hot stay at -0.56 and -0.09 ps and the step figures stay within 9 ps. The figure is the difference between the bench's two transients, and saved waveforms show that those two runs already start from different operating points. At time zero the OTA outputs of channel 2 sit at 1.582 V and 1.591 V common mode, 59 mV and 27 mV differential, with vcmfb at 1.794 V and 1.817 V, and before the resizing both runs start from the same point to five digits. The likely cause is that .ic holds the integrator inputs at 1.6 V through the operating point while the chop_ota's CMFB aims at about 1.53 V at ss_cold, so the operating point is poorly defined in the common mode, which then settles slowly through the integrator (the cmfb bench gives the OTA's common-mode loop into the integrator a crossover near 80 kHz). Just before channel 2's hand-back at 3.75 us both runs agree again at its idle node, but they differ by 13 mV of common mode after it, and that difference turns into about 1 nA of differential current over the following 2.5 us. The charge counted as lost is therefore mostly the two starts' difference, not charge through the short. No change was made, because the fix belongs in the bench (the same operating point for both transients, or a start nearer the settled common mode), which changes what lost_ps measures. This item is open.

## Long macro transients over their CPU budget

At commit fb357c8 the settle run at tt took 230,050 Newton iterations over 64,977 accepted time points, 21.6 CPU minutes on the shared 8-core machine, and the settle run at ss_cold did not finish inside its 30 minutes there (it read 121.26 us and 0.229 uV after 32.4 CPU minutes with the limit raised in a scratch copy). Two thirds of the points were steps under 100 ps in the 2 ns from 5.5 ns after every clock edge, where the logic's outputs switch the buffers, level shifters and choppers. Most of the others sat at 10 ns, the maximum step that tstep sets by default. XSPICE lowers trtol to 1 in any deck with A devices.

The buffer run and the powerup macro deck now set xtrtol=7, which restores ngspice's default trtol and halves the number of steps at the edges, take a maximum step of 100 ns, and use KLU, which takes the same steps as the default solver in about 10 % less time. The settle run at tt then takes 115,319 iterations over 25,332 points and 10.5 CPU minutes. Against the old runs, every period mean of the error moved by under 0.01 uV at tt and ss_cold and on the first two offset samples, the integrator outputs by under 1 uV, and the ripple over the last period by under 2 %. At ff_hot only the first period moved by more (0.023 uV, and 2.4 uV on the integrator outputs), because the old run's second ch1 edge came 1 ns later than every other one. The powerup macro deck also ends at 43 us, after the ch1 rise at 42.5 us, so idd and the final bias currents are means over two chopping periods from 22.5 us instead of three. idd_ma and the bias currents read the same to five digits at every corner, t_macro_us moved by under 0.4 %, and the open start-up fault still reads 1038 us at every corner. The time-outs of settle and offset are now 25 minutes and that of powerup 10, about twice the slowest new run here.

Three other cuts were not made:
- A shorter offset run. Sample 1 still moved by 0.08 uV a period at 250 us, and a 200 us run would end on the period mean at 191.26 us, 3.25 uV against 4.33 uV.
- A start nearer the settled state for the offset bench. The settled integrator outputs differ from sample to sample, and d_cosim allows the deck no analysis besides the transient. Its operating point, with the integrator left free, would null the offset of a chopped OTA (about 10 mV) instead of the main amplifier's.
- Fewer saved nodes. The buffer run saves five vectors, and their output is a small part of the time.

## Macro operating point failed with the snubber's resistor on gate_n

After main_amp's snubber and the new cor_ota and chop_ota were joined, the operating point of the macro failed at some points with "Transient op failed, timestep too small", every node at nan: the settle bench at ss_cold, the ac bench at tt and 2.4 V and at ss_cold at every input common mode, and the crossing of ff and 3.0 V at 1.3 V. Taking RDN and CDN out of the netlist made the failing point at tt converge. RDN sat between gate_n and damp_n, a node that only RDN holds at DC, and with RDN placed on the vss side of CDN (the same series RC) every point converged on KLU. The default solver still failed at ss_cold, so the frozen benches that run .ac or a transient (ac, step, cmfb) now use KLU, as the buffer run and the powerup macro deck do, and all four frozen benches give the operating point a first guess with .nodeset on the integrator's inputs and outputs. The noise bench keeps the default solver, because KLU breaks .noise, and converges at tt, where its row is taken. The settle bench's operating point at ss_cold, with the integrator held by .ic, converged once the buffer run used KLU and not before.

## Noise estimate without the chop_ota's folded flicker

lemfill/noise.py dropped all of channel 1's chop_ota flicker, as if chopping moved it out of band. The pair's flicker corner sits near 250 kHz, above F_CH, and the output chopper folds the OTA's noise at kF_CH ± 10 kHz back to 10 kHz with a weight of (2/kπ)². The noise bench now sweeps .noise from 10 kHz to 510 kHz in steps of 20 kHz and adds each chop_ota device's flicker at those points for k = 1, 3 and 5. A device's flicker at f is taken through the 10 kHz path by the ratio of its own thermal noise at 10 kHz and at f, since both sources sit across the same terminals. On the cells of commit 59abd5d the counted figure is 23.8 nV/rtHz at tt (folded flicker 15.9, white 11.1), against the 17.7 printed before. The pair gave 88 % of the OTA's flicker.

We took the margin back in three attempts (noise bench at tt, input_charge at tt, schematic):

| Attempt | Change | en_10k (nV/rtHz) | c_swap (fF) | settle at ss_cold |
|---|---|---|---|---|
| 0 | cells of 59abd5d, folded flicker counted | 23.8 | 20.0 | 121.3 us, 1.02 uV |
| 1 | cor_ota degeneration 4 × 115 um, f_x 4.1 kHz | 20.0 | 20.0 | 211.3 us, 11.9 uV |
| 2 | degeneration 4 × 95 um, f_x 4.9 kHz; CMFB sources 2/4, sinks 4/16 | 21.3 | 20.0 | 181.3 us, 4.41 uV |
| 3 | as 2 with the CMFB sources back at 1/2, pair 8.4/1.34 (11.3 um² a side) | 20.7 | 23.5 | 181.3 us, 4.85 uV |

Attempt 1 met the noise aim but left the settling with 16 % of margin and a residual of 11.9 uV, because the loop settles more slowly than 1/f_x alone predicts. In attempt 2 the four times larger CMFB sources put four times the gate on vcmfb, and channel_gm's CMFB margins fell to 47.8 and 36.2 deg (74.1 and 64.6 before), so they went back to 1/2. Lowering f_x also raises main_amp's share at 10 kHz (12.4 to 13.0 nV/rtHz), since less of the main path's own noise is corrected there. Attempt 3 is the landed one.

## Recovery from a long reset

In reset ch1, ch2 and sel were low, so channel 2 drove the integrator with both choppers static and the loop followed that OTA's own offset. The reset_recovery record (300 us of reset at ss_cold, channel 2's input pair skewed by 10 mV) took the integrator's output difference to 1.33 V, and the period-mean offset needed 281.3 us from the release to stay within 20 uV, with 61.4 uV left 250 us after the release (commit 0ff5942). The phase generator now has one register and one level shifter for each channel's select. on1 selects channel 1 and off2 deselects channel 2, both take ch1 XOR ch2 on the falling edge while running, and in reset on1 is low and off2 high, so both channels sit on their replicas and the integrator holds. The same record then gives 111.3 us and 0.80 uV, with the integrator within 6.7 mV of its start through the reset.

A first cut drove channel 2's select from the true output of a second shifter whose input was the inverse of channel 1's. The phases bench then read 773 ps between on1 and on2 at a handover at ss_cold (40 ps at tt, 183 ps at ff_hot), because a rising output of one shifter was timed against a falling output of the other, and that skew has the same sign at both handovers, which folds at 4 F_CH. Both shifters now take the same input, and channel 2 takes its select from the complementary output, so that a handover is timed by out against out_b of two equal shifters: 10, 14 and 20 ps at tt, ss_cold and ff_hot.

With the two shifters the handover bench's operating point failed at ss_cold ("timestep too small"). The bench now runs on KLU, as the macro benches do.

## Tail mirror at L 8 um

A tail mirror and trim units lengthened from L 2 um to 8 um at the same W/L (16 times the gate area) brought the trim_match Monte Carlo's tail-ratio sigma at ss_cold from 2.90 % to 0.71 % and its drift sigma from tt from 0.81 % to 0.14 %. MNB0's gate also biases MNB1, MNB2, MNCT and MNCT2, which stayed at L 2 um, and the longer MNB0 raised that gate by 11.3 mV at ss_cold. The channel's supply current there rose from 58.8 to 70.8 uA and its free output common mode from 1.527 to 1.649 V. That change was not taken.

Every ib-gated device at L 8 um (MNB0, MNB1, MNB2, the tail, its trim units and the CMFB tails MNCT and MNCT2, all at their old W/L) kept the currents and met the Monte Carlo, but channel_gm read the replica CMFB margin as 55.0, 54.8 and 54.5 deg at tt, ss_cold and ff_hot, against 64.0, 64.2 and 63.3 before. With MNCT and MNCT2 back at 20/2 um and the others at L 8 um, channel_gm at tt reads 61.6 deg and a supply current within 1.2 % of the all-L-8 figure, so the CMFB tails at L 8 um, four times wider, had cost those 6 deg; their larger drains on the CMFB pairs' sources are the likely cause, not checked further. The CMFB tails' current needs no matching, so they stay at L 2 um. The powerup bench, whose macro carries the larger gate on each ib node, ran at the three corners (README, results table); bias_start loads the bias with small diodes and does not see it.

## chopper tap ring against the switch gates

The first chopper layout failed pSD.j and pSD.j1 (pSD within 0.40 um of an NMOS gate in ThickGateOx), because the p-tap ring's implant came within 0.25 um of each switch gate, and pSD.e with Cnt.g1 and Cnt.g2, because Magic grows pSD 0.4 um round every sg13_hv_pmos gate and the PMOS implant ran onto the n-tap ring. Both rings now sit 1.01 um from their row's centre line. The dummies' outer contacts had Metal2 pads of 0.088 um², under the 0.144 um² of M2.d, and now have no via, since their Metal1 short carries them.

## fill_mux rings and rails

The mirrored n half of fill_mux got its tap ring from the p half's coordinates with top and bottom swapped, so the contact insets grew past the diffusion (240 Cnt.c errors); the ring helper now sorts its corners. The n-well enclosed the n-tap by 0.4 um where NW.e1 asks 0.62 um inside ThickGateOx. The inner ring edges had no contacts where the device columns cross them, which broke LU.d; single-contact islands at most 12 um apart now tie them. A via pad of the replica's PMOS diode landed on the int track below it and shorted avdd to int_p and int_n in LVS; the pad now sits 0.9 um higher.

## Swapped input capacitance of the first drawn channel

The first extraction of fill_channel gave c_swap = 43.6 fF at tt and 44.2 fF at ff_hot (input_charge), over the 40 fF a channel that the IMD budget allows, against 23.5 fF on the schematic. The wiring of the swapped nodes (chopped_p and chopped_n) came to about 37 fF a net: 100 um Metal3 columns from the input chopper at the channel's south edge up to the chop_ota inputs, 15 fF of Metal2 and Metal3 inside chop_ota, and 13.5 fF inside the chopper on a 0.56 um track pitch. The small cells are now raised level with the pins they join, chop_ota takes each input on one 0.2 um Metal3 track to its gates (11.7 fF), and the chopper runs its b straps straight between the rows on a 1.2 um pitch (7.3 fF). c_swap is now 33.1 to 33.8 fF over the corners. About 2.4 fF a net of what remains is not real: the extraction books the Metal1 area and perimeter of each signal net as the source junction of one fully shorted charge-injection dummy on that net.

## Replica fingers narrower than the schematic's

LVS compares merged widths, so it accepted a fill_mux replica drawn in mirrored halves whose fingers were narrower than the schematic's: MRP and MRN in 3 um fingers where the schematic has 6 um, and the 1 um mirror devices MRD and MRM as two 0.5 um halves. The narrow-width threshold shift moved the replica's mirror ratios, and on the extracted channel the idle channel's output common mode rose from 1.64 V to 1.74 V at tt and to 2.62 V at ss_cold, where the CMFB loop into the replica lost all its gain (cmfb bench). Every drawn finger now has the schematic's finger width, which is checked against the schematic on each extraction.

## Extracted channel four times slower in the long transients

Magic's extraction lists every finger as its own transistor, 649 in each channel against 130 devices of the schematic. A settle run at tt on that netlist took 1305 s of transient analysis with 28,436 accepted steps, against 306 s and 25,489 steps on the schematic, so the cost came from the device count and not from the steps. Eleven such runs would have put CI at about 250 CPU minutes. lemfill/merge_fingers.py now merges the fingers of each device into one instance with ng fingers, their summed width and their junctions, and lemfill.toml gives that netlist as the channel's extraction. The same settle run takes 412 s. The kit's MOS subcircuits compute all four junction figures when as is zero, which Magic writes on the charge-injection dummies, so a first merge that summed those zeros left the rep_p dummy without its booked area and moved the replica CMFB margin from 58.3 to 51.3 deg at tt; each such finger now takes the kit's own figures before it is summed, and the margin reads 58.35 deg against 58.32 deg on the netlist of one device a finger.

## ac operating point at ss_cold and 2.4 V input on the merged extraction

The `.ci/run` of commit 16de729 failed gain_margin and second_crossings because the ac bench's operating point did not converge at ss_cold and 2.4 V input on the channel with merged fingers (gmin and source stepping failed after a singular matrix at a chop_ota tail), while the netlist of one device a finger converged there. More iterations, gmin or source steps and first guesses for the channels' outputs did not help. benches/ac.sp now sets rshunt=1e14, 100 TOhm from every node to ground, which carries 30 fA at most, and every ac run converges with the rows as on the schematic.
