# Seiche-boost

Seiche-boost is the receive front end of a 1.25 Gb/s chip-to-chip serial port on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). The channel signal is terminated and AC-coupled on die, equalized by a CTLE whose load is a segmented PMOS active inductor, amplified by a resistor-loaded post-amplifier and decided by a StrongARM slicer on the rising edge of the sampling clock. A mirror tree fed from a 20 uA reference pin biases every block. A Verilog-A model of the equalizer and post-amplifier, fitted to the extracted core at each corner, and a sign-sign adaptation of the boost code in SystemVerilog come with the chain.

```
.ci/setup
make main
```

The first command installs the Debian packages the project uses and checks the machine's tools. The second draws the core (`make layout`), runs the main job, the PRBS7 bench through the 10 dB channel at tt on the extracted core, and the tests of the measurement and fitting code. `make check` is the test command that CI runs: the tests, the layout, then `signoff run` on each configuration in signoff/, then the pending list.

```
 inp ──┐                                                         ┌── monp/monn
 inn ──┤ rx_term ──> eq (2 x [7 eq_unit + 1 fixed unit]) ──> pa ─┴──> slicer ──> dout/doutb
       │ 50 ohm, 4 pF, 100 kohm to 0.6 vdd  ^ code1..code7  ^            ^ clk
 iref ─┴─> bias ── 50 uA branches ──────────┴───────────────┘
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It simulates the benches at the corners of the locked limits and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints.

| configuration | kind | what it judges | verdict of this revision |
|---|---|---|---|
| signoff/seiche_boost.toml | models | every row of the specification on the whole chain with eq_core extracted, the adaptation front end, the model, the adaptation logic, four planted faults | SIGNOFF OPEN (level_error at ss_cold) |
| signoff/eq_core.toml | analog | DRC (KLayout and Magic), LVS, extraction and core_boost of the drawn core, one layout fault | SIGNOFF PASS |

The pending list holds one project row, level_error: the level DAC's trip curve lies 0.90 LSB from its straight line at ss_cold against 0.5 LSB, so the chain's configuration ends SIGNOFF OPEN.

## Results

Figures from `make check` of this revision, run by `.ci/run` in a clean clone (1126 s of wall time on 8 cores). The equalizer and post-amplifier are simulated from the extraction of the drawn core, and the termination, slicer and bias from their schematics. signoff's table calls the chain's rows "on the schematic", because each bench also holds a schematic block. The core's own configuration gives the same boost figures on the layout alone. The model rows compare the Verilog-A model, fitted to the extraction at the same corner, with the transistors.

| row | limit | worst | where | view |
|---|---|---|---|---|
| boost at 625 MHz, code 1111111 | at least 6 dB | 7.19 dB | ff_hot | extracted |
| DC gain spread over the codes | at most 1 dB | 0.0008 dB | ss_hot | extracted |
| coupling corner | at most 1 MHz | 0.52 MHz | ff_cold | schematic |
| PRBS7 errors at tt | 0 | 0 | tt | extracted core |
| PRBS7 errors at every corner | 0 | 0 | all five | extracted core |
| eye at the slicer input | at least 100 mV | 516 mV | ff_hot | extracted core |
| input-referred offset, 1-sigma of 30 samples | at most 8 mV | 5.49 mV | tt | extracted core |
| supply power | at most 16 mW | 11.3 mW | tt | extracted core |
| eye at 1.5 Gb/s (stretch) | at least 60 mV | 446 mV | ss_hot | extracted core |
| model boost error over the codes | at most 1 dB | 0.14 dB | ss_cold | model against extracted |
| adaptation bench failures | 0 | 0 | all five tables | logic and model |
| unknown outputs after reset | 0 | 0 | | logic |
| route violations | 0 | 0 | | logic, routed |
| setup slack, slow and fast, 5 % derate | at least 0 | 0.372 ns | slow | logic, routed |
| hold slack, slow and fast, 5 % derate | at least 0 | 0.196 ns | fast | logic, routed |
| core_boost, drawn core alone | at least 6 dB | 7.19 dB | ff_hot | extracted |

The project's own rows add code 0000000 flatness (within 1 dB at 625 MHz, worst -0.89 dB at ff_hot), the smallest boost step between codes (at least 0.3 dB, worst 0.79 dB), the offset's core and slicer shares, the smallest unit current with 300 mVppd held on the input (at least 40 uA, worst 50 uA), both tail margins, the switch resistance against R1, the termination's input resistance (40 to 60 ohm, 41.8 to 59.3 ohm), the slicer's errors and delay, the bias branches, the bench channel's loss, and three model rows: the model's own code-1111111 boost (at least 6 dB, worst 7.15 dB), its eye through the 10 dB channel (at least 100 mV, worst 513 mV) and the drift of the committed parameter table from a fresh fit (at most 0.25 dB, worst 0.0001 dB). The full table, the model eyes, the layout and the offset at more seeds and corners are in doc/datasheet.md. The adaptation loop is described in doc/adaptation.md.

The planted faults, all caught in the same run: r1_to_vdd (gain_spread), swapped_switch_polarity (code0_boost), r1_fixed_length (model_code7_boost), vote_sign (adapt_bench), and in the core's configuration degeneration_open (LVS).

### Run time

The serial path is the layout script, DRC, LVS and extraction (about 30 s), then the PRBS bench at one corner. The PRBS transients cap their time step at 10 ps, which took a quarter to a half off their run time against 5 ps, and the offset bench ramps at 1.2 mV a clock cycle, which halved its run time against 0.6 mV.

| bench | wall time of one run | runs in CI |
|---|---|---|
| prbs (rank, two candidates, one error count) | 502 to 587 s a corner | 5 |
| prbs_1g5 (rank, two candidates) | 267 to 293 s a corner | 2 |
| offset | 43 to 77 s a sample | 30 |
| ac (eight codes) | 32 to 45 s a corner | 5, plus 5 for each of two circuit faults and 5 in the core's configuration |
| model (transistor AC and DC, fit, model AC and eye) | 53 to 75 s a corner | 5, plus 5 for the model fault |
| adapt_bench (pulse responses, loop in Icarus) | 52 s | 1, plus 1 for the logic fault |
| adapt_flow (stock OpenROAD flow, two cores) | 126 s | 1 |
| term, unit, op, slicer, bias, channel | at most 1 s each | 5 each |
| faults | 178 s for the four faults of the chain, 13 s for the layout fault | |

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
| layout | eq_core.tcl, the Magic script that draws the core from the kit's generators, and its three parts (the unit array, the input pair with its tails, the post-amplifier) |
| model | eq_core.va, the Verilog-A model of the core, and params/, its fitted tables for the five corners (generated by `make model-params`) |
| rtl | adapt.sv, the sign-sign adaptation of the boost code and the data level |
| flow | the stock OpenROAD flow's configuration and constraints for the adaptation block |
| benches | ngspice decks, the command benches (PRBS7, adaptation front end, model, model eyes, pulse responses, adaptation loop and flow) with their Icarus testbenches, and the bench channel |
| tools | Tcl measurement and fitting code: raw-file reader, ngspice runner, eye, PRBS, delay, pulse sampling, the model fitter, the model chain and the transistor chain |
| tests | tcltest tests of the measurement and fitting code, their inputs in tests/cases and the planted faults in tests/faults |
| crossings, records | configurations run outside CI: the crossings of passives against transistors (`make crossings`) and the model eyes (`make model-eyes`) |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| doc | datasheet, adaptation note, crossings, design review, design failures, and the plot and layout-picture scripts |

`make layout` writes build/layout/eq_core.gds; no GDS or extraction is committed. `make model-params` refits the model at the five corners and writes model/params/. `make model-eyes` runs the 4000-bit model eyes (about 10 minutes on 5 cores) and writes their table and doc/img/model_eyes.png. `make plots` remakes the response and eye plots in doc/img from the runs of the last `make check`, and needs gnuplot (Debian package gnuplot-nox), as does `make model-eyes`. `make layout-png` draws doc/img/eq_core_layout.png with the klayout module of $PYTHON_EXE.
