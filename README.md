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
 clk, rst_n ─► phase_gen (1.2 V) ─► level_shifter ×9 ─► ch1, ch2, sel, short1, short2, trim (3.3 V)
 bias (self-biased, start-up) ─► 10 uA to every block
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | phase generator and level-shifter inputs |
| vss | ground | 0 V | one ground for both supplies |
| inp, inn | input | 1.3 V to avdd - 0.6 V | amplifier inputs |
| out | output | 0.2 V to avdd - 0.2 V | amplifier output, 20 pF load |
| clk | input | dvdd CMOS | 400 kHz clock |
| rst_n | input | dvdd CMOS | asynchronous reset of the phase generator, active low |
| trim3 to trim0 | input | dvdd CMOS, static | tail trim of channel 2, code 8 nominal |

## Status and results

The whole buffer is joined at transistor level in spice/lemfill.spice: the bias, the main amplifier, two fill-in channels (input chopper, chop_ota, output chopper and fill_mux each), the integrator, the correction OTA, nine level shifters and the phase generator. The phase generator runs in ngspice as a d_cosim of its RTL under Icarus (spice/phase_gen_cosim.spice, subcircuit phase_gen), each output through the kit's sg13g2_buf_1 at dvdd. For .ac and .noise, spice/phase_gen_frozen.spice holds the same outputs in slot 1 through the same buffers. No ideal source, switch or amplifier sits in or between the blocks.

The table gives the worst figure of each row over the corners and samples that the row names, from the `.ci/run` of commit 6e24cf7 in a fresh clone (`signoff run signoff/lemfill.toml`, schematic). That run ended SIGNOFF FAIL on one item only, a pending row for input_offset under which nothing failed any more, and the row is removed since. Every row still unmet stands in signoff/pending with its reason.

| Row | Limit | Worst value | Where | Status |
|---|---|---|---|---|
| open_loop_gain | ≥ 85 dB | 191.8 dB | ff_hot | met |
| unity_gain_bandwidth | ≥ 4 MHz | 4.22 MHz | ss_cold | met on the schematic; the extracted channel is not drawn yet |
| phase_margin | ≥ 55 deg | 77.1 deg | ff_hot | met on the schematic; the extracted channel is not drawn yet |
| input_offset | ≤ 20 uV | 4.33 uV | tt, sample 1 of 8 (0.56 to 4.33 uV) | met |
| input_noise | ≤ 25 nV/rtHz | 48.9 nV/rtHz | tt | not met, pending |
| imd_after_trim | ≤ -100 dBc | not measured | | model not built, pending |
| supply_current | ≤ 1.2 mA | 0.840 mA | tt | met |
| bias_startup | ≤ 20 us | 0.57 us | tt (0.52 at ss_cold, 0.56 at ff_hot) | met |
| offset_settling | ≤ 250 us | 111.3 us | tt (121.3 at ss_cold, 91.3 at ff_hot, not a row there) | met |
| offset_residual | ≤ 20 uV | 0.23 uV | ss_cold (0.15 at tt, 0.03 at ff_hot) | met |
| cmfb_phase_margin | ≥ 45 deg | 55.5 deg | ss_cold, channel 2 into its replica | met |
| spike_charge_agreement | ≤ 30 % | not measured | | model and layout not built, pending |
| logic_bench, logic_reset | 0 | not measured in signoff | | pending; `make test-rtl` reports 0 failures and 0 unknown outputs |
| flow_setup_slack, flow_hold_slack, flow_route_violations | ≥ 0 ns, 0 | not measured | | flow not run, pending |
| psrr_dc (stretch) | ≥ 100 dB | 163.4 dB | ff_hot | met |
| imd_after_trim_stretch (stretch) | ≤ -110 dBc | not measured | | model not built |

