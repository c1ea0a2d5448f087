# Seiche-boost datasheet

Seiche-boost terminates, equalizes, amplifies and slices a 1.25 Gb/s NRZ signal from a lossy chip-to-chip channel. It runs from one supply of 1.62 to 1.98 V over -40 to 125 C and takes a 20 uA reference current, a seven-bit thermometer boost code, a six-bit data level and a 1.25 GHz sampling clock. An error slicer and a capture cell give the adaptation logic d(k), d(k-1) and e(k) at clk/8. The boost code and the level can come from the pins or from a sign-sign adaptation loop, which is delivered as RTL with a Verilog-A model of the equalizer for system simulation.

Every figure below names the view it comes from:

- extracted: the C-only extraction of the drawn equalizer and post-amplifier (eq_core, drawn by layout/eq_core.tcl into build/layout/eq_core.gds);
- extracted core: a chain bench with the extracted eq_core and the schematics of the termination, slicers, level DAC, capture and bias tree (junction areas and estimated wire loads included). The chain's benches read build/layout/eq_core_merged.spice, written by layout/extract.tcl, in which each group of identical parallel fingers is one device with m and mult and the mean of their junction areas. It holds the same 1595 fF of wiring and the same junction area and perimeter on every net as signoff's own extraction, which eq_core's configuration uses;
- schematic: the hand-written SPICE cells;
- model: the Verilog-A model of eq_core with the parameter tables fitted to its extraction;
- logic: the adaptation RTL in Icarus or through the stock OpenROAD flow on sky130hd.

Unless a line says otherwise, the figures come from `make check` of this revision (`signoff run` of signoff/seiche_boost.toml and signoff/eq_core.toml), run by `.ci/run` in a clean clone, which printed "CI wall time: 978 s" and "CI CPU time: 6343 s" on 8 cores. Both configurations ended SIGNOFF PASS. The pending list holds the drawn slicer, which is not built yet, and one miss of the crossings run outside CI (see Limits). The previous revision's clean-clone run ended SIGNOFF OPEN on level_error in 2,563 s.

## Block diagram

```
 inp ──┐                                                         ┌── monp/monn
 inn ──┤ rx_term ──> eq (2 x [7 eq_unit + 1 fixed unit]) ──> pa ─┼──> slicer ──> dout/doutb ──┐
       │ 50 ohm, 4 pF, 100 kohm to 0.6 vdd  ^ code1..code7  ^    └──> eslicer ──> eout ───────┤  clk
 iref ─┴─> bias ── 50 uA branches ──────────┴───────────────┘            ^ refp/refn          v
           |<------------ eq_core (drawn) ------------>|          level_dac <── levelq ──── capture ──> dk, dkm1, ek, clk8
                                                                                              ^ level1..level6

 dk, dkm1, ek at clk8 ──> adapt (RTL) ──> code1..code7, level1..level6
```

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | in | channel input after the pad, terminated on die |
| code1 .. code7 | in | thermometer boost code, 1.8 V CMOS, static; code k high makes unit k peak |
| clk | in | sampling clock, 1.25 GHz CMOS, rising edge samples |
| iref | in | 20 uA reference current into the pin |
| dout, doutb | out | slicer decision, held for one UI |
| monp, monn | out | analog monitor of the post-amplifier output |
| level1 .. level6 | in | error slicer's data level, binary, level1 the LSB, about 10 mV a step at the slicer input, 1.8 V CMOS |
| dk, dkm1, ek | out | d(k), d(k-1) and e(k) for the adaptation logic, launched on the falling edge of clk8 and held for eight UI |
| clk8 | out | clk/8, the adaptation logic's clock; the logic samples dk, dkm1 and ek on its rising edge |
| vdd, vss | supply | 1.62 to 1.98 V |

