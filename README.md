# Seiche-boost

Seiche-boost is the receive front end of a 1.25 Gb/s chip-to-chip serial port on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). The channel signal is terminated and AC-coupled on die, equalized by a CTLE whose load is a segmented PMOS active inductor, amplified by a resistor-loaded post-amplifier and decided by a StrongARM slicer on the rising edge of the sampling clock. A mirror tree fed from a 20 uA reference pin biases every block.

```
.ci/setup
make main
```

The first command installs the Debian packages the project uses and checks the machine's tools. The second draws the core (`make layout`), runs the main job, the PRBS7 bench through the 10 dB channel at tt on the extracted core, and the tests of the measurement code. `make check` is the test command that CI runs: the tests, the layout, then `signoff run` on each configuration in signoff/, then the pending list.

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
| signoff/seiche_boost.toml | models | every row of the specification on the whole chain, with eq_core extracted | SIGNOFF OPEN (model and logic rows pending) |
| signoff/eq_core.toml | analog | DRC (KLayout and Magic), LVS, extraction and core_boost of the drawn core | SIGNOFF PASS |

## Results

Figures from `make check` of this revision (1495 s of wall time on 8 cores). The equalizer and post-amplifier are simulated from the extraction of the drawn core, and the termination, slicer and bias from their schematics. signoff's table calls the chain's rows "on the schematic", because each bench also holds a schematic block. The core's own configuration gives the same boost figures on the layout alone.

| row | limit | worst | where | status |
|---|---|---|---|---|
| boost at 625 MHz, code 1111111 | at least 6 dB | 7.19 dB | ff_hot | met |
| DC gain spread over the codes | at most 1 dB | 0.0008 dB | ss_hot | met |
| coupling corner | at most 1 MHz | 0.52 MHz | ff_cold | met |
| PRBS7 errors at tt | 0 | 0 | tt | met |
| PRBS7 errors at every corner | 0 | 0 | all five | met |
| eye at the slicer input | at least 100 mV | 520 mV | ff_hot | met |
| input-referred offset, 1-sigma of 30 samples | at most 8 mV | 5.50 mV | tt | met |
| supply power | at most 16 mW | 11.3 mW | tt | met |
| eye at 1.5 Gb/s (stretch) | at least 60 mV | 446 mV | ss_hot | met |
| core_boost, drawn core alone | at least 6 dB | 7.19 dB | ff_hot | met |
| model boost error | at most 1 dB | | | pending, no model yet |
| adaptation bench, reset, route, setup and hold | | | | pending, no logic yet |

The project's own rows add code 0000000 flatness (within 1 dB at 625 MHz, worst -0.89 dB at ff_hot), the smallest boost step between codes (at least 0.3 dB, worst 0.79 dB), the offset's core and slicer shares, the smallest unit current with 300 mVppd held on the input (at least 40 uA, worst 50 uA), both tail margins, the switch resistance against R1, the termination's input resistance (40 to 60 ohm, 41.8 to 59.3 ohm), the slicer's errors and delay, the bias branches and the bench channel's loss. The full table, the layout and the offset at more seeds and corners are in doc/datasheet.md.

### Run time

The serial path is the layout script (7 s), DRC, LVS and extraction (about 25 s), then the PRBS bench at one corner. signoff starts the 30 offset samples before the eye rows at 1.5 Gb/s, so those two transients form the tail of the run.

| bench | wall time of one run | runs in CI |
|---|---|---|
| prbs (rank, two candidates, one error count) | 786 to 854 s a corner | 5 |
| prbs_1g5 (rank, two candidates) | 453 to 476 s a corner | 2 |
| offset | 82 to 144 s a sample | 30 |
| ac (eight codes) | 26 to 39 s a corner | 5, plus 5 for each circuit fault and 5 in the core's configuration |
| term, unit, op, slicer, bias, channel | at most 1 s each | 5 each |
| faults | 71 s for both circuit faults, 8 s for the layout fault | |

## Ports

| pin | direction | description |
|---|---|---|
| inp, inn | in | channel input after the pad, terminated on die |
| code1 .. code7 | in | thermometer boost code, 1.8 V CMOS, static; code k high makes unit k peak |
| clk | in | sampling clock, 1.25 GHz CMOS, rising edge samples |
| iref | in | 20 uA reference current into the pin |
| dout, doutb | out | slicer decision, held for one UI |
| monp, monn | out | analog monitor of the post-amplifier output |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a file: rx_term, eq_unit, eq, pa, slicer, bias, eq_core, the top seiche_boost and the estimated wire loads |
| layout | eq_core.tcl, the Magic script that draws the core from the kit's generators, and its three parts (the unit array, the input pair with its tails, the post-amplifier) |
| benches | ngspice decks, the PRBS7 command bench (prbs.tcl) and the bench channel |
| tools | Tcl measurement code: raw-file reader, eye, PRBS7 and delay |
| tests | tcltest tests of the measurement code, their inputs in tests/cases and the planted faults in tests/faults |
| crossings | the configuration of the crossings of passives against transistors, run outside CI by `make crossings` |
| signoff | the two sign-off configurations, the locked limits and the pending list |
| doc | datasheet, crossings, design review, design failures, and the plot and layout-picture scripts |

`make layout` writes build/layout/eq_core.gds; no GDS or extraction is committed. `make plots` remakes the response and eye plots in doc/img from the tt runs of the last `make check`, and needs gnuplot (Debian package gnuplot-nox). `make layout-png` draws doc/img/eq_core_layout.png with the klayout module of $PYTHON_EXE.
