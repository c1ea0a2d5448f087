# Seiche-boost

Seiche-boost is the receive front end of a 1.25 Gb/s chip-to-chip serial port on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 125 C). The channel signal is terminated and AC-coupled on die, equalized by a CTLE whose load is a segmented PMOS active inductor, amplified by a resistor-loaded post-amplifier and decided by a StrongARM slicer on the rising edge of the sampling clock. A mirror tree fed from a 20 uA reference pin biases every block.

```
.ci/setup
make main
```

The first command installs the Debian packages the project uses and checks the machine's tools. The second runs the main job, the PRBS7 bench through the 10 dB channel at tt, and the tests of the measurement code. `make check` is the test command that CI runs: the tests, then `signoff run` on the whole configuration, then the pending list.

```
 inp ──┐                                                         ┌── monp/monn
 inn ──┤ rx_term ──> eq (2 x [7 eq_unit + 1 fixed unit]) ──> pa ─┴──> slicer ──> dout/doutb
       │ 50 ohm, 4 pF, 100 kohm to 0.6 vdd  ^ code1..code7  ^            ^ clk
 iref ─┴─> bias ── 50 uA branches ──────────┴───────────────┘
```

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It simulates the benches at the corners of the locked limits and holds every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints.

## Results

Figures from `signoff run signoff/seiche_boost.toml` in the CI run of this revision (CI wall time 263 s on 8 cores). Every figure comes from the schematic with estimated wire loads. The core is not drawn yet, so the rows marked E in the specification are judged on the schematic too.

| row | limit | worst | where | status |
|---|---|---|---|---|
| boost at 625 MHz, code 1111111 | at least 6 dB | 10.42 dB | ss_hot | met |
| DC gain spread over the codes | at most 1 dB | 0.0006 dB | ss_hot | met |
| coupling corner | at most 1 MHz | 0.52 MHz | ff_cold | met |
| PRBS7 errors at tt | 0 | 0 | tt | met |
| PRBS7 errors at every corner | 0 | 0 | all four | met |
| eye at the slicer input | at least 100 mV | 454 mV | ff_cold | met |
| input-referred offset, 1-sigma of 30 samples | at most 8 mV | 7.09 mV | tt | met |
| supply power | at most 16 mW | 11.8 mW | tt | met |
| eye at 1.5 Gb/s (stretch) | at least 60 mV | 473 mV | ss_cold | met |
| model boost error | at most 1 dB | | | pending, no model yet |
| adaptation bench, reset, route, setup and hold | | | | pending, no logic yet |

The project's own rows add code 0000000 flatness (within 1 dB at 625 MHz, worst 0.66 dB at ss_cold), the smallest boost step between codes (at least 0.3 dB, worst 0.92 dB), the smallest unit current with 300 mVppd held on the input (at least 40 uA, worst 85 uA), both tail margins, the switch resistance against R1, the slicer's errors and delay, the bias branches and the bench channel's loss. Boost, code 0000000 flatness, unit current and PRBS7 errors are also held at ff, 125 C and 1.62 V. The full table is in doc/datasheet.md.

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
| benches | ngspice decks, the PRBS7 command bench (prbs.tcl) and the bench channel |
| tools | Tcl measurement code: raw-file reader, eye, PRBS7 and delay |
| tests | tcltest tests of the measurement code, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures and the plot script |

`make plots` remakes the PNG plots in doc/img from the ac and prbs runs at tt, and needs gnuplot (Debian package gnuplot-nox).
