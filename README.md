# Lemfill

Lemfill is a chopper-stabilized precision operational amplifier hard macro for IHP SG13G2, built from sg13_hv MOS on a 3.0 V to 3.6 V analog supply, for -40 C to 85 C. It suppresses chopper-induced intermodulation by quadrature fill-in. Two identical chopped OTAs, chopped 90 degrees apart, take turns at driving the integrator of the offset loop, so that the integrator never sees the spike that an OTA makes at its own chopping edge. A four-bit tail trim on the second channel matches the two channels in production. Chopping runs at 100 kHz from a 400 kHz clock.

```
 inp ──┬──────────────────────────────► main_amp ──────────────┬──► out (20 pF)
 inn ──┼─┬────────────────────────────►  (fc + class AB)       │
       │ │                               ▲ cor_p/cor_n          │
       │ │  fill_channel 1 ─┐            │                      │
       ├─┼─►ichop─chop_ota─ochop─fill_mux─┐   integrator ─► cor_ota
       │ │                                ├─► (Gm + 2×40 pF)
       └─┴─►ichop─chop_ota─ochop─fill_mux─┘
            fill_channel 2 (trim[3:0])
 clk, rst_n ─► phase_gen (1.2 V) ─► level_shifter ×10 ─► ch1, ch2, on1, on2, short1, short2, trim (3.3 V)
 bias (self-biased, start-up) ─► 10 uA to every block
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | phase generator and level-shifter inputs |
| vss | ground | 0 V | one ground for both supplies |
| inp, inn | input | 1.3 V to avdd - 0.6 V | amplifier inputs |
| out | output | 0.6 V to avdd - 0.5 V | amplifier output, 20 pF load; the range over which main_amp's open-loop gain stays within 6 dB of its mid-supply value, set by ff_hot, measured with the output_range bench's feedback resistor (1 um by 150 um rppd to mid-input) besides 20 pF; the range into 20 pF alone is not measured here and is expected to be narrower at ff_hot, as the resistor lowers the gain at mid-supply more than at the edges |
| clk | input | dvdd CMOS | 400 kHz clock |
| rst_n | input | dvdd CMOS | asynchronous reset of the phase generator, active low |
| trim3 to trim0 | input | dvdd CMOS, static | tail trim of channel 2, code 8 nominal |

## Status and results

The whole buffer is joined at transistor level in spice/lemfill.spice: the bias, the main amplifier, two fill-in channels (input chopper, chop_ota, output chopper and fill_mux each), the integrator, the correction OTA, ten level shifters and the phase generator. The phase generator runs in ngspice as a d_cosim of its RTL under Icarus (spice/phase_gen_cosim.spice, subcircuit phase_gen), each output through the kit's sg13g2_buf_1 at dvdd. For .ac, .noise and the step bench, spice/phase_gen_frozen.spice holds the same outputs in slot 1 through the same buffers. No ideal source, switch or amplifier sits in or between the blocks.

The table gives the worst figure of each row over the corners, input common modes and samples that the row names, from the `.ci/run` of commit 1777312 in a fresh clone with an empty HOME (`signoff run signoff/lemfill.toml`). That run ended SIGNOFF OPEN, with only the model and the logic rows pending. Both fill-in channels are simulated as the extraction of the drawn channel (see Drawn channel), with its parallel fingers merged, and every other block from its schematic, which is why signoff calls each row met on the schematic. gain_margin and second_crossings are the project's own rows. The figures of the schematic run of commit 8f7017b are given beside them.

| Row | Limit | Worst value | Where | Schematic channel (8f7017b) | Status |
|---|---|---|---|---|---|
| open_loop_gain | ≥ 85 dB | 245.6 dB | ff_hot | 245.6 dB | met |
| unity_gain_bandwidth | ≥ 4 MHz | 4.78 MHz | ss_cold | 4.78 MHz | met, extracted channel in place |
| phase_margin | ≥ 55 deg | 64.5 deg | ff_hot | 64.5 deg | met, extracted channel in place |
| gain_margin | ≥ 10 dB | 13.36 dB | tt, 2.4 V input (1.3, 1.8 and 2.4 V at every corner) | 13.35 dB | met |
| second_crossings | 0 | 0 | every corner and input common mode | 0 | met |
| input_offset | ≤ 20 uV | 3.73 uV | tt, sample 2 of 8 (0.11 to 3.73 uV) | 1.36 uV | met |
| input_noise | ≤ 25 nV/rtHz | 20.6 nV/rtHz | tt, an estimate from .noise with the chop_ota's folded flicker | 20.6 nV/rtHz | met |
| imd_after_trim | ≤ -100 dBc | not measured | | | model not built, pending |
| supply_current | ≤ 1.2 mA | 0.832 mA | tt | 0.832 mA | met |
| bias_startup | ≤ 20 us | 0.57 us | tt (0.52 to 0.57 over the corners) | 0.57 us | met |
| offset_settling | ≤ 250 us | 161.3 us | tt (181.3 at ss_cold, 131.3 at ff_hot, not a row there) | 161.3 us | met |
| offset_residual | ≤ 20 uV | 4.99 uV | ss_cold (1.54 at tt, 0.14 at ff_hot) | 5.36 uV | met |
| cmfb_phase_margin | ≥ 45 deg | 55.2 deg | ss_cold, the CMFB loop into the replica (58.3 at tt, 59.7 at ff_hot) | 60.3 deg | met |
| spike_charge_agreement | ≤ 30 % | not measured | | | model not built, pending |
| logic_bench, logic_reset | 0 | not measured in signoff | | | pending; `make test-rtl` reports 0 failures and 0 unknown outputs |
| flow_setup_slack, flow_hold_slack, flow_route_violations | ≥ 0 ns, 0 | not measured | | | flow not run, pending |
| psrr_dc (stretch) | ≥ 100 dB | 179.1 dB | ff_hot, frozen and without mismatch (see Power-supply rejection) | 163.6 dB | met |
| imd_after_trim_stretch (stretch) | ≤ -110 dBc | not measured | | | model not built |

The offset samples of the two runs are not the same dies, because the fixed seeds draw each device's mismatch in netlist order and the extraction lists and merges the channel's devices in another order.

The drawn channel's own configuration, `signoff run signoff/fill_channel.toml`, ended SIGNOFF PASS in the same run: DRC, LVS, its extraction, the channel_transconductance row (87.6 uS at ss_cold, 96.1 at tt, 107.1 at ff_hot, against at least 80 uS, extracted layout), the project's finger_widths row (0 fingers off the schematic) and the layout fault.

The ac bench's crossover f_x of the offset loop is 4.72, 4.01 and 5.74 kHz at tt, ss_cold and ff_hot at 1.8 V input in the same run. It was lowered from about 6 kHz for the noise at 10 kHz, which costs settling time (doc/design_failures.md).

The output ripple at F_CH, which the period means remove, is 0.32 to 0.78 mV from peak to peak over the eight offset samples with the extracted channel (ripple_uv in the same run), within the 1 mV that we aimed at, against 0.40 to 0.88 mV with the schematic channel at commit 8f7017b, 0.52 to 1.28 mV with the 9 um² chop_ota pair and 0.9 to 2.9 mV with the first pair. Nothing auto-zeroes the chopped OTAs, so the ripple follows their offset and also holds a part that does not come from the pair, 0.5 mV without any mismatch on the earlier cells.

The benches are these:
- ac (benches/ac.sp) breaks the buffer's loop at DC with 1e15 H and 1e6 F, so the offset loop finds its own operating point, and reads the loop from 1 mHz on KLU. A sweep of 200 points a decade from 1 MHz to 1 GHz goes to lemfill/loop.py, which prints the gain margin at every -180 deg crossing above the unity-gain frequency, the loop gain's highest point there and the number of second crossings. A second run grounds the integrator's outputs through 1 F for the main path alone, which gives the stabilization path's gain over the main path and their crossover f_x. A third run drives avdd instead of the input. The gain-margin rows take the bench at 1.3, 1.8 and 2.4 V input.
- settle and offset (benches/settle.sp, benches/offset.sp) share benches/buffer_run.spice. The buffer into 20 pF runs for 250 us with the 400 kHz clock, and the integrator's outputs and inputs are held at their common modes through the operating point, so the loop settles from the whole offset. settle alters the delvto of one main input device by 2 mV, and offset runs eight fixed-seed mismatch samples. The offset is taken as means over whole chopping periods aligned to ch1 edges (lemfill/periods.py). The buffer run also takes skews of the integrator and replica pairs for the review runs. It reads every altered delvto back into skews.txt, and lemfill.settle and lemfill.offset fail when a read-back is missing or differs, since an alter of a device that does not exist only prints an error. It sets xtrtol=7, since ngspice lowers trtol to 1 for a deck with XSPICE devices, takes a maximum step of 100 ns between the clock edges, and uses KLU.
- noise (benches/noise.sp, lemfill/noise.py) is an estimate from .noise with the phases frozen, swept from 10 kHz to 510 kHz in steps of 20 kHz. Chopping multiplies the chop_ota's own noise by a square wave, so 10 kHz receives the sum over odd k of (2/kπ)² times its noise at kF_CH - 10 kHz and kF_CH + 10 kHz. White noise passes unchanged, but the pair's flicker corner lies near 250 kHz, above F_CH. The estimate therefore takes channel 1's chop_ota without its flicker at 10 kHz and adds each of its devices' flicker at kF_CH ± 10 kHz for k = 1, 3 and 5, weighted by (2/kπ)². A device's flicker there is taken through the 10 kHz path by the ratio of its own thermal noise at 10 kHz and at that point, since both sources sit across the same terminals. Every other device counts whole. The figure leaves out the 1 kOhm source, which the bench prints as well. It keeps the default solver, because KLU breaks .noise.
- cmfb (benches/cmfb.sp) breaks each common-mode loop of the frozen buffer at its sensed nodes with two current injections, one into the sensed nodes and one into the CMFB gate, and takes the loop as the product of the two transfers. The chop_ota's CMFB gate is its port cmfb, on the channel's net ota_cmfb, so that the probe keeps its name in the channel's extraction.
- step (benches/step.sp, lemfill/step.py) drives a 20 mV step up and down into the frozen buffer through the 1 kOhm source and prints the overshoot, the settling time to 1 % and the number of peaks in the edge's slope, which a local resonance raises above one. No row reads it.
- powerup is a command, `python3 -m lemfill.powerup`, that runs the two decks in benches/powerup. The first ramps avdd and dvdd in 1 us with the clock running and runs the macro for 43 us. It reads each bias output as the drain current of its output device, and averages the current of both supplies over the two whole chopping periods from 22.5 us. The second deck holds two copies of the bias, loaded by the ib diodes of the blocks that they feed. One sees a 1 ms ramp of avdd. The other starts at full supply with vbp held at avdd and vbn at vss by two kit devices that a bench source turns off at 2 us, so only the start-up branch can start the loop. t_start_us is the worst of the three starts, each timed to the last moment at which an output lies outside 2 % of its final value.

The frozen benches give the operating point a first guess for the integrator's nodes (.nodeset), because the DC loop through main_amp, the integrator and cor_ota has some 250 dB of gain.

The fault tests/faults/bias_startup_open.patch leaves the bias's start-up branch unconnected. With it the forced-zero start never happens, t_start_us reads 1038 us at every corner, and `signoff run` catches it on bias_startup.

The phase generator passes its Icarus bench (`make test-rtl`: 2480 checks passed, 0 failed, no unknown output after reset), which releases reset in both clock phases and 1 ns either side of each edge and checks ch1, ch2, on1, off2, short1 and short2 in every slot. The two stretch rows gate nothing.

## Reset

In reset ch1 and ch2 are low and neither channel drives the integrator, so it holds its correction. Each channel has its own select: on1 selects channel 1 and off2 deselects channel 2. Both are registered from ch1 XOR ch2 on the falling clock edge, so while running they are equal, and channel 2 takes its select (on2) from the complementary output of its level shifter. A handover is thus timed by out against out_b of two equal shifters. In reset on1 is low and off2 high, and both channels stay on their replicas until the first falling edge after the release. The reset_recovery record (300 us of reset at ss_cold with channel 2's input pair skewed by 10 mV, schematic, commit 6305579) gives 111.3 us from the release to within 20 uV and 0.80 uV left after 250 us. With channel 2 on the integrator in reset, as before, it took 281.3 us.

| Slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| clock edge | rise | fall | rise | fall | rise | fall | rise | fall |
| ch1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| ch2 | 0 | 0 | 1 | 1 | 1 | 1 | 0 | 0 |
| on1, off2 (channel 1 on the integrator) | 0 | 1 | 1 | 0 | 0 | 1 | 1 | 0 |
| short1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 | 1 |
| short2 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 |

## Power-supply rejection

Two DC PSRR figures are given. The psrr_dc row is the ac bench's figure, from avdd on the frozen buffer without mismatch, which has no supply-dependent offset. A frozen .ac of a mismatch sample understates the rejection instead (82.6 to 98.0 dB on three samples at tt), because with the chopper frozen the chop_ota's supply-dependent offset stays at DC, where chopping moves it to F_CH. The DC PSRR of a die is recorded with the clock running, from the offset bench's period-mean offset of each mismatch sample at avdd = 3.2 V and 3.4 V (`signoff sim signoff/lemfill.toml offset --corner tt --samples 3 --at vdd=3.2,3.4`, then `python3 -m lemfill.psrr`, on the cells of commit 59abd5d): 129.5, 134.5 and 137.3 dB on samples 1 to 3. Those offsets move by 0.03 to 0.07 uV, 3 to 7 times the resolution of the period means, so the record shows at least about 130 dB.

![Period-mean offset of the settle bench at tt, from the settle run at tt of the CI of commit 6befe0b, drawn by lemfill.settle as make sim does](doc/settle_tt.png)

![A 20 mV step of the buffer at tt, from make step-plot](doc/step_tt.png)

## Drawn channel

One fill-in channel is drawn in Magic by Tcl scripts, one a cell, with the kit's device generators: layout/chopper.tcl, layout/chop_ota.tcl and layout/fill_mux.tcl, and layout/fill_channel.tcl, which sources them and places the input chopper, chop_ota, the output chopper and fill_mux west to east in signal order. chop_ota sits on the channel's south edge, and each small cell is raised until its pin pair is level with the pair it joins, so that the swapped input nodes and the OTA's outputs take links of about 10 um. The phase, bias and trim lines run on Metal3 tracks under the cells, with vss shields between the chopping phases, the selects and the bias lines. avdd runs above the cells and reaches each of them through a Metal4 strap. `make layout` writes build/gds/, and layout/gds_marks.py adds the EXTBlock and nSD that Magic leaves off the rhigh divider.

- The chop_ota input pair is a cross-quad of unit fingers with a shorted dummy at each row end, inside a p-tap ring. Each input takes one 0.2 um Metal3 track to its gates.
- The tail MNT, its trim units MNT0 to MNT3 and the mirrors MNB0 to MNB2 share one array of 13 rows of 29 fingers (2 um at L 8 um). The trim units are placed symmetrically about the array's centre, and the centroids of MNT and MNB0 to MNB2 agree within 0.1 finger. MNT0's single finger sits at the end of the centre row.
- The folding sources, cascodes, sinks and CMFB pairs of chop_ota, and the replica of fill_mux, are mirrored about their cell's axis. The rhigh divider is 32 segments of 13.5 um in series.
- The chopper's four switch units are drawn alike on shared gate columns, with the NMOS in a p-tap ring and the PMOS in an n-well with an n-tap ring. fill_mux holds its p and n halves mirrored about a horizontal axis. Every drawn finger has the schematic's finger width and length, which the finger_widths row checks on the extraction.

| Cell | Bounding box (um) | Area (um²) |
|---|---|---|
| fill_channel | (-0.25, -29.75) to (389.25, 174.58) | 79,587 |
| chop_ota | (0, 0) to (264, 165.58) | 43,713 |
| chopper (two in the channel) | (0, 0) to (21, 14.72) | 309 |
| fill_mux | (0, 0) to (45, 37.2) | 1,674 |

Figures of the extracted channel from `signoff sim signoff/lemfill.toml BENCH --corner tt,ss_cold,ff_hot` on commit 1777312, with the fingers merged as in CI:

| Bench | Figure | tt | ss_cold | ff_hot | Schematic (8f7017b) |
|---|---|---|---|---|---|
| input_charge | swapped capacitance c_swap, worst of 1.37, 1.8 and 2.23 V input (fF) | 33.3 | 33.1 | 33.8 | 23.5, 23.4, 24.2 |
| input_charge | a 38.3 fF cap_cmim read by the same method (fF, with its own value at the corner) | 39.1 (38.3) | 42.6 (42.0) | 35.2 (34.6) | |
| handover | on1 against on2 skew at the multiplexers (ps) | 10 | 11 | 10 | 27, 23, 32 |
| handover | handover charge over the signal current, worse channel (ps) | -7.0 | 28.1 | -21.1 | 11.0, 20.8, 4.0 |
| handover | charge lost through the short at hand-away over the signal current (ps) | 20.1 | 21.7 | 17.5 | -0.63, -1.83, -0.13 |

c_swap stays within the 40 fF a channel that the IMD budget allows. About 2.4 fF a net of it is not real: the extraction books each signal net's Metal1 area and perimeter as the source junction of one fully shorted charge-injection dummy on that net, so the junction capacitance of the switched nodes errs high. The first drawn channel read 43.6 fF (doc/design_failures.md). The loss through the short grew from under 2 ps to about 20 ps with the wiring of the replica nodes, and the handover step and the loss stay within the plan's 50 ps each.

The benches reach into the channel only by its own nets (ota_p, ota_n, ota_cmfb, chopped_p, int_p), which the extraction keeps, and noise.py places an extracted channel's devices in their blocks by their nets. channel_gm and trim_match read chop_ota device currents by schematic path, and the channel skews of the buffer run and the reset record alter schematic devices, so these run with `--schematic`. On the extraction, ngspice finds no such device and the run is void (channel_gm and trim_match were run once on it at tt to see this). The fault tests/faults/layout_missing_via.patch drops the via at the far end of each link between two cells, which LVS catches.

![The drawn fill_channel, from make layout-picture](doc/fill_channel_layout.png)

## CI time

The `.ci/run` of commit 1777312 in a fresh clone with an empty HOME took 19.4 minutes on 8 cores and 107 CPU minutes (1165 s of wall time, 6431 s of user and system time), within the 30 minutes and 150 CPU minutes aimed at. The drawn channel made each long transient heavier. Magic's netlist of one device a finger (649 transistors a channel against 130 on the schematic) took a settle run at tt from 306 s to 1305 s of transient analysis with only 12 % more steps, so the macro benches simulate the same extraction with each device's fingers merged (lemfill/merge_fingers.py), which takes it to 412 s. The merge moved the replica CMFB margin at tt from 58.32 to 58.35 deg. signoff/fill_channel.toml, whose one bench runs on the netlist of one device a finger, adds under a minute.

| Bench | Runs in CI | CPU minutes a run (commit 1777312) |
|---|---|---|
| offset | 8 (tt samples) | 7.4 to 8.1 |
| settle | 3 | 7.1 to 7.9 |
| powerup | 3, and 3 more under the fault | about 2 |
| ac | 12 | under 2 |
| noise | 1 | under 1 |
| cmfb | 3 | under 1 |
| fill_channel (drc, lvs, pex, channel, fingers, the layout fault) | 1 | under 2 in all |

## Block results

Schematic figures from `signoff sim signoff/lemfill.toml BENCH --corner tt,ss_cold,ff_hot`, one run each. bias_start, level_shifter and integrator_ac are from commit 1b18e82, whose cells they run are unchanged since, main_amp_ac from commit 0c80b49 (main_amp with its wire loads), output_range from f5ace43, cor_ota_dc from 0b7746c and the others from the cells of commit 8f7017b (chop_ota's tail mirrors at L 8 um). They judge no row of the specification. Since fill_channel is drawn, these benches simulate its extraction unless `--schematic` is given, and channel_gm and trim_match need it. The input_charge and handover figures of the extracted channel are under Drawn channel.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start | each output current (uA) | 9.69 | 7.24 | 13.22 |
| bias_start | start-up after avdd at 90 % (us) | 0.19 | 0.27 | 0 (settled before 90 %) |
| bias_start | supply current, seven outputs (uA) | 78.7 | 59.0 | 107.0 |
| main_amp_ac | open-loop gain (dB) | 129.5 | 131.5 | 123.7 |
| main_amp_ac | unity-gain frequency into 20 pF (MHz) | 5.98 | 5.86 | 6.19 |
| main_amp_ac | phase margin (deg) | 68.1 | 69.7 | 65.6 |
| main_amp_ac | gain margin (dB) | 16.1 | 16.2 | 16.7 |
| main_amp_ac | supply current with the 10 uA bench reference (uA) | 517.4 | 502.1 | 527.2 |
| level_shifter | skew of out against out_b at avdd/2, worse crossing (ps) | 13 | 15 | 18 |
| level_shifter | delay from the input buffer to out, worse edge (ns) | 1.155 | 2.058 | 1.068 |
| level_shifter | avdd plus dvdd current at 400 kHz toggling (uA) | 0.58 | 0.52 | 0.67 |
| phases | slots off the timing table, 20 slots after reset | 0 | 0 | 0 |
| phases | channel selects on in reset | 0 | 0 | 0 |
| phases | on1 against on2 skew at a handover (ps) | 10 | 14 | 20 |
| integrator_ac | open-loop gain at 1 Hz (dB) | 81.9 | 81.4 | 81.7 |
| integrator_ac | differential output swing within 3 dB of that gain (± V) | 0.85 | 0.60 | 1.10 |
| integrator_ac | output common mode (V) | 1.612 | 1.766 | 1.474 |
| integrator_ac | CMFB phase margin (deg) | 65.4 | 68.7 | 61.3 |
| integrator_ac | supply current (uA) | 61.1 | 45.4 | 83.5 |
| cor_ota_dc | input common mode, from the integrator (V) | 1.612 | 1.766 | 1.473 |
| cor_ota_dc | gm_cor at zero input (uS) | 7.69 | 7.07 | 8.53 |
| cor_ota_dc | gm_cor at +0.3 V over its centre value | 1.000 | 0.998 | 1.006 |
| cor_ota_dc | each tail (uA) | 6.45 | 4.82 | 8.78 |
| cor_ota_dc | current from avdd, its own and its tails' (uA) | 19.4 | 14.5 | 26.4 |
| cor_ota_dc | integrator output difference for ±5 mV of buffer offset (V) | 0.405 | 0.396 | 0.412 |
| cor_ota_dc | worst tail Vds over its saturation voltage over ±5 mV (V) | 0.215 | 0.376 | 0.042 |
| cor_ota_dc | buffer's gm1 (mS) | 0.623 | 0.560 | 0.702 |
| cor_ota_dc | f_x with gm_ota = 100 uS and C_int = 40 pF (kHz) | 4.91 | 5.03 | 4.83 |
| channel_gm | chop_ota gm, outputs held at 1.6 V (uS) | 96.1 | 87.6 | 107.1 |
| channel_gm | gm at 1.3 V and 2.3 V input common mode (uS) | 95.2, 96.5 | 86.6, 88.0 | 106.1, 107.6 |
| channel_gm | tail trim step, codes 0 to 15 (% a code) | 0.499 | 0.499 | 0.499 |
| channel_gm | free output common mode at 1.8 V input (V) | 1.581 | 1.547 | 1.637 |
| channel_gm | free output common mode at 1.3 V and 2.3 V input (V) | 1.586, 1.577 | 1.551, 1.543 | 1.643, 1.633 |
| channel_gm | CMFB phase margin into 0.1 pF a side, into the replica (deg) | 73.3, 61.6 | 74.5, 60.3 | 72.0, 61.7 |
| channel_gm | swapped node capacitance, input chopper plus chop_ota (fF) | 38.3 | 34.7 | 40.8 |
| channel_gm | output node capacitance, OTA to multiplexer (fF) | 18.2 | 18.0 | 18.7 |
| channel_gm | input switch resistance at 1.3, 1.8 and 2.3 V (kOhm) | 2.5, 3.6, 7.8 | 2.6, 6.2, 8.1 | 2.5, 3.0, 4.3 |
| channel_gm | channel supply current, of which the replica (uA) | 79.6, 21.5 | 58.9, 16.1 | 110.8, 29.3 |
| input_charge | swapped capacitance c_swap at 1.37, 1.8 and 2.23 V input, worse edge (fF) | 22.4, 23.5, 23.1 | 22.1, 23.4, 21.9 | 22.9, 23.9, 24.2 |
| input_charge | edge charge that does not follow v_d, worst (fC) | 0.0006 | 0.0040 | -0.0018 |
| input_charge | 5 um by 5 um cap_cmim in place of chop_ota, read back against its value (fF) | 39.06 / 38.30 | 42.57 / 42.04 | 35.20 / 34.56 |
| handover | on1 against on2 skew at the multiplexers, worst of four edges (ps) | 27 | 23 | 32 |
| handover | handover charge over the signal current, worse channel (ps) | 11.0 | 20.8 | 4.0 |
| handover | charge lost through the short at hand-away over the signal current, worse channel (ps) | -0.63 | -1.83 | -0.13 |
| handover | signal current (uA) | 3.82 | 3.47 | 4.27 |
| output_range | lowest and highest output with the open-loop gain within 6 dB of mid-supply, with its feedback resistor as load (V) | 0.45, 2.90 | 0.37, 2.70 | 0.59, 3.10 |
| trim_match | tail ratio of channel 2 over channel 1, sigma over 200 samples (%) | 0.57 | 0.71 | 0.47 |
| trim_match | drift of each sample's tail ratio from tt, sigma (%) | | 0.14 | 0.10 |

The bias outputs move by -25 % and +36 % over the corners, which the blocks that mirror them must tolerate. The main_amp bench leaves cor_p and cor_n open. cor_ota_dc drives cor_ota from the integrator, at the integrator's own output common mode, with cor_ota's outputs wired as in the macro. The tail margin is Vds over the model's saturation voltage, worst over the ±5 mV correction range, and it is thin at ff_hot (42 mV), where the longer degeneration asks ±0.41 V of the integrator. A current into the integrator's in_p (out of in_n) raises out_p - out_n. The integrator's output common mode comes from a two-diode reference, so it moves from 1.77 V at ss_cold to 1.47 V at ff_hot. f_x in cor_ota_dc uses the buffer's measured gm1, which follows the bias, so it hardly moves over the corners. The 100 uS of gm_ota in that figure is the nominal value, not a simulation. trim_match holds the bias and both channels at code 8, and its Monte Carlo (200 fixed-seed samples, the same seeds at every corner, read by `python3 -m lemfill.trim_match`) is on commit 8f7017b: 3 sigma of the ratio spans -2.08 % to +2.15 % at ss_cold, inside the trim span of -4.0 % to +3.5 % around code 8, and each sample's drift from tt has a sigma within half a step (0.25 %). With the tail mirrors at L 2 um (commit a95d97a) the sigma was 2.10, 2.90 and 1.62 %.

The chop_ota input device is two fingers of 4.2 um by 1.34 um, 11.3 um2 of gate a side. Its swapped node figure in channel_gm is a 10 MHz probe of one node, which includes a few fF of the inputs seen through the closed switch. The wiring on the OTA side, not drawn yet, comes on top of it.

The input_charge bench toggles the input chopper of one channel, whose outputs drive the integrator, from a level shifter at +10 mV and -10 mV, and counts the charge that the inp source delivers within 1 us of each edge. c_swap is that charge's part that follows v_d over 2 v_d, so 2 c_swap v_d is what a chopping edge draws. The plan holds c_swap at or below 40 fF a channel, and the worst reading, 24.2 fF at ff_hot and 2.23 V, is about 60 % of that. The handover bench runs both channels at 40 mV of DC input into the integrator, with cor_ota on its outputs, the selects and the shorts from level shifters in the order of the timing table, and chopping frozen. Its step is the charge that the integrator receives within 210 ns of a handover beyond the signal current times ideal windows that meet at the crossing of the two selects, signal part only, so that negative figures mean a shorter window. It counts the loss through the short as well, which a second run with the shorts held open measures alone. Each figure stays within the plan's 50 ps at every corner. Channel 1's select and channel 2's deselect come from two level shifters with one input, as in the macro. Both transients start from one operating point, a reset before the run with the shorts held open, and a known charge switched onto channel 1's line (`--at known_loss=1`) moves the loss by 177.45 ps against the 177.6 ps that the charge gives at tt.

## Set-up

On a fresh machine:

```
make sim      # main job: the settle bench of the buffer at tt with the extracted channel (about 8 CPU minutes), its figures and doc/settle_tt.png
.ci/run       # installs what the tests use, then runs make check
```

`make check` installs the Python packages, netlists the xschem cells, compiles the RTL (also the object that d_cosim loads), runs the Python and Icarus tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

`make crossings` runs each block's shortest bench and the macro's ac at the corners that sign-off skips (benches/records/crossings.toml), `make step-plot` remakes doc/step_tt.png and `make layout-picture` doc/fill_channel_layout.png. None of them is part of CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help` is its manual). It judges the benches at the corners of signoff/lemfill.limits.toml, a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

