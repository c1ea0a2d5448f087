# Adaptation logic

The adaptation block (rtl/adapt.sv) sets the equalizer's boost code and the error slicer's data level by sign-sign updates. It runs on clk/8, 156.25 MHz, and takes one decimated data decision d(k) a clock, with the decision of the bit before it, d(k-1), and the error decision e(k), which is high when the slicer input lies above the data level. Both loops update only when d(k) is one.

- The level loop counts e(k): up when the slicer input lies above the level, down otherwise. A net count of 4 steps the 6-bit level by one, saturating at 0 and 63, and restarts the count. The level settles where half the ones lie above it.
- The code loop counts the vote e(k) XNOR d(k-1), +1 when equal and -1 otherwise. A residual first postcursor makes e(k) follow d(k-1), which asks for more boost. A net count of +32 shifts one more unit into the thermometer code, and -32 shifts one out. The count then restarts, and the code saturates at 0000000 and 1111111.
- The capture cell launches the three decisions on the falling edge of clk8, and the block registers them on the rising edge, so the loop acts on them one clock late.

With adapt low, the code and level registers load code_in and level_in every clock and both counts are held at zero. Raising adapt starts both loops from those values. The reset is synchronous and clears the code to 0000000, the level to 0 and every count.

## Ports

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | clk/8 of the sampling clock |
| reset | in | 1 | synchronous reset, active high |
| adapt | in | 1 | high: both loops run; low: code_in and level_in pass to the outputs |
| dk | in | 1 | d(k), the decimated data decision, from the capture cell |
| dkm1 | in | 1 | d(k-1), the decision of the bit before d(k) |
| ek | in | 1 | e(k), slicer input above the data level |
| code_in | in | 7 | boost code used while adapt is low, code1 in bit 0, thermometer only (passed unchanged) |
| level_in | in | 6 | data level used while adapt is low |
| code | out | 7 | thermometer boost code to code1..code7, registered |
| level | out | 6 | data-level code to the error slicer's DAC, registered |

| register | width | content |
|---|---|---|
| code | 7 | thermometer code |
| level | 6 | level code |
| code_count | 6 | signed vote count, -31 to 31 |
| level_count | 3 | signed level count, -3 to 3 |
| update, agree, above | 1 each | d(k), e(k) XNOR d(k-1) and e(k) of the clock before |

The vote thresholds are parameters (CODE_VOTES = 32, LEVEL_VOTES = 4).

## Level DAC

One level step is about 10 mV of differential slicer input, with code 0 at 0 mV, so the 6-bit range ends near 630 mV. The model's one-levels lie between 167 and 544 mV over every corner, channel and code. The DAC (cells/level_dac.spice) steers binary-weighted 2 uA units between two res_high_po loads that copy the post-amplifier's loads at a quarter of their width and current, so its step and common mode follow the post-amplifier's over process and temperature. The capture cell takes the level bits again on the falling edge of clk8, so the DAC has about 4.7 ns to settle before an e(k) that the logic uses. The level bench's figures are in the datasheet.

## Closed-loop testbench

The bench adapt_bench (benches/adapt_bench.tcl) runs once, against the committed model tables of all five corners.

- Pulse responses (benches/pulses.tcl). For each corner's table, each of the 6, 10 and 14 dB channels and each of the 8 codes, a 1-UI pulse of 300 mV differential (the data being ±300 mV) with a 50 ps 20-80 % rise drives the bench channel through 50 ohm a side, with 0.4 pF on each pad, the termination and the model. All 8 codes of a corner and channel share one deck, so the run is 15 transients, one ngspice at a time. The model's differential output is sampled at UI spacing from 3 UI before its peak to 24 UI after it.
- The kit models and the termination come from the run's own header and netlist, which are those of tt (nominal resistors and capacitors, 27 C), for every table. Only the model table follows the corner.
- Loop. Icarus runs rtl/adapt.sv in benches/adapt_tb.sv. The data is PRBS9 from seed 0x1ff. The slicer input of each bit is the superposition of the current code's pulse samples over the symbols around it, so the model's tanh output limit is left out and one-levels near it are overstated. Each clock moves 8 UI on, and the last two bits are decided: d = y > 0 and e = y > level × 10 mV. The number of code pins high picks the pulse response, as in the model.
- Reference. The best code of a corner and channel has the largest worst-case eye at the cursor phase: the cursor less the magnitudes of the other 27 samples. The mean one-level of a code is the mean slicer input over the bits decided one, over one period of the pattern.
- Cases. Start codes 0000000 and 1111111, each with start levels 0 and 63, loaded through the pass-through, at every corner and channel: 60 cases with two checks each.
- Each case runs 8192 updates and is judged over its last 2048. Every code held there must lie within one code of the best. The level averaged there must lie within one step of the mean one-level of the code held, averaged over the same updates.
- The loop settles where the first postcursor changes sign, and it dithers between the two codes on either side. Their one-levels differ by 24 to 54 mV, so the level is judged as an average and not at one instant.
- Settling, for the record, is the number of updates until the code stays within one of the best, and the level then first lies within one step of its code's one-level.
- Reset test (benches/adapt_reset_tb.sv). Every input but reset is held at x or z, reset is asserted for one clock, and every output bit that is still x or z is counted.

