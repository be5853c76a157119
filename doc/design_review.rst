Design review
=============

The plan was reviewed before design work. Each finding below keeps its failing case, its severity, the fix in the plan and the test or run that is to cover it. The status column says what was run on the joined macro and its blocks, and what is still open.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - f_x = 5 kHz, low noise and a usable correction range cannot hold together with 8 pF and a telescopic correction OTA
     - blocks settling, residual, offset
     - 40 pF a side, split-tail cor_ota degenerated with rhigh to 4.5 uS, ±5 mV correction range
     - settle with a 5 mV skew at ss_cold and ff_hot printing the peak integrator output; ac prints f_x
     - open; the 5 mV run is not made yet. With the 2 mV skew the settle bench (schematic) settles at every corner and the integrator's output difference peaks at 0.12 V at tt and ss_cold and 0.09 V at ff_hot
   * - R2
     - gm1/(2π Cc) = 5 MHz at tt falls to about 4 MHz at ss_cold
     - blocks unity_gain_bandwidth
     - 5.7 MHz at tt, output gm at least 2 mS
     - ac at ss_cold and ff_hot
     - open; main_amp's own bench (main_amp_ac, schematic) gives 5.30, 5.17 and 5.51 MHz at tt, ss_cold and ff_hot, but the macro's ac bench is not built
   * - R3
     - 45 dB of stabilization gain over the main path leaves 21 uV from a 2 mV skew
     - blocks offset_residual
     - at least 70 dB above the main path at DC, f_x ≥ 5 kHz at ss_cold
     - ac prints the gain ratio; settle prints the residual at every corner
     - open; settle prints a residual of 0.61, 0.48 and 0.54 uV at tt, ss_cold and ff_hot (schematic), and the ac bench with the gain ratio is not written yet
   * - R4
     - sel and sel_b skew of one sign folds at 4 F_CH; a resistive shorting load drifts over corners
     - can block imd_after_trim at ss_cold
     - crossing point set by cross-coupled inverters, skew ≤ 50 ps; replica of the integrator input as shorting load
     - handover step of level_shifter and fill_mux at each corner
     - open; the phases bench (schematic, ``signoff sim`` at each corner) gives a sel against sel_b skew of 12, 14 and 17 ps at tt, ss_cold and ff_hot, and channel_handover runs the replica with signal current at each corner, but the step bench with the level shifter in place is not written yet
   * - R5
     - sel toggling on falling edges comes out of reset inverted on half of all resets
     - blocks imd_after_trim
     - sel is ch1 XOR ch2 registered on falling edges
     - Icarus bench with rst_n released in both clock phases and 1 ns either side of each edge
     - covered: ``make test-rtl`` passes (2104 checks, short phases included); with sel made a free toggle the bench's earlier version (1344 checks) reported 280 failures, and the present one reports 196 failures for short1 decoded on ch1 != ch2
   * - R6
     - the chopped OTAs' offset leaves a triangle ripple far above 20 uV
     - blocks settling, residual, offset as worded
     - figures are means over whole chopping periods aligned to ch1 edges
     - settle on a mismatch sample comparing raw error, period mean and zeroed OTA offsets
     - period-mean code written and tested (tests/test_periods.py); the run is open
   * - R7
     - folding sources cannot reach 8 nV/rtHz under the class-AB headroom
     - costs margin
     - 11 nV/rtHz budget for the folding sources
     - noise at tt prints each block's share
     - open: the folding sources give 6.6 nV/rtHz each at tt, and the noise bench reads 23.0 nV/rtHz in all
   * - R8
     - each handover charges the integrator's own offset onto the OTA node
     - costs margin
     - term added to the offset budget, C_node ≤ 150 fF
     - offset with the integrator pair's delvto at ±5 mV
     - open
   * - R9
     - a 1.2 V lower input limit does not fit the main pair
     - pin table
     - lower limit 1.4 V
     - ac at 1.4 V common mode at ss_cold
     - open
   * - R10
     - the CI estimate left out faults, the drawn channel and realistic step counts
     - costs the 30-minute aim
     - bisection trim in CI, sweeps as make targets
     - time of one settle run at ss_cold and of the whole of CI
     - open; one settle run (schematic) took 10.3 CPU minutes at tt, 15.5 at ss_cold and 10.7 at ff_hot
