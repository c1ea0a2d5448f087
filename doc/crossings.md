# Crossings of passives against transistors

The sign-off corners pair slow devices with high resistors and capacitors and fast devices with low ones. We also run each block's shortest bench at the opposite pairings, where the termination, the units' R1 and the resistor loads move against the transistors. The slow-cold crossing and the fast-hot crossing at low supply are sign-off corners themselves (ss_cold and ff_hot), so they are not repeated here.

The run is `make crossings`, which calls `signoff run crossings/crossings.toml`. That configuration sits outside signoff/, so CI does not run it. It holds the same limits as the project's rows and the specification's rows that these benches print. The equalizer and post-amplifier are simulated from signoff's extraction of the drawn core (build/layout/eq_core.gds), and the termination, slicers, level DAC, capture and bias from their schematics. The op bench builds the core from the eq and pa schematics, because it reads inner nodes.

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 125 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| ff_hot_high | ff | 1.62 V | 125 C | high |

## Results

The run of this revision ended SIGNOFF OPEN, with 24 of 25 rows met. Code 0000000 at ff_hot_high misses by 0.018 dB and stands on the pending list. The table was printed by `tclsh doc/table.tcl crossings` from that run's values.

| row | unit | ss_hot_low | ss_cold_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| coupling_corner | MHz | 0.4963 | 0.5424 | 0.3014 | 0.2757 |
| term_resistance | ohm | 44.73 | 41.67 | 55.44 | 59.55 |
| switch_resistance |  | 0.02622 | 0.04806 | 0.008541 | 0.01224 |
| boost | dB | 8.696 | 10.23 | 10.04 | 7.245 |
| gain_spread | dB | 0.0004667 | 0.0004307 | 0.0007547 | 0.0008843 |
| code0_boost | dB | -0.6694 | 0.2817 | -0.2177 | -1.018 |
| boost_step | dB | 0.8613 | 0.8913 | 0.9079 | 0.7991 |
| unit_current | uA | 59.3 | 42.15 | 58.44 | 67.05 |
| eq_tail_margin | V | 0.1368 | 0.1246 | 0.4256 | 0.2366 |
| pa_tail_margin | V | 0.3067 | 0.1016 | 0.6826 | 0.5454 |
| slicer_errors | errors | 0 | 0 | 0 | 0 |
| slicer_delay | ps | 210.3 | 191.7 | 114.8 | 162.3 |
| bias_eq | uA | 49.85 | 48.68 | 50.13 | 49.97 |
| bias_pa | uA | 49.85 | 48.67 | 50.13 | 49.97 |
| bias_mon | uA | 49.81 | 48.65 | 50.1 | 49.94 |
| pa_tail_current | mA | 1.002 | 0.983 | 1.01 | 1.007 |
| level_step | mV | 8.403 | 7.653 | 10.67 | 11.39 |
| level_error | LSB | 0.1689 | 0.2059 | 0.1994 | 0.2689 |
| level_monotonic | errors | 0 | 0 | 0 | 0 |
| level_cm | mV | 1.247 | 2.034 | 4.631 | 1.702 |
| level_settle | ns | 0.95 | 0.97 | 0.8 | 0.86 |
| capture_errors | errors | 0 | 0 | 0 | 0 |
| capture_setup_margin | ps | 120 | 120 | 120 | 120 |
| capture_hold_margin | ps | 120 | 120 | 120 | 120 |
| divider_starts | starts | 0 | 0 | 0 | 0 |

## Thin margins

- Code 0000000 droops 1.018 dB at ff_hot_high, against 1 dB. Low supply at 125 C gives the units their least Vsg, high capacitors add to the extracted wiring on the equalizer outputs, and the post-amplifier's tail replica adds its gates there. It was 0.97 dB before the replica.
- The switch resistance reaches 0.048 of R1 at ss_cold_low, against 0.05. Slow devices at -40 C leave the transmission gate the least overdrive, and low R1 makes the ratio worse.
- The smallest unit current with 300 mVppd held is 42 uA at ss_cold_low, against 40 uA.
- The level step is 7.65 mV at ss_cold_low, against 7 mV. Low resistors shrink the DAC's loads with the post-amplifier's. It was 6.90 mV before the post-amplifier's tail was held at 1 mA.

No block stopped working at these crossings, so no case was added as a row of the sign-off configuration.