The bench prints `failures` (each failure also on its own line) and `unknown_outputs`, and exits non-zero only when a tool or a simulation fails or a line cannot be read.

## Results

From `make check` of this revision (the adapt_bench run of `signoff run signoff/seiche_boost.toml`, run by `.ci/run` in a clean clone), 52 s of wall time (pulse responses 34 s, the loop in Icarus 19 s).

| figure | limit | value |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |

| corner | updates to settle from 0000000 | from 1111111 | codes held, 6 / 10 / 14 dB | best codes |
|---|---|---|---|---|
| tt | 399 | 270 | 4-5 / 6-7 / 7 | 4 / 6 / 7 |
| ss_hot | 682 | 328 | 4-5 / 6-7 / 7 | 5 / 7 / 7 |
| ss_cold | 402 | 323 | 4-5 / 5-6 / 7 | 4 / 6 / 7 |
| ff_cold | 401 | 211 | 3-4 / 5-6 / 7 | 4 / 6 / 7 |
| ff_hot | 416 | 228 | 5-6 / 7 / 7 | 5 / 7 / 7 |

Settling is the worst over the three channels and both start levels. The worst-case eye of the pulse responses at the best code falls to 116 mV at ff_hot through the 14 dB channel, and the 14 dB channel's eye at code 0000000 is closed at every corner.

## Logic fault

tests/faults/vote_sign.patch makes the vote e(k) XOR d(k-1). The code then steps away from the one that clears the first postcursor and runs to 0000000 or 1111111. With it, the bench reports 57 failures, and signoff's fault run catches it on the adapt_bench row.

## Flow

The bench adapt_flow (benches/adapt_flow.tcl) runs the stock OpenROAD flow on sky130hd from flow/adapt/config.mk in the run's own folder, with two cores. The block has 25 flip-flops (sky130_fd_sc_hd__dfxtp_1, counted in the synthesis report of the flow run in the CI run of this revision) on a 90 by 90 um die.

- Corners: CORNERS = slow fast, with the kit's ss_n40C_1v60 view as slow and ff_n40C_1v95 as fast. The kit has no view at 1.62 V, 1.98 V or 125 C. At 1.60 V the -40 C view is the slower one. In an OpenSTA run by hand on the routed block of the previous revision, whose decisions still had 30 % input delays, it gave 0.33 ns of setup slack against 1.02 ns with ss_100C_1v60.
- Constraints (flow/adapt/constraint.sdc): a 6.4 ns clock with 0.1 ns uncertainty, dk, dkm1 and ek at half the period plus the capture cell's clk8-to-output (0.314 ns at most, 0.091 ns at least, from the capture bench at ss_cold and ff_cold, rounded outward), the other inputs and the outputs at 30 % of the period, and a 5 % derate on both edges (set_timing_derate -early 0.95, -late 1.05). HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN are 0.1 ns.
- Figures: route_violations from the detailed router's metrics, and setup_slack_ns and hold_slack_ns from the final report's metrics, which are the worst over both corners. A missing report or an unreadable figure stops the bench with an error.

| figure | limit | value |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_ns | at least 0 | 0.372 |
| hold_slack_ns | at least 0 | 0.196 |

The figures are from the same run, where the flow took 126 s of wall time. The worst setup path runs at the slow corner from the registered error decision through the level's increment into the level register.