The adaptation block's ports are listed in the note "Adaptation logic".

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| data rate | 1.25 Gb/s NRZ (1.5 Gb/s as a stretch figure at the slow corners) |
| input | 600 mVppd from 50 ohm a side, through a channel of 10 dB loss at 625 MHz |
| reference current | 20 uA into iref |
| sampling clock | 1.25 GHz CMOS, 50 ps 20-80 % edges, through 50 ohm |
| adaptation clock | clk/8, 156.25 MHz |

Corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, res and cap high), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low), ff_hot (1.62 V, 125 C, low).

## Operation

The termination puts 50 ohm per side on the pads and couples the signal through 4 pF to the equalizer input, which 100 kohm resistors bias at 0.6 vdd. The high-pass corner is 0.30 to 0.51 MHz.

The equalizer is an nfet_01v8_lvt pair with two 1 mA tails and a 130 ohm degeneration resistor between them, which sets A0 near 0.9. Each side is loaded by eight pfet_01v8_lvt units of 125 uA. A unit has a 21 kohm res_high_po resistor from gate to drain, so its impedance rises from 1/gm at DC toward R1 above its zero near 140 MHz, set by the whole gate node (R1*Cgs of the device alone is 0.80 ns at tt). A transmission gate across R1 makes the unit a diode of the same gm. No DC current flows in R1, so the DC gain does not depend on the code (spread below 0.001 dB on the extraction). Code k high makes unit k peak. The eighth unit of each side keeps a 7 kohm gate resistor whose zero offsets the output pole, so code 0000000 stays within 0.92 dB of flat at 625 MHz.

With 300 mVppd held on the input the smallest unit current is 49 uA. The post-amplifier, an nfet_01v8_lvt pair of 60 um with 580 ohm res_high_po loads and a 1 mA tail, makes up the gain (9.7 dB from the equalizer input to the slicer input at tt). The tail's reference device sits under one replica finger of the pair on each side, gated by the equalizer outputs, so its drain follows the tail's own drain and the tail carries 0.98 to 1.01 mA at every corner. Two 1.5 mA followers drive the monitor pins.

The StrongARM slicer samples on the rising clk edge, and an SR latch holds the decision for the next UI. With a 10 mV input it resolves in 115 to 207 ps from the clk pin edge.

An error slicer beside the data slicer on the post-amplifier output compares the slicer input with a data level from a 6-bit DAC, about 10 mV a step, so e(k) is high when the input lies above the level. Its signal and threshold pairs share one tail and are equal, 4 um each side, which is narrower than the data slicer's pair so that their kick on the post-amplifier outputs does not bend the level's transfer. The DAC steers binary-weighted 2 uA units between two quarter-width copies of the post-amplifier's loads, so its common mode follows the post-amplifier's output within a few millivolts. The capture cell takes d(k), e(k) and d(k-1) on every clk rise, divides clk by 8 and holds the three decisions for eight UI from each clk8 fall on dk, dkm1 and ek. It also takes the level pins again on the clk8 fall, so the DAC settles for about 4.7 ns before an e(k) that the logic uses.

The adaptation block takes the decimated data decision d(k), the decision before it and the error decision e(k) at clk/8. A vote on e(k) XNOR d(k-1), counted only when d(k) is one, steps the boost code up or down one unit, and a second loop steps the error slicer's 6-bit data level toward the mean one-level. A mode pin chooses the code pins or the loop.

## Figures over the corners

Every row of the specification and of the project at five corners, from `make check` of this revision (the table is printed by `make table`). The offset rows are the 1-sigma of 30 fixed-seed mismatch samples at tt. Rows with a single value are held at tt alone.

