# Seiche-boost datasheet

Seiche-boost terminates, equalizes, amplifies and slices a 1.25 Gb/s NRZ signal from a lossy chip-to-chip channel. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and takes a 20 uA reference current, a seven-bit thermometer boost code and a 1.25 GHz sampling clock.

The equalizer and post-amplifier (eq_core) are drawn. Every figure marked extracted comes from the C-only extraction of build/layout/eq_core.gds, which layout/eq_core.tcl draws. The termination, slicer and bias tree are simulated from their schematics with junction areas and estimated wire loads. Unless a line says otherwise, the figures come from `make check` (`signoff run` of signoff/seiche_boost.toml and signoff/eq_core.toml) of this revision, with a wall time of 1495 s on 8 cores.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | channel input after the pad, terminated on die |
| code1 .. code7 | in | thermometer boost code, 1.8 V CMOS, static; code k high makes unit k peak |
| clk | in | sampling clock, 1.25 GHz CMOS, rising edge samples |
| iref | in | 20 uA reference current into the pin |
| dout, doutb | out | slicer decision, held for one UI |
| monp, monn | out | analog monitor of the post-amplifier output |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

The termination puts 50 ohm per side on the pads and couples the signal through 4 pF to the equalizer input, which 100 kohm resistors bias at 0.6 vdd. The high-pass corner is 0.30 to 0.52 MHz.

The equalizer is an nfet_01v8_lvt pair with two 1 mA tails and a 130 ohm degeneration resistor between them, which sets A0 near 0.9. Each side is loaded by eight pfet_01v8_lvt units of 125 uA. A unit has a 21 kohm res_high_po resistor from gate to drain, so its impedance rises from 1/gm at DC toward R1 above its zero near 140 MHz, set by the whole gate node (R1*Cgs of the device alone is 0.80 ns at tt). A transmission gate across R1 makes the unit a diode of the same gm. No DC current flows in R1, so the DC gain does not depend on the code (spread below 0.001 dB on the extraction). Code k high makes unit k peak. The eighth unit of each side keeps a 7 kohm gate resistor whose zero offsets the output pole, so code 0000000 stays within 0.9 dB of flat at 625 MHz.

With 300 mVppd held on the input the smallest unit current is 50 uA. The post-amplifier, an nfet_01v8_lvt pair of 60 um with 580 ohm res_high_po loads and a 1 mA tail, makes up the gain (9.7 dB from the equalizer input to the slicer input at tt). Two 1.5 mA followers drive the monitor pins.

The StrongARM slicer samples on the rising clk edge, and an SR latch holds the decision for the next UI. With a 10 mV input it resolves in 112 to 200 ps from the clk pin edge.

## Response

![Gain from the equalizer input to the slicer input at tt for every code, extracted core](img/ac_codes.png)

The ac bench at tt on the extracted core, with the slicer as load. The dashed line marks 625 MHz. Both plots are made by `make plots` (doc/plots.tcl) from the tt runs of `make check`.

![Eye at the slicer input at tt, PRBS7 through the 10 dB channel at code 1111111, extracted core](img/eye_tt.png)

The prbs bench at tt on the extracted core. The tt run chose code 1111111 (it ranked code 6 first by AC flatness and code 7 gave the larger eye). The 127 counted bits are folded over two UI. The small steps near 230 ps and 1030 ps are the slicer's kickback at the clk edges.

## Layout

![eq_core as drawn by layout/eq_core.tcl](img/eq_core_layout.png)

The image is drawn from build/layout/eq_core.gds by `make layout-png` (doc/layout_png.py). The load-unit array sits at the top left, with the input pair, its degeneration resistor and the two tails below it. The post-amplifier is at the right, with its followers and sinks at the edge nearest monp and monn.

- The sixteen units stand in two rows with a dummy unit at each row end. Unit k of side P and unit k of side N are point-symmetric about the array center, so every thermometer step adds a pair with a common centroid. The fixed units and code 1 sit nearest the center.
- The input pair is interdigitated in devices of two fingers with a dummy at each end, inside a ptap guard ring. The degeneration resistor lies on the pair's axis, and the tails are interleaved with their reference.
- The post-amplifier pair is interdigitated with end dummies, and its loads sit between two dummy resistors.
- eqp and eqn run as equal-length routes on metal3 tracks with metal4 verticals. vdd reaches the array and the post-amplifier on metal3 and metal4 straps, and vss on a 4 um metal4 rail.

| figure | value |
|---|---|
| area (bounding box) | 23473 um2 |
| extracted wiring capacitance, all nets | 1582 fF |
| wiring on each equalizer output | 183 fF |
| wiring on each post-amplifier output | 38 fF |
| extracted devices (fingers and dummies) | 509 |

The core's own configuration, signoff/eq_core.toml, ended SIGNOFF PASS: zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match, and core_boost met on the extraction at five corners.

## Figures over the corners

Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low), ff_hot (1.62 V, 125 C, low). The table was printed by `make table` (doc/table.tcl) from the values of `make check`. The view column says where each figure comes from.