The benches are these:
- ac (benches/ac.sp) breaks the buffer's loop at DC with 1e15 H and 1e6 F, so the offset loop finds its own operating point, and reads the loop from 1 mHz. A second run grounds the integrator's outputs through 1 F for the main path alone, which gives the stabilization path's gain over the main path and their crossover f_x. A third run drives avdd instead of the input.
- settle and offset (benches/settle.sp, benches/offset.sp) share benches/buffer_run.spice. The buffer into 20 pF runs for 250 us with the 400 kHz clock, and the integrator's outputs and inputs are held at their common modes through the operating point, so the loop settles from the whole offset. settle alters the delvto of one main input device by 2 mV, and offset runs eight fixed-seed mismatch samples. The offset is taken as means over whole chopping periods aligned to ch1 edges (lemfill/periods.py). The buffer run also takes skews of the integrator and replica pairs for the review runs.
- noise (benches/noise.sp, lemfill/noise.py) is an estimate from .noise with the phases frozen. The chopped OTA that drives the integrator counts without its flicker sources, because chopping moves its flicker noise to F_CH. The figure leaves out the 1 kOhm source, which the bench prints as well.
- cmfb (benches/cmfb.sp) breaks each common-mode loop of the frozen buffer at its sensed nodes with two current injections, one into the sensed nodes and one into the CMFB gate, and takes the loop as the product of the two transfers.
- powerup is a command, `python3 -m lemfill.powerup`, that runs the two decks in benches/powerup. The first ramps avdd and dvdd in 1 us with the clock running and runs the macro for 60 us. It reads each bias output as the drain current of its output device, and averages the current of both supplies over whole chopping periods. The second deck holds two copies of the bias, loaded by the ib diodes of the blocks that they feed. One sees a 1 ms ramp of avdd. The other starts at full supply with vbp held at avdd and vbn at vss by two kit devices that a bench source turns off at 2 us, so only the start-up branch can start the loop. t_start_us is the worst of the three starts, each timed to the last moment at which an output lies outside 2 % of its final value.

The fault tests/faults/bias_startup_open.patch leaves the bias's start-up branch unconnected. With it the forced-zero start never happens, t_start_us reads 1038 us at every corner, and `signoff run` catches it on bias_startup.

The phase generator passes its Icarus bench (`make test-rtl`: 2104 checks passed, 0 failed, no unknown output after reset), which releases reset in both clock phases and 1 ns either side of each edge and checks ch1, ch2, sel, short1 and short2 in every slot. The two stretch rows gate nothing.

That `.ci/run` took 32.2 minutes on 8 cores and 140.7 CPU minutes, while about 8 CPU minutes of block benches ran beside it. The eight offset samples and the three settle runs take most of it, at about 11 to 16 CPU minutes each, and a powerup run takes about 4 CPU minutes, which the fault check repeats at every corner. The settle figures at ss_cold and ff_hot are 121.3 us and 91.3 us, with 0.23 and 0.03 uV left at 250 us.

![Period-mean offset of the settle bench at tt](doc/settle_tt.png)

## Block results