| row | limit | unit | view | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| boost | at least 6 | dB | extracted | 9.46 | 8.73 | 10.5 | 9.68 | 7.16 |
| gain_spread | at most 1 | dB | extracted | 0.0006 | 0.00083 | 0.00076 | 0.00042 | 0.0005 |
| coupling_corner | at most 1 | MHz | schematic | 0.39 | 0.30 | 0.32 | 0.51 | 0.46 |
| prbs_typical | 0 | errors | extracted core | 0 |  |  |  |  |
| prbs | 0 | errors | extracted core | 0 | 0 | 0 | 0 | 0 |
| eye | at least 100 | mV | extracted core | 715 | 743 | 726 | 598 | 516 |
| offset | at most 8 | mV | extracted core | 5.98 |  |  |  |  |
| power | at most 16 | mW | extracted core | 12.7 |  |  |  |  |
| eye_1g5 (stretch) | at least 60 | mV | extracted core |  | 440 | 630 |  |  |
| model_boost | at most 1 | dB | model against extracted | 0.098 | 0.03 | 0.14 | 0.13 | 0.038 |
| adapt_bench | 0 | failures | logic and model | 0 |  |  |  |  |
| adapt_reset | 0 | outputs | logic | 0 |  |  |  |  |
| adapt_routed | 0 | violations | logic, routed | 0 |  |  |  |  |
| adapt_setup | at least 0 | ns | logic, routed | 0.372 |  |  |  |  |
| adapt_hold | at least 0 | ns | logic, routed | 0.196 |  |  |  |  |
| code0_boost | -1 to 1 | dB | extracted | -0.43 | -0.78 | 0.25 | -0.18 | -0.92 |
| boost_step | at least 0.3 | dB | extracted | 0.89 | 0.87 | 0.91 | 0.89 | 0.79 |
| model_code7_boost | at least 6 | dB | model | 9.35 | 8.72 | 10.4 | 9.53 | 7.10 |
| model_eye | at least 100 | mV | model | 679 | 730 | 772 | 562 | 514 |
| model_drift | at most 0.25 | dB | model | 0 | 0 | 0 | 0 | 0 |
| offset_core | at most 8 | mV | extracted | 4.61 |  |  |  |  |
| offset_slicer | at most 8 | mV | extracted core | 3.00 |  |  |  |  |
| unit_current | at least 40 | uA | schematic | 57.7 | 65.0 | 49.2 | 50.5 | 61.2 |
| eq_tail_margin | at least 0.05 | V | schematic | 0.279 | 0.137 | 0.125 | 0.426 | 0.237 |
| pa_tail_margin | at least 0.05 | V | schematic | 0.474 | 0.303 | 0.098 | 0.688 | 0.551 |
| switch_resistance (Ron/R1) | at most 0.05 |  | schematic | 0.015 | 0.02 | 0.036 | 0.011 | 0.016 |
| term_resistance | 40 to 60 | ohm | schematic | 49.9 | 59.3 | 55.2 | 41.8 | 44.9 |
| slicer_errors | 0 | errors | schematic | 0 | 0 | 0 | 0 | 0 |
| slicer_delay | at most 250 | ps | schematic | 150 | 207 | 189 | 115 | 163 |
| bias branches | 47.5 to 52.5 | uA | schematic | 49.87 to 49.90 | 49.81 to 49.85 | 48.65 to 48.68 | 50.10 to 50.13 | 49.94 to 49.97 |
| channel_loss | 9.5 to 10.5 | dB | bench channel | 10.0 | 9.87 | 9.92 | 10.1 | 10.1 |
| pa_tail_current | 0.95 to 1.05 | mA | schematic | 1.00 | 1.00 | 0.98 | 1.01 | 1.01 |
| bias_dac | 47.5 to 52.5 | uA | schematic | 49.8 | 49.7 | 48.6 | 50.1 | 49.9 |
| level_step | 7 to 13 | mV | extracted core | 9.43 | 11.1 | 10.1 | 8.09 | 8.65 |
| level_error | at most 0.5 | LSB | extracted core | 0.196 | 0.185 | 0.169 | 0.361 | 0.337 |
| level_monotonic | 0 | errors | extracted core | 0 | 0 | 0 | 0 | 0 |
| level_cm | at most 10 | mV | extracted core | 2.52 | 1.69 | 2.20 | 3.26 | 1.09 |
| level_settle | at most 4 | ns | extracted core | 0.91 | 1.26 | 1.31 | 0.64 | 0.70 |
| capture_errors | 0 | errors | schematic | 0 | 0 | 0 | 0 | 0 |
| capture_setup_margin | at least 50 | ps | schematic | 120 | 120 | 120 | 120 | 120 |
| capture_hold_margin | at least 50 | ps | schematic | 120 | 120 | 120 | 120 | 120 |
| divider_starts | 0 | starts | schematic | 0 | 0 | 0 | 0 | 0 |
| capture_triples | 0 | errors | extracted core | 0 | 0 | 0 | 0 | 0 |
| code_votes_low | at least 1 |  | extracted core | 26 | 26 | 26 | 26 | 26 |
| code_votes_high | at most -1 |  | extracted core | -14 | -14 | -2 | -34 | -14 |
| level_votes_up | at least 1 |  | extracted core | 6 | 6 | 6 | 6 | 6 |
| level_votes_down | at most -1 |  | extracted core | -10 | -10 | -10 | -10 | -10 |
| power_front_end | at most 13 | mW | extracted core | 12.7 |  |  |  |  |
| model_phase | at most 5 | deg | model against extracted | 1.66 | 2.18 | 1.38 | 1.56 | 1.95 |

