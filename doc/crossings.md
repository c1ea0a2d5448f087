# Crossings of passives against transistors

The sign-off corners pair slow devices with high resistors and capacitors and fast devices with low ones. We also run each block's shortest bench at the opposite pairings, where the termination, the units' R1 and the resistor loads move against the transistors. The slow-cold crossing and the fast-hot crossing at low supply are sign-off corners themselves (ss_cold and ff_hot), so they are not repeated here.

The run is `make crossings`, which calls `signoff run crossings/crossings.toml`. That configuration sits outside signoff/, so CI does not run it. It holds the same limits as the project's rows and the specification's rows that these benches print. The equalizer and post-amplifier are simulated from the extracted core (build/layout/eq_core.gds), and the termination, slicer and bias from their schematics. The op bench builds the core from the eq and pa schematics, because it reads inner nodes.

| corner | process | vdd | temp | res and cap |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 125 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| ff_hot_high | ff | 1.62 V | 125 C | high |

## Results

The run of this revision ended SIGNOFF PASS, with all 15 rows met. The table was printed by `tclsh doc/table.tcl crossings` from that run's values.

| row | unit | ss_hot_low | ss_cold_low | ff_cold_high | ff_hot_high |
|---|---|---|---|---|---|
| coupling_corner | MHz | 0.5125 | 0.5601 | 0.3084 | 0.2825 |
| term_resistance | ohm | 44.73 | 41.67 | 55.44 | 59.55 |
| switch_resistance |  | 0.02622 | 0.04806 | 0.008541 | 0.01224 |
| boost (extracted) | dB | 8.741 | 10.33 | 10.07 | 7.295 |
| gain_spread (extracted) | dB | 0.0004672 | 0.0004337 | 0.0007543 | 0.0008839 |
| code0_boost (extracted) | dB | -0.6317 | 0.3381 | -0.1894 | -0.9723 |
| boost_step (extracted) | dB | 0.8617 | 0.8933 | 0.9078 | 0.7993 |
| unit_current | uA | 59.55 | 44.21 | 58.19 | 67.1 |
| eq_tail_margin | V | 0.1365 | 0.1225 | 0.4258 | 0.2365 |
| pa_tail_margin | V | 0.3105 | 0.1084 | 0.6836 | 0.546 |
| slicer_errors | errors | 0 | 0 | 0 | 0 |
| slicer_delay | ps | 199.8 | 179.6 | 111.7 | 156.5 |
| bias_eq | uA | 49.44 | 48.43 | 49.95 | 49.61 |
| bias_pa | uA | 49.44 | 48.43 | 49.95 | 49.61 |
| bias_mon | uA | 49.44 | 48.43 | 49.95 | 49.61 |

## Thin margins

- The switch resistance reaches 0.048 of R1 at ss_cold_low, against 0.05. Slow devices at -40 C leave the transmission gate the least overdrive, and low R1 makes the ratio worse.
- The smallest unit current with 300 mVppd held is 44 uA at ss_cold_low, against 40 uA.
- Code 0000000 droops 0.97 dB at ff_hot_high, against 1 dB. Low supply at 125 C gives the units their least Vsg, and high capacitors add to the extracted wiring on the equalizer outputs.

No block stopped working at these crossings, so no case was added as a row of the sign-off configuration.