Schematic figures from `signoff sim signoff/lemfill.toml BENCH --corner CORNER`, one run each. They judge no row of the specification. The channel_gm and handover figures come from commit 6e24cf7. The input_charge figures come from commit 89e2f22, before the chop_ota's common-mode sense changed, which leaves its inputs as they were, and the others from commit 04bfa67, whose blocks are unchanged since.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start | each output current (uA) | 9.69 | 7.24 | 13.22 |
| bias_start | start-up after avdd at 90 % (us) | 0.19 | 0.27 | 0 (settled before 90 %) |
| bias_start | supply current, seven outputs (uA) | 78.7 | 59.0 | 107.0 |
| main_amp_ac | open-loop gain (dB) | 98.4 | 103.9 | 82.6 |
| main_amp_ac | unity-gain frequency into 20 pF (MHz) | 5.30 | 5.17 | 5.51 |
| main_amp_ac | phase margin (deg) | 80.2 | 81.1 | 78.2 |
| main_amp_ac | supply current with the 10 uA bench reference (uA) | 510.8 | 494.0 | 523.1 |
| level_shifter | skew of out against out_b at avdd/2, worse crossing (ps) | 13 | 15 | 18 |
| level_shifter | delay from the input buffer to out, worse edge (ns) | 1.155 | 2.058 | 1.068 |
| level_shifter | avdd plus dvdd current at 400 kHz toggling (uA) | 0.58 | 0.52 | 0.67 |
| phases | slots off the timing table, 20 slots after reset | 0 | 0 | 0 |
| phases | sel against sel_b skew at a handover (ps) | 12 | 14 | 17 |
| integrator_ac | open-loop gain at 1 Hz (dB) | 81.9 | 81.4 | 81.7 |
| integrator_ac | differential output swing within 3 dB of that gain (± V) | 0.85 | 0.60 | 1.10 |
| integrator_ac | output common mode (V) | 1.612 | 1.766 | 1.474 |
| integrator_ac | CMFB phase margin (deg) | 65.4 | 68.7 | 61.3 |
| integrator_ac | supply current (uA) | 61.1 | 45.4 | 83.5 |
| cor_ota_dc | gm_cor at zero input (uS) | 5.36 | 4.92 | 5.91 |
| cor_ota_dc | gm_cor at ±0.3 V over its centre value | 0.998 | 0.998 | 0.999 |
| cor_ota_dc | each tail (uA) | 4.85 | 3.59 | 6.65 |
| cor_ota_dc | current from avdd, its own and its tails' (uA) | 14.9 | 11.0 | 20.4 |
| cor_ota_dc | buffer offset shift at +0.33 V and -0.33 V (mV) | -5.24, +5.24 | -5.35, +5.35 | -5.16, +5.16 |
| cor_ota_dc | f_x with gm_ota = 100 uS and C_int = 40 pF (kHz) | 6.32 | 6.45 | 6.23 |
| channel_gm | chop_ota gm, outputs held at 1.6 V (uS) | 100.6 | 103.0 | 105.6 |
| channel_gm | gm at 1.3 V and 2.3 V input common mode (uS) | 96.7, 103.3 | 98.2, 106.2 | 101.9, 108.0 |
| channel_gm | tail trim step, codes 0 to 15 (% a code) | 0.495 | 0.495 | 0.495 |
| channel_gm | free output common mode at 1.8 V input (V) | 1.598 | 1.546 | 1.664 |
| channel_gm | free output common mode at 1.3 V and 2.3 V input (V) | 1.626, 1.576 | 1.574, 1.525 | 1.694, 1.641 |
| channel_gm | CMFB phase margin into 0.1 pF a side, into the replica (deg) | 69.6, 57.4 | 70.1, 55.5 | 68.5, 58.1 |
| channel_gm | swapped node capacitance, input chopper plus chop_ota (fF) | 14.0 | 12.1 | 15.1 |
| channel_gm | output node capacitance, OTA to multiplexer (fF) | 19.5 | 19.3 | 19.7 |
| channel_gm | input switch resistance at 1.3, 1.8 and 2.3 V (kOhm) | 2.5, 3.6, 7.8 | 2.6, 6.2, 8.1 | 2.5, 3.0, 4.3 |
| channel_gm | channel supply current, of which the replica (uA) | 85.5, 21.5 | 60.9, 16.1 | 120.9, 29.3 |
| input_charge | swapped capacitance c_swap at 1.37, 1.8 and 2.23 V input, worse edge (fF) | 5.07, 6.39, 6.13 | 5.01, 7.77, 5.34 | 5.22, 6.10, 7.23 |
| input_charge | edge charge that does not follow v_d, worst (fC) | 0.0002 | 0.0005 | -0.0004 |
| input_charge | 5 um by 5 um cap_cmim in place of chop_ota, read back against its value (fF) | 39.06 / 38.30 | 42.57 / 42.04 | 35.20 / 34.56 |
| handover | sel against sel_b skew at the multiplexers, worst of four edges (ps) | 22 | 20 | 30 |
| handover | handover charge over the signal current, to channel 2 and to channel 1 (ps) | -11.4, -6.9 | -13.6, -4.4 | -11.2, -7.5 |
| handover | that charge (fC) | -0.046, -0.028 | -0.055, -0.018 | -0.047, -0.032 |
| handover | charge lost through the short at hand-away over the signal current, worse channel (ps) | -0.55 | -1.84 | -0.10 |
| handover | signal current (uA) | 4.00 | 4.07 | 4.20 |