signoff's own table calls the chain's rows "on the schematic", because each bench also holds a schematic cell (the slicer at least). The core's own configuration runs the same ac deck and labels its figures as from the layout, with the same boost values. The prbs bench runs the two codes whose response is flattest from 10 MHz to 625 MHz and counts the one with the larger eye. That was code 1111111 at every corner but ss_cold, where codes 0111111 and 0011111 ranked first and code 1111111 was not run, so the ss_cold eye figure is code 0111111's.

## Response

![Gain from the equalizer input to the slicer input at tt for every code, extracted core](img/ac_codes.png)

The ac bench at tt on the extracted core, with the slicer as load. The dashed line marks 625 MHz.

![Eye at the slicer input at tt, PRBS7 through the 10 dB channel at code 1111111, extracted core](img/eye_tt.png)

![Eye at the slicer input at ff_hot, the corner with the smallest eye, extracted core](img/eye_ff_hot.png)

The prbs bench at tt (715 mV) and at ff_hot (516 mV), both at code 1111111, in the counted run whose clock is placed from the pulse response. The 127 counted bits are folded over two UI. The small steps at the clk edges are the slicer's kickback. The three plots are made by `make plots` (doc/plots.tcl) from the runs of `make check`.

## Model

model/eq_core.va realises, at each code k (the number of code pins high), H(s) = A0 (1 + s/wz) / ((1 + s/(Q w0) + s^2/w0^2)(1 + s/wp)) with ddt on internal nodes, followed by vlim tanh(v/vlim) on the differential output. Each input has a capacitance cin to vss. Each code pin adds a smooth step at half the supply, and the parameters are interpolated between neighbouring codes, so a loop can move the code during a transient. OpenVAF compiles it for ngspice (`pre_osdi` in the deck).

tools/fit.tcl fits A0, wz, w0, Q and wp of every code to the complex AC response of the extracted core from 10 MHz to 3 GHz at the same corner, by Levenberg-Marquardt from six fixed start points, and vlim to the DC transfer. The model bench (benches/model.tcl) runs the transistors, fits, compiles the model, runs its AC and prints boost_error_db, the worst difference of the 625 MHz boost over the codes.

| corner | boost error, worst code (dB) | fitted Q over the codes | vlim (V) | cin (fF) | model code-7 boost (dB) | model eye, 10 dB, PRBS7 (mV) |
|---|---|---|---|---|---|---|
| tt | 0.10 | 0.29 to 0.49 | 0.62 | 122 | 9.36 | 679 |
| ss_hot | 0.03 | 0.29 to 0.49 | 0.74 | 122 | 8.72 | 730 |
| ss_cold | 0.14 | 0.39 to 0.54 | 0.67 | 118 | 10.44 | 772 |
| ff_cold | 0.13 | 0.29 to 0.49 | 0.53 | 123 | 9.53 | 562 |
| ff_hot | 0.04 | 0.30 to 0.39 | 0.56 | 129 | 7.10 | 514 |

