# Seiche-boost

Seiche-boost is the receive front end of a 1.25 Gb/s chip-to-chip serial port on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). The channel signal is terminated and AC-coupled on die, equalized by a CTLE whose load is a segmented PMOS active inductor, amplified by a resistor-loaded post-amplifier and decided by a StrongARM slicer on the rising edge of the sampling clock. An error slicer beside it compares the same signal with a data level from a 6-bit DAC, and a capture cell passes d(k), d(k-1) and e(k) to the adaptation logic at clk/8. A mirror tree fed from a 20 uA reference pin biases every block. A Verilog-A model of the equalizer and post-amplifier, fitted to the extracted core at each corner, and a sign-sign adaptation of the boost code and the data level in SystemVerilog come with the chain.

```
.ci/setup
make main
```

The first command installs the Debian packages the project uses and checks the machine's tools. The second draws the core and writes the netlist that the chain's benches simulate (`make layout`), runs the main job, the PRBS7 bench through the 10 dB channel at tt on the extracted core, and the tests of the measurement and fitting code. `make check` is the test command that CI runs: the tests, the layout, then `signoff run` on each configuration in signoff/, then the pending list and each bench's run time.

```
 inp ──┐                                                         ┌── monp/monn
 inn ──┤ rx_term ──> eq (2 x [7 eq_unit + 1 fixed unit]) ──> pa ─┼──> slicer ──> dout/doutb ──┐
       │ 50 ohm, 4 pF, 100 kohm to 0.6 vdd  ^ code1..code7  ^    └──> eslicer ──> eout ───────┤  clk
 iref ─┴─> bias ── 50 uA branches ──────────┴───────────────┘            ^ refp/refn          v
           |<------------ eq_core (drawn) ------------>|          level_dac <── levelq ──── capture ──> dk, dkm1, ek, clk8
                                                                                              ^ level1..level6

 dk, dkm1, ek at clk8 ──> adapt (RTL) ──> code1..code7, level1..level6
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It simulates the benches at the corners of the locked limits and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints.

| configuration | kind | what it judges | verdict of this revision |
|---|---|---|---|
| signoff/seiche_boost.toml | models | every row of the specification on the whole chain with eq_core extracted, the adaptation front end, the model, the adaptation logic, four planted faults | SIGNOFF PASS |
| signoff/eq_core.toml | analog | DRC (KLayout and Magic), LVS, extraction and core_boost of the drawn core, one layout fault | SIGNOFF PASS |

The pending list holds two rows that neither configuration judges. slicer_drawn is the drawn slicer, which is not built yet. crossings:spec:code0_boost is code 0000000 at the ff_hot_high crossing, -1.018 dB against 1 dB, from `make crossings` outside CI.

## Results

Figures from `make check` of this revision, run by `.ci/run` in a clean clone, which printed "CI wall time: 978 s" and "CI CPU time: 6343 s" on 8 cores. The equalizer and post-amplifier are simulated from the extraction of the drawn core (build/layout/eq_core_merged.spice, Magic's extraction with its parallel fingers merged, the same 1595 fF of wiring and the same junction areas on every net as signoff's own extraction), and the termination, slicers, level DAC, capture and bias from their schematics. signoff's table calls the chain's rows "on the schematic", because each bench also holds a schematic block. The core's own configuration runs the ac deck on signoff's extraction and gives the same boost figures. The model rows compare the Verilog-A model, fitted to the extraction at the same corner, with the transistors.

| row | limit | worst | where | view |
|---|---|---|---|---|
| boost at 625 MHz, code 1111111 | at least 6 dB | 7.16 dB | ff_hot | extracted |
| DC gain spread over the codes | at most 1 dB | 0.0008 dB | ss_hot | extracted |
| coupling corner | at most 1 MHz | 0.51 MHz | ff_cold | schematic |
| PRBS7 errors at tt | 0 | 0 | tt | extracted core |
| PRBS7 errors at every corner | 0 | 0 | all five | extracted core |
| eye at the slicer input | at least 100 mV | 516 mV | ff_hot | extracted core |
| input-referred offset, 1-sigma of 30 samples | at most 8 mV | 5.98 mV | tt | extracted core |
| supply power | at most 16 mW | 12.74 mW | tt | extracted core |
| eye at 1.5 Gb/s (stretch) | at least 60 mV | 440 mV | ss_hot | extracted core |
| model boost error over the codes | at most 1 dB | 0.14 dB | ss_cold | model against extracted |
| adaptation bench failures | 0 | 0 | all five tables | logic and model |
| unknown outputs after reset | 0 | 0 | | logic |
| route violations | 0 | 0 | | logic, routed |
| setup slack, slow and fast, 5 % derate | at least 0 | 0.372 ns | slow | logic, routed |
| hold slack, slow and fast, 5 % derate | at least 0 | 0.196 ns | fast | logic, routed |
| core_boost, drawn core alone | at least 6 dB | 7.16 dB | ff_hot | extracted |

The adaptation front end's rows, all at five corners on the extracted core with the front end's schematics:

| row | limit | worst | where |
|---|---|---|---|
| level step | 7 to 13 mV | 8.09 and 11.06 mV | ff_cold, ss_hot |
| level error against the line through codes 0 and 63 | at most 0.5 LSB | 0.36 LSB | ff_cold |
| level monotonic errors | 0 | 0 | |
| level DAC common mode against the post-amplifier's | at most 10 mV | 3.26 mV | ff_cold |
| level settling to half an LSB | at most 4 ns | 1.31 ns | ss_cold |
| post-amplifier tail current | 0.95 to 1.05 mA | 0.981 mA | ss_cold |
| capture errors, setup and hold margin | 0, at least 50 ps | 0, 120 ps | all five |
| divider start states that fail | 0 | 0 | |
| frontend: clk8 triple errors | 0 | 0 | all five |
| frontend: code votes at 0000000 and at 1111111 | above 0, below 0 | 26, -2 | ss_cold for the second |
| frontend: level votes from level 0 and from 63 | above 0, below 0 | 6, -10 | |
| supply power with the front end | at most 13 mW | 12.74 mW | tt |

The project's own rows add code 0000000 flatness (within 1 dB at 625 MHz, worst -0.92 dB at ff_hot), the smallest boost step between codes (at least 0.3 dB, worst 0.79 dB), the offset's core and slicer shares (4.61 and 3.00 mV), the smallest unit current with 300 mVppd held on the input (at least 40 uA, worst 49 uA), both tail margins, the switch resistance against R1, the termination's input resistance (40 to 60 ohm, 41.8 to 59.3 ohm), the slicer's errors and delay, the bias branches, the bench channel's loss, and four model rows: the model's own code-1111111 boost (at least 6 dB, worst 7.10 dB), its eye through the 10 dB channel (at least 100 mV, worst 514 mV), its phase against the transistors (at most 5 degrees, worst 2.2 degrees) and the drift of the committed parameter table from a fresh fit (at most 0.25 dB, worst 0 dB). The full table, the model eyes, the layout and the offset at more seeds and corners are in doc/datasheet.md. The adaptation loop is described in doc/adaptation.md.

The planted faults, all caught in the same run: r1_to_vdd (gain_spread), swapped_switch_polarity (code0_boost), r1_fixed_length (model_code7_boost), vote_sign (adapt_bench), and in the core's configuration degeneration_open (LVS).

### Run time

`make check` ends with each bench's seconds, and `.ci/run` with the wall time and the CPU seconds of the whole run. A command bench's figure is the CPU time of its ngspice runs. ngspice prints no CPU time for a plain deck, so a plain deck's figure is the wall time of its run on a core of its own. The before column comes from the clean-clone run of the previous revision (2,563 s of wall time and about 17,600 CPU seconds); the after column from the run named above. The same code in an earlier clean-clone run printed 801 s and 5,336 CPU seconds, so a run's seconds move by a fifth with the machine's load.

| bench | before, a run | after, a run | runs in CI |
|---|---|---|---|
| prbs (rank, two candidates, count) | 1,300 to 1,355 s | 349 to 385 s | 5 |
| frontend (two cases) | 614 to 688 s | 176 to 222 s | 5 |
| offset | about 65 s a sample | 11 s a sample, 321 s for 30 | 30 samples |
| level | 348 to 431 s | 116 to 160 s | 5 |
| prbs_1g5 (rank, two candidates) | about 680 s | 279 to 307 s | 2 |
| capture | 163 to 194 s | 119 to 136 s | 5 |
| divider | | 36 to 58 s | 5 |
| ac (eight codes) | | 7 to 12 s, 37 to 45 s on signoff's extraction | 5, plus 5 for each of two circuit faults and 5 in the core's configuration |
| model | | 21 to 28 s | 5, plus 5 for the model fault |
| adapt_bench, adapt_flow | | 59 s, 155 s | 1 each, plus 1 adapt_bench for the logic fault |
| term, unit, op, slicer, bias, channel | | at most 5 s each | 5 each |
| all benches | about 17,600 s | 6,178 s | |

Four changes took the time down, and none of them counts fewer bits, steps coarser or drops a corner or a sample:

- The chain's benches simulate the drawn core from build/layout/eq_core_merged.spice, in which each group of identical parallel fingers is one device with m and mult. signoff's extraction gives every finger its own device (488 transistors), and the merged netlist has 110. A 20 ns probe of the prbs transient at tt took 11.8 s of analysis against 34.5 s, with the same 2538 time points, and the prbs figures at tt moved by at most 0.05 mV.
- Every transient and AC deck solves with KLU, which gave the same time points for about a fifth less CPU time.
- The prbs bench places each of its two candidates' clocks from a short pulse run, as the frontend bench does, and counts the better eye's own run. That is two whole-chain transients a corner in place of three.
- The level deck's fine ramps stop 4 mV past each trip, and the offset deck finds its switching points in a coarse and a fine pass at the old 1.2 mV a clock cycle.

## Ports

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

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a file: rx_term, eq_unit, eq, pa, slicer, bias, eq_core, the adaptation front end (eslicer, level_dac, capture), the top seiche_boost and the estimated wire loads |
| layout | eq_core.tcl, the Magic script that draws the core from the kit's generators, its three parts (the unit array, the input pair with its tails, the post-amplifier), and extract.tcl, which extracts the drawn core with its parallel fingers merged for the chain's benches |
| model | eq_core.va, the Verilog-A model of the core, and params/, its fitted tables for the five corners (generated by `make model-params`) |
| rtl | adapt.sv, the sign-sign adaptation of the boost code and the data level |
| flow | the stock OpenROAD flow's configuration and constraints for the adaptation block |
| benches | ngspice decks, the command benches (PRBS7, adaptation front end, model, model eyes, pulse responses, adaptation loop and flow) with their Icarus testbenches, and the bench channel |
| tools | Tcl measurement and fitting code: raw-file reader, ngspice runner, eye, PRBS, delay, pulse sampling, the model fitter, the model chain, the transistor chain, the clock placement from a pulse, and the bench run-time table |
| tests | tcltest tests of the measurement and fitting code, their inputs in tests/cases and the planted faults in tests/faults |
| crossings, records | configurations run outside CI: the crossings of passives against transistors (`make crossings`) and the model eyes (`make model-eyes`) |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| doc | datasheet, adaptation note, crossings, design review, design failures, and the plot and layout-picture scripts |

`make layout` writes build/layout/eq_core.gds and build/layout/eq_core_merged.spice; no GDS or extraction is committed. `make model-params` refits the model at the five corners and writes model/params/. `make model-eyes` runs the 4000-bit model eyes (about 10 minutes on 5 cores) and writes their table and doc/img/model_eyes.png. `make plots` remakes the response and eye plots in doc/img from the runs of the last `make check`, and needs gnuplot (Debian package gnuplot-nox), as does `make model-eyes`. `make layout-png` draws doc/img/eq_core_layout.png with the klayout module of $PYTHON_EXE.