The bias outputs move by -25 % and +36 % over the corners, which the blocks that mirror them must tolerate. main_amp's gain alone falls to 82.6 dB at ff_hot, so the composite gain row rests on the stabilization path there. The main_amp bench leaves cor_p and cor_n open. In cor_ota_dc, a positive V(in_p) - V(in_n) of cor_ota draws more current from cor_p and lowers the buffer's output, and a current into the integrator's in_p (out of in_n) raises out_p - out_n. The integrator's output common mode comes from a two-diode reference, so it moves from 1.77 V at ss_cold to 1.47 V at ff_hot. f_x in cor_ota_dc uses the buffer's measured gm1, which follows the bias, so it hardly moves over the corners. The 100 uS of gm_ota in that figure is the nominal value, not a simulation.

The chop_ota input device is w=2 um l=0.5 um, 1 um2 of gate. Its swapped node figure includes a few fF of the inputs seen through the closed switch, and the wiring on the OTA side, not drawn yet, comes on top of it.

The input_charge bench toggles the input chopper of one channel, whose outputs drive the integrator, from a level shifter at +10 mV and -10 mV, and counts the charge that the inp source delivers within 1 us of each edge. c_swap is that charge's part that follows v_d over 2 v_d, so 2 c_swap v_d is what a chopping edge draws. The plan holds c_swap at or below 40 fF a channel, and the worst reading, 7.8 fF at ss_cold and 1.8 V, is a fifth of that. The swapped node's wiring is not drawn yet and comes on top. The handover bench runs both channels at 40 mV of DC input into the integrator, with cor_ota on its outputs, sel and the shorts from level shifters in the order of the timing table, and chopping frozen. Its step is the charge that the integrator receives within 210 ns of a handover beyond the signal current times ideal windows that meet at the sel crossing, signal part only, so that negative figures mean a shorter window. It counts the loss through the short as well, which a second run with the shorts held open measures alone. Each figure stays within the plan's 50 ps at every corner. One sel level shifter drives both channels, as in the macro.

## Set-up

On a fresh machine:

```
make sim      # main job: the settle bench of the buffer at tt, its figures and doc/settle_tt.png
.ci/run       # installs what the tests use, then runs make check
```

`make check` installs the Python packages, netlists the xschem cells, compiles the RTL (also the object that d_cosim loads), runs the Python and Icarus tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help` is its manual). It judges the benches at the corners of signoff/lemfill.limits.toml, a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

signoff/lemfill.toml lists the leaf blocks bias, main_amp, integrator, cor_ota and level_shifter, and fill_channel, whose schematic key carries spice/fill_channel.spice with the netlists of chop_ota, chopper and fill_mux. The macro benches include spice/lemfill.spice and one of the two phase_gen files above them. The powerup bench is a command bench over the same cells, and the fault entry plants tests/faults/bias_startup_open.patch in a copy of the project.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematic and symbol) |
| spice/ | hand-written levels above the leaf cells and the d_cosim wrapper of the phase generator |
| rtl/ | phase generator |
| benches/ | ngspice decks of the specification's rows; benches/powerup/ for the power-up command, benches/blocks/ for the leaf cells |
| lemfill/ | measurement code (period means, settling, offset, noise, power-up) |
| tests/ | Python and Icarus tests; tests/cases/ for inputs the project writes, tests/faults/ for planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design failures and plots |
