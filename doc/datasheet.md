# Seiche-boost datasheet

Seiche-boost terminates, equalizes, amplifies and slices a 1.25 Gb/s NRZ signal from a lossy chip-to-chip channel. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and takes a 20 uA reference current, a seven-bit thermometer boost code and a 1.25 GHz sampling clock.

Every figure on this page comes from the schematic, with junction areas and estimated wire loads, in the `signoff run` of CI for this revision. The core is not drawn yet.

## Operation

The termination puts 50 ohm per side on the pads and couples the signal through 4 pF to the equalizer input, which 100 kohm resistors bias at 0.6 vdd. The high-pass corner is 0.3 to 0.52 MHz.

The equalizer is an nfet_01v8_lvt pair with two 1 mA tails and a 300 ohm degeneration resistor between them. Each side is loaded by eight pfet_01v8_lvt units of 125 uA. A unit has a 21 kohm res_high_po resistor from gate to drain, so its impedance rises from 1/gm at DC toward R1 above its zero near 140 MHz (R1*Cgs is 0.80 ns at tt). A transmission gate across R1 makes the unit a diode of the same gm. No DC current flows in R1, so the DC gain does not depend on the code (spread below 0.001 dB). Code k high makes unit k peak. The eighth unit of each side keeps a 7 kohm gate resistor whose zero offsets the output pole, so code 0000000 stays within 0.66 dB of flat at 625 MHz.

The degeneration sets the equalizer's A0 near 0.56, so a long run of equal bits (300 mVppd on the input) leaves every unit above 80 uA. The post-amplifier, an nfet_01v8_lvt pair with 700 ohm res_high_po loads and a 1 mA tail, makes up the gain. Two 1.5 mA followers drive the monitor pins.

The StrongARM slicer samples on the rising clk edge, and an SR latch holds the decision for the next UI. The slicer resolves 10 mV in 112 to 200 ps from the clk pin edge.

## Response

![Gain from the equalizer input to the slicer input at tt for every code](img/ac_codes.png)

The ac bench at tt, with the slicer as load. The dashed line marks 625 MHz. Both plots are made by `make plots` (doc/plots.tcl) from the runs at tt.

![Eye at the slicer input at tt, PRBS7 through the 10 dB channel at the best code](img/eye_tt.png)

The prbs bench at tt, code 1111111, the 127 counted bits folded over two UI. The small steps near 100 ps and 900 ps are the slicer's kickback at the clk edges.

## Figures over the corners

Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high), ff_cold (1.98 V, -40 C, res and cap low). The last column is the ff_cold corner moved to 125 C and 1.62 V. The table was printed by `make table` (doc/table.tcl) from that run's values.

| row | unit | tt | ss_hot | ss_cold | ff_cold | ff, 125 C, 1.62 V |
|---|---|---|---|---|---|---|
| boost | dB | 10.94 | 10.42 | 12.31 | 10.89 | 8.258 |
| gain_spread | dB | 0.0005 | 0.0006 | 0.0006 | 0.0003 | |
| coupling_corner | MHz | 0.3962 | 0.3022 | 0.3302 | 0.5224 | |
| prbs errors | errors | 0 | 0 | 0 | 0 | 0 |
| eye | mV | 530.7 | 553.5 | 580.4 | 454.3 | |
| eye at 1.5 Gb/s | mV | | 493.7 | 473.1 | | |
| power | mW | 11.84 | | | | |
| code0_boost | dB | -0.03 | -0.23 | 0.66 | 0.12 | -0.53 |
| boost_step | dB | 0.947 | 0.925 | 0.969 | 0.951 | |
| unit_current | uA | 86.5 | 86.7 | 86.0 | 85.0 | 81.0 |
| eq_tail_margin | V | 0.273 | 0.133 | 0.113 | 0.419 | |
| pa_tail_margin | V | 0.476 | 0.315 | 0.097 | 0.683 | |
| switch_resistance (Ron/R1) | | 0.015 | 0.020 | 0.036 | 0.011 | |
| slicer_delay | ps | 144.2 | 199.8 | 179.6 | 111.7 | |
| bias branches | uA | 49.65 | 49.44 | 48.43 | 49.95 | |
| channel_loss | dB | 9.985 | 9.843 | 9.901 | 10.13 | |

The input-referred offset of the chain is 7.09 mV 1-sigma over the 30 fixed-seed mismatch samples at tt, against 8 mV. 

## Limits of this revision

- The core is not drawn, so no figure here is from an extracted layout.
- The offset margin is small (7.09 against 8 mV). The contributions of the pair, the two tails, the units, the post-amplifier and the slicer have not been separated yet. Note that the slicer's own offset is divided by a DC gain of only 2.2.
- The Verilog-A model, the adaptation logic and the crossings of passives against transistors are not built or run yet. They are listed in signoff/pending.