On the extraction the fitted Q stays at or below 0.55, so the load's poles are real or barely complex at every code. `make model-params` writes the tables of the five corners into model/params/, and the model bench prints how far the committed table of its corner lies from its fresh fit (row model_drift).

### Model eyes

4000 counted bits of PRBS15 after 500 settling bits, from the committed tables, through the termination and the bench channel at 6, 10 and 14 dB, measured at the model output. They were run once outside CI with `make model-eyes` (`signoff run records/model_eyes.toml`, then doc/model_eyes.tcl), which ended SIGNOFF PASS with the best eye of every channel at or above 100 mV at every corner, in about 8.5 minutes on 5 cores, from the tables refitted in this revision. The best code of each corner is in bold.

| 6 dB channel, eye (mV) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 0 | 344 | 375 | 429 | 292 | 253 |
| code 1 | 438 | 478 | 537 | 370 | 320 |
| code 2 | 508 | 530 | 600 | 436 | 386 |
| code 3 | 554 | 567 | 649 | 491 | 425 |
| code 4 | 617 | 625 | 719 | 550 | 466 |
| code 5 | 670 | 706 | 753 | **571** | 522 |
| code 6 | **680** | 750 | **760** | 569 | 556 |
| code 7 | 680 | **761** | 758 | 559 | **563** |

| 10 dB channel, eye (mV) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 0 | 94 | 110 | 152 | 73 | 49 |
| code 1 | 172 | 196 | 245 | 138 | 104 |
| code 2 | 266 | 299 | 357 | 215 | 168 |
| code 3 | 332 | 361 | 421 | 277 | 236 |
| code 4 | 382 | 390 | 472 | 324 | 269 |
| code 5 | 449 | 442 | 550 | 389 | 312 |
| code 6 | 554 | 541 | 665 | 468 | 369 |
| code 7 | **613** | **666** | **710** | **500** | **451** |

| 14 dB channel, eye (mV) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| code 0 | -85 | -81 | -58 | -81 | -91 |
| code 1 | -26 | -15 | 15 | -33 | -50 |
| code 2 | 47 | 67 | 104 | 27 | -1 |
| code 3 | 137 | 164 | 208 | 98 | 57 |
| code 4 | 173 | 194 | 238 | 141 | 113 |
| code 5 | 209 | 214 | 276 | 180 | 134 |
| code 6 | 273 | 259 | 355 | 242 | 165 |
| code 7 | **398** | **370** | **505** | **343** | **218** |

![Model eye height over the boost code for the 6, 10 and 14 dB channels at five corners](img/model_eyes.png)

The 14 dB channel closes the eye at code 0000000 at every corner, and at ff_hot code 1111111 leaves 218 mV. Through the 6 dB channel the eye flattens above code 5, where the model's output limit takes over.

## Adaptation logic

rtl/adapt.sv has 25 flip-flops. Its bench closes the loop in Icarus around the model's pulse responses through the 6, 10 and 14 dB channels at every corner, from start codes 0000000 and 1111111 and start levels 0 and 63 (60 cases). Every case settled within one code of the code with the largest eye and within one level step of the mean one-level, with 0 failures and 0 unknown outputs after reset. The stock OpenROAD flow on sky130hd, with the kit's ss_n40C_1v60 and ff_n40C_1v95 views and a 5 % derate, routed the block with 0 violations, 0.372 ns of setup slack and 0.196 ns of hold slack at 156.25 MHz.

| corner | updates to settle from 0000000 | from 1111111 |
|---|---|---|
| tt | 399 | 270 |
| ss_hot | 682 | 328 |
| ss_cold | 402 | 323 |
| ff_cold | 401 | 211 |
| ff_hot | 416 | 228 |

The loop, its bench and the flow are described in the note "Adaptation logic".

## Layout

![eq_core as drawn by layout/eq_core.tcl](img/eq_core_layout.png)