signoff/lemfill.toml lists the leaf blocks bias, main_amp, integrator, cor_ota and level_shifter, and fill_channel, whose schematic key carries spice/fill_channel.spice with the netlists of chop_ota, chopper and fill_mux, whose layout key is the drawn channel's GDS, and whose extracted key is build/extracted/fill_channel_merged.spice: the netlist that `signoff extract` writes of it, with the fingers merged by lemfill/merge_fingers.py (`make extracted`). The macro benches include spice/lemfill.spice and one of the two phase_gen files above them. The powerup bench is a command bench over the same cells, and the fault entry plants tests/faults/bias_startup_open.patch in a copy of the project. The project's own rows gain_margin and second_crossings hold the composite loop past its crossover at 1.3, 1.8 and 2.4 V input.

signoff/fill_channel.toml, of kind analog, includes the locked signoff/fill_channel.limits.toml and signs off the drawn channel: DRC, LVS, its extraction, the channel_transconductance row from benches/channel.sp (the channel alone, fed by the bias block's schematic, its outputs held at 1.6 V, chopper held straight and crossed) and the project's finger_widths row from lemfill/fingers.py, with the layout fault.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematic and symbol) |
| spice/ | hand-written levels above the leaf cells and the d_cosim wrapper of the phase generator |
| rtl/ | phase generator |
| layout/ | Magic Tcl scripts of the drawn channel's cells, the GDS marks and the layout picture |
| benches/ | ngspice decks of the specification's rows; benches/powerup/ for the power-up command, benches/blocks/ for the leaf cells |
| lemfill/ | measurement code (period means, settling, offset, noise, power-up, loop margins, step, drawn fingers) and the finger merge of the extraction |
| tests/ | Python and Icarus tests; tests/cases/ for inputs the project writes, tests/faults/ for planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design failures and plots |
