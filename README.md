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

## Status and results

The whole buffer is joined at transistor level in spice/lemfill.spice: the bias, the main amplifier, two fill-in channels (input chopper, chop_ota, output chopper and fill_mux each), the integrator, the correction OTA, nine level shifters and the phase generator. The phase generator runs in ngspice as a d_cosim of its RTL under Icarus (spice/phase_gen_cosim.spice, subcircuit phase_gen), each output through the kit's sg13g2_buf_1 at dvdd. No ideal source, switch or amplifier sits in or between the blocks. The settle bench (benches/settle.sp) runs the macro as a unity-gain buffer into 20 pF with the 400 kHz clock running, alters the delvto of one main input device by 2 mV before the transient, starts both integrator outputs at their common mode, and measures the offset as means over whole chopping periods aligned to ch1 edges.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| offset_settling | ≤ 250 us | 111.3 us | tt | schematic | `signoff sim signoff/lemfill.toml settle --corner tt` |
| offset_residual | ≤ 20 uV | 0.61 uV | tt | schematic | same run |
| offset_residual | ≤ 20 uV | 0.48 uV | ss_cold | schematic | `signoff sim signoff/lemfill.toml settle --corner ss_cold` |
| offset_residual | ≤ 20 uV | 0.54 uV | ff_hot | schematic | `signoff sim signoff/lemfill.toml settle --corner ff_hot` |
| open_loop_gain | ≥ 85 dB | not measured, ac bench not written | | | |
| unity_gain_bandwidth | ≥ 4 MHz | not measured, ac bench not written | | | |
| phase_margin | ≥ 55 deg | not measured, ac bench not written | | | |
| input_offset | ≤ 20 uV | not measured, offset bench not written | | | |
| input_noise | ≤ 25 nV/rtHz | 23.0 nV/rtHz at 10 kHz | tt | schematic | `signoff sim signoff/lemfill.toml noise --corner tt` |
| imd_after_trim | ≤ -100 dBc | not measured, model not built | | | |
| supply_current | ≤ 1.2 mA | 0.840 mA | tt | schematic | `signoff sim signoff/lemfill.toml powerup --corner tt` |
| bias_startup | ≤ 20 us | 0.57 us | tt | schematic | same run |
| bias_startup | ≤ 20 us | 0.52 us | ss_cold | schematic | `signoff sim signoff/lemfill.toml powerup --corner ss_cold` |
| bias_startup | ≤ 20 us | 0.56 us | ff_hot | schematic | `signoff sim signoff/lemfill.toml powerup --corner ff_hot` |
| cmfb_phase_margin | ≥ 45 deg | not measured, cmfb bench not written | | | |
| spike_charge_agreement | ≤ 30 % | not measured, model and layout not built | | | |
| logic_bench | 0 failures | not measured in signoff | | | |
| logic_reset | 0 unknown | 0 in `make test-rtl` | none (Icarus) | RTL | `make test-rtl` |
| flow_setup_slack, flow_hold_slack, flow_route_violations | ≥ 0 ns, 0 | not measured | | | |
| imd_after_trim_stretch (stretch) | ≤ -110 dBc | not measured | | | |
| psrr_dc (stretch) | ≥ 100 dB | not measured | | | |

The settling times at the other corners are 101.3 us at ss_cold and 91.3 us at ff_hot (same runs), and settle_us moves in steps of one chopping period, since it is the end of the last period mean outside 20 uV. The period-mean offset falls with a time constant of about 26 us at tt, which puts the crossover of the stabilization path near 6 kHz, and the integrator's output difference peaks at 0.12 V at tt. A settle run took 10.3 CPU minutes at tt, 15.5 at ss_cold and 10.7 at ff_hot. The whole of `.ci/run` in a fresh clone took 14.6 minutes on 8 cores and 34 CPU minutes, of which the three settle runs, which signoff runs side by side, are nearly all. signoff runs only the benches that a row reads, so the block benches are left to `signoff sim`.

The noise bench reads 23.0 nV/rtHz at 10 kHz at tt, of which main_amp gives 18.0, chop_ota 12.8 at its white level, the input switches 5.8 and cor_ota 2.9, and it reads 20.9 at ss_cold and 24.9 at ff_hot, where the row does not apply. The settle figures above were run before main_amp, chop_ota and cor_ota were resized for noise, and have not been run since.