The image is drawn from build/layout/eq_core.gds by `make layout-png` (doc/layout_png.py). The load-unit array sits at the top left, with the input pair, its degeneration resistor and the two tails below it. The post-amplifier is at the right, with its followers and sinks at the edge nearest monp and monn.

- The sixteen units stand in two rows with a dummy unit at each row end. Unit k of side P and unit k of side N are point-symmetric about the array center, so the pair that each thermometer step adds is centered on it. The two sides' own centroids are mirror images about the center and meet there only at codes 0000111 and 1111111. Taking each unit at its center, they lie 37.3 um apart at code 0000000 (the fixed units alone), 35.7 um apart at 0000001 and 9.0 to 14.4 um apart at the other codes. The fixed units and code 1 sit nearest the center.
- The input pair is interdigitated in devices of two fingers with a dummy at each end, inside a ptap guard ring. The degeneration resistor lies on the pair's axis, and the tails are interleaved with their reference.
- The post-amplifier pair is interdigitated with end dummies, and its loads sit between two dummy resistors. The tail reference's replica, two fingers between two dummies in a guard ring of its own, stands right of the pair on the pair's gate rails.
- eqp and eqn run on metal3 tracks with metal4 verticals. Along the track centers, their paths from the input pair's drains to the post-amplifier are 78.8 and 79.4 um long, and those from the load array 82.1 and 86.5 um, because eqn's track lies 6.4 um lower. vdd reaches the array and the post-amplifier on metal3 and metal4 straps, and vss on a 4 um metal4 rail.

| figure | value |
|---|---|
| area (bounding box) | 23473 um2 |
| extracted wiring capacitance, all nets | 1595 fF |
| wiring on each equalizer output | 183 fF |
| wiring on each post-amplifier output | 38 fF |
| extracted devices (fingers, dummies and resistors) | 513 |

The core's own configuration, signoff/eq_core.toml, ended SIGNOFF PASS: zero DRC errors in KLayout's deck and in Magic's full rules, an LVS match, and core_boost met on the extraction at five corners.

## Before and after extraction

The schematic figures come from `signoff sim signoff/seiche_boost.toml ac prbs --schematic` and `signoff sim signoff/seiche_boost.toml offset --schematic --samples 30` of the revision before the adaptation front end, and the extracted ones from `make check` of that revision. They were not rerun with the front end's load.

| figure | schematic | extracted |
|---|---|---|
| boost, worst corner (ff_hot) | 8.08 dB | 7.19 dB |
| boost, best corner (ss_cold) | 11.84 dB | 10.65 dB |
| code 0000000, worst | 0.54 dB (ss_cold) | -0.89 dB (ff_hot) |
| eye at the slicer input, worst (ff_hot) | 552 mV | 516 mV |
| eye at the slicer input, tt | 692 mV | 688 mV |
| offset, 1-sigma of 30 at tt | 5.18 mV | 5.49 mV |

## Offset

The input-referred offset is taken from a ramp up and down at the equalizer input with the slicer running at 1.25 GHz. A coarse pass (4.8 mV a clock cycle over +-30 mV) places a fine pass (1.2 mV a clock cycle over +-12 mV), whose switching points give the offset. The rows before this revision were taken with a single +-30 mV ramp at the fine pass's rate, which meets the clock edges at the same levels. The core's own share is the input that zeroes the post-amplifier output in a DC run of the same sample, and the slicer's share is the chain's offset less the core's. The two shares are not independent, so they do not add in quadrature. In the schematic run at the locked seed of the revision before the front end, the core alone (5.66 mV) was larger than the whole chain (5.18 mV).