| row | unit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| boost | dB | extracted | 9.503 | 8.799 | 10.65 | 9.69 | 7.187 |
| gain_spread | dB | extracted | 0.0006 | 0.0008 | 0.0008 | 0.0004 | 0.0005 |
| coupling_corner | MHz | schematic | 0.3962 | 0.3022 | 0.3302 | 0.5224 | 0.4785 |
| prbs errors | errors | extracted core | 0 | 0 | 0 | 0 | 0 |
| eye | mV | extracted core | 687.4 | 712.1 | 681.4 | 596.2 | 520.5 |
| eye at 1.5 Gb/s | mV | extracted core | | 445.8 | 597.1 | | |
| power | mW | extracted core | 11.3 | | | | |
| code0_boost | dB | extracted | -0.394 | -0.721 | 0.317 | -0.161 | -0.892 |
| boost_step | dB | extracted | 0.890 | 0.870 | 0.913 | 0.893 | 0.791 |
| unit_current | uA | schematic | 57.9 | 65.2 | 51.5 | 50.2 | 61.2 |
| eq_tail_margin | V | schematic | 0.279 | 0.137 | 0.123 | 0.426 | 0.237 |
| pa_tail_margin | V | schematic | 0.476 | 0.307 | 0.106 | 0.689 | 0.552 |
| switch_resistance (Ron/R1) | | schematic | 0.015 | 0.020 | 0.036 | 0.011 | 0.016 |
| term_resistance | ohm | schematic | 49.86 | 59.32 | 55.23 | 41.83 | 44.91 |
| slicer_delay | ps | schematic | 144.2 | 199.8 | 179.6 | 111.7 | 156.5 |
| bias branches | uA | schematic | 49.65 | 49.44 | 48.43 | 49.95 | 49.61 |
| channel_loss | dB | bench channel | 9.985 | 9.843 | 9.901 | 10.13 | 10.07 |

"Extracted core" means the chain with the extracted eq_core and the schematics of the other blocks. signoff's own table calls these rows "on the schematic", because each bench also holds a schematic cell (the slicer at least). The core's own configuration runs the same ac deck and labels its figures as from the layout, with the same boost values.

## Before and after extraction

The schematic figures come from `signoff sim signoff/seiche_boost.toml ac prbs --schematic` and `signoff sim signoff/seiche_boost.toml offset --schematic` of the same revision, and the extracted ones from `make check`.

| figure | schematic | extracted |
|---|---|---|
| boost, worst corner (ff_hot) | 8.08 dB | 7.19 dB |
| boost, best corner (ss_cold) | 11.84 dB | 10.65 dB |
| code 0000000, worst | 0.54 dB (ss_cold) | -0.89 dB (ff_hot) |
| eye at the slicer input, worst (ff_hot) | 552 mV | 520 mV |
| eye at the slicer input, tt | 694 mV | 687 mV |
| offset, 1-sigma of 30 at tt | 5.16 mV | 5.50 mV |

## Offset

The input-referred offset is taken from a slow ramp up and down at the equalizer input, with the slicer running at 1.25 GHz. The core's own share is the input that zeroes the post-amplifier output in a DC run of the same sample, and the slicer's share is the chain's offset less the core's. The two shares are not independent: part of the slicer's kickback through the post-amplifier's loads follows the core's own offset, so the shares do not add in quadrature.

| run | chain | core alone | slicer share |
|---|---|---|---|
| tt, locked seed, extracted (`make check`) | 5.50 mV | 4.44 mV | 2.77 mV |
| tt, locked seed, schematic | 5.16 mV | 5.66 mV | 3.12 mV |
| tt, seed 2, extracted | 5.22 mV | | |
| tt, seed 3, extracted | 4.38 mV | | |
| ss_hot, locked seed, extracted | 5.47 mV | | |
| ff_cold, locked seed, extracted | 5.47 mV | | |

The last four rows were run once outside CI, each with 30 samples:

```
signoff sim signoff/seiche_boost.toml offset --corner tt --seed 2
signoff sim signoff/seiche_boost.toml offset --corner tt --seed 3
signoff sim signoff/seiche_boost.toml offset --corner ss_hot
signoff sim signoff/seiche_boost.toml offset --corner ff_cold
```

## Crossings

The crossings of passives against transistors were run once outside CI with `make crossings`. Every row held at all four crossings. The figures and the thin margins are in doc/crossings.md.

## Limits of this revision

- The locked-seed offset on the extraction is 5.50 mV, on the edge of the 5.5 mV that the drawn core aims for, with 2.5 mV of margin to the specification's 8 mV.
- Boost at ff_hot is 7.19 dB on the extraction, above the 6 dB limit but below the 7.5 dB the drawn core aims for. The equalizer outputs carry 183 fF of extracted wiring, mostly the load devices' own drain and source strips.
- The Verilog-A model, the model eyes and the adaptation logic are not built yet. They are listed in signoff/pending.