![Period-mean offset of the settle bench at tt](doc/settle_tt.png)

The powerup bench is a command, `python3 -m lemfill.powerup`, that runs the two decks in benches/powerup. The first ramps avdd and dvdd in 1 us with the clock running and runs the macro for 60 us. It reads each bias output as the drain current of its output device in the bias cell, which the kit's PSP model reports as ids, and averages the current of both supplies over the whole chopping periods between the first ch1 edge after 20 us and the last. The second deck holds two copies of the bias, each loaded by the ib diodes of the blocks it feeds. One sees a 1 ms ramp of avdd. The other starts at full supply with vbp held at avdd by a PMOS and vbn held at vss by an NMOS, which a bench source turns off in 5 ns at 2 us. That edge couples both nodes further towards zero current, and the two devices' leakage then holds them there, so only the start-up branch can start the loop. Each start is timed to the last moment at which an output lies outside 2 % of its final value, and t_start_us is the worst of the three. An output that ends below 1 uA counts as never started, and its start is then the whole run.

At tt the three starts take 0.20 us (macro), 0 us (1 ms ramp, settled before avdd reached 90 %) and 0.57 us (forced zero). The macro's start takes 0.27 us at ss_cold and 0 us at ff_hot. The supply current, a tt row, is 0.620 mA at ss_cold and 1.152 mA at ff_hot in the same runs, and the seven bias outputs in the macro carry 9.70 uA at tt, 7.25 uA at ss_cold and 13.23 uA at ff_hot. A powerup run took 2.7 CPU minutes at tt and 3.4 at ss_cold. With the start-up branch cut (tests/faults/bias_startup_open.patch) the same bench at tt prints t_macro_us = 59.1, t_ramp_us = 140 and t_zero_us = 1038: the forced-zero start never happens, and bias_startup fails. It prints t_zero_us = 1038 at ss_cold and ff_hot as well.

The phase generator passes its Icarus bench (`make test-rtl`: 2104 checks passed, 0 failed, no unknown output after reset), which releases reset in both clock phases and 1 ns either side of each edge and checks ch1, ch2, sel, short1 and short2 in every slot. Every row still unmet stands in signoff/pending with its reason. The two stretch rows gate nothing, and signoff refuses a pending row under which nothing fails, so `signoff run` prints them as not measured rather than listing them in signoff/pending.

## Block results

Schematic figures from `signoff sim signoff/lemfill.toml BENCH --corner CORNER`, one run each. They judge no row of the specification.

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| bias_start | each output current (uA) | 9.69 | 7.24 | 13.22 |
| bias_start | start-up after avdd at 90 % (us) | 0.19 | 0.27 | 0 (settled before 90 %) |
| bias_start | supply current, seven outputs (uA) | 78.7 | 59.0 | 107.0 |
| main_amp_ac | open-loop gain (dB) | 100.6 | 106.9 | 84.7 |
| main_amp_ac | unity-gain frequency into 20 pF (MHz) | 5.19 | 5.09 | 5.35 |
| main_amp_ac | phase margin (deg) | 70.1 | 72.1 | 66.6 |
| main_amp_ac | supply current with the 10 uA bench reference (uA) | 505.3 | 488.5 | 517.6 |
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
| cor_ota_dc | gm_cor at zero input (uS) | 5.16 | 4.74 | 5.69 |
| cor_ota_dc | gm_cor at ±0.3 V over its centre value | 0.998 | 0.998 | 0.999 |
| cor_ota_dc | each tail (uA) | 4.84 | 3.61 | 6.60 |
| cor_ota_dc | current from avdd, its own and its tails' (uA) | 14.5 | 10.9 | 19.8 |
| cor_ota_dc | buffer offset shift at +0.33 V and -0.33 V (mV) | -5.05, +5.05 | -5.15, +5.15 | -4.98, +4.98 |
| cor_ota_dc | f_x with gm_ota = 100 uS and C_int = 40 pF (kHz) | 6.09 | 6.21 | 6.00 |
| channel_gm | chop_ota gm, outputs held at 1.6 V (uS) | 100.5 | 102.9 | 105.3 |
| channel_gm | gm at 1.3 V and 2.3 V input common mode (uS) | 96.6, 102.9 | 98.1, 105.9 | 101.7, 107.5 |
| channel_gm | tail trim step, codes 0 to 15 (% a code) | 0.495 | 0.495 | 0.495 |
| channel_gm | free output common mode at 1.8 V input (V) | 1.596 | 1.530 | 1.674 |
| channel_gm | free output common mode at 1.3 V and 2.3 V input (V) | 1.624, 1.574 | 1.558, 1.509 | 1.704, 1.651 |
| channel_gm | CMFB phase margin into 0.1 pF a side, into the replica (deg) | 72.2, 59.4 | 73.5, 58.4 | 70.6, 59.4 |
| channel_gm | swapped node capacitance, input chopper plus chop_ota (fF) | 14.1 | 12.2 | 15.2 |
| channel_gm | output node capacitance, OTA to multiplexer (fF) | 19.4 | 19.2 | 19.7 |
| channel_gm | input switch resistance at 1.3, 1.8 and 2.3 V (kOhm) | 2.5, 3.6, 7.8 | 2.6, 6.2, 8.1 | 2.5, 3.0, 4.3 |
| channel_gm | channel supply current, of which the replica (uA) | 83.5, 21.5 | 59.5, 16.1 | 117.9, 29.3 |
| channel_handover | step of the OTA output node at hand-back (mV) | -0.031 | -0.161 | 0.022 |
| channel_handover | charge into int_p minus int_n per handover (fC) | -0.00072 | 0.0020 | -0.0023 |
| channel_handover | that charge over the signal current (ps) | -3.8 | 10.2 | -11.8 |