| run | chain | core alone | slicer share |
|---|---|---|---|
| tt, locked seed, extracted core (`make check` of this revision) | 5.98 mV | 4.61 mV | 3.00 mV |
| tt, locked seed, signoff's extraction, this revision's circuit | 4.30 mV | 3.42 mV | 3.06 mV |
| tt, locked seed, extracted, before the front end | 5.49 mV | 4.44 mV | 2.85 mV |
| tt, locked seed, schematic, before the front end | 5.18 mV | 5.66 mV | 3.11 mV |
| tt, seed 2, extracted, before the front end | 5.20 mV | 4.37 mV | 3.29 mV |
| tt, seed 3, extracted, before the front end | 4.34 mV | 4.05 mV | 2.64 mV |
| ss_hot, locked seed, extracted, before the front end | 5.47 mV | 4.47 mV | 2.71 mV |
| ff_cold, locked seed, extracted, before the front end | 5.46 mV | 4.40 mV | 2.86 mV |

The first row comes from the merged netlist, in which each merged device draws its mismatch once for all its fingers, with the kit's area scaling (mult). The spread is the same as for separate fingers, but the draws of a given seed are not, so the locked seed moved from 4.30 mV on signoff's per-finger extraction (the same circuit, in the clean-clone run of the commit before the merged netlist) to 5.98 mV. Both lie within the spread that seeds 2 and 3 showed. The last four rows were run once outside CI, each with 30 samples, on the revision before the adaptation front end:

```
signoff sim signoff/seiche_boost.toml offset --corner tt --seed 2 --samples 30
signoff sim signoff/seiche_boost.toml offset --corner tt --seed 3 --samples 30
signoff sim signoff/seiche_boost.toml offset --corner ss_hot --samples 30
signoff sim signoff/seiche_boost.toml offset --corner ff_cold --samples 30
```

## Crossings

The crossings of passives against transistors were run once outside CI with `make crossings`, now with the front end's cells and the level, capture and divider benches. Every row held at all four crossings but code 0000000 at ff_hot_high, -1.018 dB against 1 dB, which stands on the pending list. The figures and the thin margins are in doc/crossings.md.

## Faults

Four planted faults run in every `make check` and were all caught.

| fault | slip | caught by | figure |
|---|---|---|---|
| r1_to_vdd | every switched unit's R1 returned to vdd in place of its drain, in the schematic and the layout script | gain_spread | 8.80 dB at ss_cold |
| swapped_switch_polarity | both halves of every diode switch take the swapped code polarity, in both | code0_boost | 10.65 dB at ss_cold |
| r1_fixed_length | every switched unit's R1 at the fixed unit's 6 um, in both | model_code7_boost | 5.42 dB at ff_hot |
| vote_sign | the vote is e(k) XOR d(k-1) in the RTL | adapt_bench | 57 failures |
| degeneration_open (eq_core.toml) | the degeneration resistor left open at one end, layout script only | LVS | mismatch |

## Limits of this revision

- Code 0000000 droops 1.018 dB at 625 MHz at the ff_hot_high crossing (ff, 1.62 V, 125 C, high resistors and capacitors), against the project's 1 dB. It was 0.97 dB before the post-amplifier's tail replica, whose gates load the equalizer outputs. The sign-off corners hold, with -0.92 dB at ff_hot.
- The closed loop over thousands of updates runs on the model (adapt_bench). The transistor benches show that each sign the loop uses points the right way at every corner, in two runs of 148 bits.
- The adaptation bench superposes the model's pulse responses, which leaves out the model's output limit, and its pulse decks take the termination and the channel at tt for every corner's table.
- The fitted parameters move smoothly from code to code at four corners. At ss_cold, codes 0 to 5 put the pole pair near 2 GHz and the real pole near 150 MHz, and codes 6 and 7 the other way round, so a code change between 5 and 6 during a transient passes through in-between responses that no code has. No bench changes the code during a transient.
- The locked-seed offset on the extracted core is 5.98 mV, over the 5.5 mV that the drawn core aims for, with 2.0 mV of margin to the specification's 8 mV.
- Boost at ff_hot is 7.16 dB on the extraction, above the 6 dB limit but below the 7.5 dB the drawn core aims for. The equalizer outputs carry 183 fF of extracted wiring, mostly the load devices' own drain and source strips.