The bias outputs move by -25 % and +36 % over the corners, which the blocks that mirror them must tolerate. main_amp's gain alone falls to 82.6 dB at ff_hot, so the composite gain row rests on the stabilization path there. The main_amp bench leaves cor_p and cor_n open. In cor_ota_dc, a positive V(in_p) - V(in_n) of cor_ota draws more current from cor_p and lowers the buffer's output, and a current into the integrator's in_p (out of in_n) raises out_p - out_n. The integrator's output common mode comes from a two-diode reference, so it moves from 1.77 V at ss_cold to 1.47 V at ff_hot. f_x in cor_ota_dc uses the buffer's measured gm1, which follows the bias, so it hardly moves over the corners. The 100 uS of gm_ota in that figure is the nominal value, not a simulation.

The chop_ota input device is w=2 um l=0.5 um, 1 um2 of gate. Its swapped node figure includes a few fF of the inputs seen through the closed switch, and the wiring on the OTA side, not drawn yet, comes on top of it. The handover bench runs two channels in turn into 4 pF a side with an rppd of 16 kOhm across the pair, standing in for the integrator's input at about 2/gm of its input pair. The replica matches that resistor at tt but not its corner shifts, so the node step and charge at ss_cold and ff_hot are partly the stand-in's. The handover figures have no limit yet.

## Set-up

On a fresh machine:

```
make sim      # main job: the settle bench of the buffer at tt, its figures and doc/settle_tt.png
.ci/run       # installs what the tests use, then runs make check
```

`make check` installs the Python packages, netlists the xschem cells, compiles the RTL (also the object that d_cosim loads), runs the Python and Icarus tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff help` is its manual). It judges the benches at the corners of signoff/lemfill.limits.toml, a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

signoff/lemfill.toml lists the leaf blocks bias, main_amp, integrator, cor_ota and level_shifter, and fill_channel, whose schematic key carries spice/fill_channel.spice with the netlists of chop_ota, chopper and fill_mux. The macro benches include spice/lemfill.spice and spice/phase_gen_cosim.spice above them.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (schematic and symbol) |
| spice/ | hand-written levels above the leaf cells and the d_cosim wrapper of the phase generator |
| rtl/ | phase generator |
| benches/ | ngspice decks of the specification's rows; benches/blocks/ for the leaf cells |
| lemfill/ | measurement code (period means, settling) |
| tests/ | Python and Icarus tests; tests/cases/ for inputs the project writes, tests/faults/ for planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table, design failures and plots |
