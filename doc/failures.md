# Design failures

Each entry is a failure met while building the design, with its cause and the fix that went in.

## Unit switch had no overdrive at ss_cold

With the switch pfet's body on vdd, the diode state of a unit measured 4 kohm at ss_cold, a fifth of R1, so the unit still peaked at code 0. The unit output sits near 0.87 V there, which leaves the pfet 0.75 V of Vsg against a body-biased threshold of about the same. The nfet half is off at that corner too, because its source is 0.87 V above its body. The pfet half now sits in its own well tied to the gate node, and at W = 20 um it gives 0.9 kohm (R1/25) at ss_cold.

## R1*Cgs short of 0.8 ns

The first unit had R1 of 16 kohm, sized against the 55 fF of the whole gate node. The unit bench showed R1*Cgs of only 0.61 ns at tt, because the device's own Cgs is 38 fF and the rest is gate-to-bulk and switch capacitance. R1 is now 21 kohm, which gives 0.80 ns and raises the boost at code 1111111 by about 0.5 dB at every corner.

## Bleeder removed from the equalizer

The planned pfet_01v8 bleeder, carrying three quarters of each side's current, failed two ways. At ff, 125 C and 1.62 V the unit Vsg falls to 0.17 to 0.33 V, and a bleeder with a Vdsat of 0.1 V at 0.5 mA needs about 500 um of pfet_01v8 and puts some 250 fF on each output. On a long run of equal bits the pair's current on one side drops below the bleeder current, the units starve and the bleeder pulls that output toward vdd. The units now carry the whole side current (125 uA each), and a degeneration resistor between the two tails keeps every unit above 80 uA with 300 mVppd held on the input.

## Equalizer and post-amplifier tails in triode at ss_cold

The first AC run put the equalizer tail node at 0.09 V and the post-amplifier tail at 0.12 V at ss_cold. The input common mode of 0.55 vdd and a unit Vsg of 0.75 V left too little below the pairs. The termination now sets the common mode at 0.6 vdd, the units grew to W = 32 um (Vsg 0.70 V at ss_cold), and both tails are 400 um wide with a Vdsat near 0.08 V. The mirror diodes were first left at their old width, which doubled both tail currents, and were scaled to match.

## Wide post-amplifier pair drooped code 0

Doubling the post-amplifier pair to W = 120 um raised its tail margin at ss_cold but loaded the equalizer output with its Miller capacitance. Code 0 then fell 1.18 dB at 625 MHz at ss_hot. The pair went back to W = 80 um.

## Bias currents low at ss_cold

With 1 um mirrors the branch currents came out at 46.6 uA (-6.7 %) at ss_cold. The sink's drain sat at 0.35 V against its diode's 0.76 V, and channel-length modulation did the rest. The nfet mirror now uses L = 4 um and the pfet outputs L = 2 um, giving 48.4 uA (-3.2 %).

## Bench channel drooped too early

The first channel model (40 ps sections, two skin-effect branches at 100 MHz and 1 GHz) lost 4.4 dB of its 10 dB by 100 MHz. Its series resistance per section exceeded the section's reactance, so the ladder behaved like an RC line with a mid-band droop that a single-zero equalizer cannot correct. It now has 80 ps sections and six staggered skin-effect branches and loses 2.3 dB at 100 MHz.

## Slicer hysteresis from the SR latch

At tt with +-10 mV inputs the slicer stuck at 1 (5 errors in 10). The StrongARM outputs drove the upper nfet of each NAND stack, whose gate load depends on the stored state, and about 1 fF of imbalance became tens of mV of offset. The outputs now drive the lower nfet, whose source is on vss.

## Slicer precharge too weak at ss_cold

The StrongARM outputs were still 0.5 V below vdd 400 ps into the low phase at ss_cold, so each decision remembered the last one. The 1 um pfet_01v8 precharge devices were too weak at 1.62 V and -40 C. They are now pfet_01v8_lvt at L = 0.35 um with a 3 um first-stage clock pfet, and the slicer delay at ss_cold fell from 242 to 188 ps.

## Wider slicer devices were slower

A 6 um tail with 3 um cross-coupled nfets raised the ss_hot delay from 222 to 255 ps, because the added load outweighed the added gain. They went back, and a wider first clock nfet with narrower SR-latch inputs brought ss_hot to 200 ps.

## Bench traps

- ngspice reads `eq` in an expression as the relational operator, so a vector named eq broke the PRBS bench's write. The vectors are named eqdiff, slicerdiff and monitordiff.
- A `let` of a current is written to a raw file as i(name), so the supply vector is read under that name.
- `rusage` prints to standard output and not to the log in batch mode, so the PRBS bench takes ngspice's CPU time from bash's `times`.
- Every `meas` result line is read as a figure. The term and slicer benches send their inner measurements to /dev/null and check a marker value instead.
- A dout level of -9 uV was taken as a failed measurement while the marker was -1. The marker is now -10, checked against -5.
- One extracted PRBS corner takes 13 to 14 minutes of one core. With the cores shared twice over, the tt corner passed the 30 minutes that the bench first had and gave no figure, so both PRBS benches now have 60 minutes.

## Offset margin too small for the drawn core

The first cut measured 7.09 mV against 8 mV, and the core alone was near 6 mV, because the degeneration held A0 at 0.56 and the post-amplifier's pair and its narrow load heads were referred to the input through that gain. The degeneration resistor is now 130 ohm (w = 5.73, l = 1), which raises A0 to about 0.9 while the smallest unit current with 300 mVppd held stays above 50 uA. The post-amplifier loads moved to w = 5.73. The schematic chain then measured 4.76 mV.

## Code 0000000 drooped on the first extraction

The first extracted core lost 1.4 dB of boost at tt and drooped code 0000000 by 1.11 dB at ss_hot and 1.15 dB at ff_hot, against the 1 dB of the project's row. The extraction put about 190 fF of wiring on each equalizer output (50 fF to vdd, mostly from the load devices' interleaved drain and source strips, 30 fF to vss and 24 fF to the other output), where the schematic had 10 fF. The attempts, each run on the extracted netlist at five corners:

1. R1 from 20 to 26 um and the fixed unit's resistor from 6 to 11 um gained at most 0.15 dB. The output node is limited by its capacitance at 625 MHz, not by R1.
2. A shorter post-amplifier load (8 um, about 530 ohm) gained 0.1 dB at ff_hot. The droop sat at the equalizer output (0.98 dB of the 1.15 dB).
3. The post-amplifier pair went from 80 to 60 um and its loads to l = 9 um (580 ohm), which cuts the Miller load on the equalizer output. Code 0000000 is now -0.89 dB at ff_hot and -0.72 dB at ss_hot, boost at ff_hot rose from 6.8 to 7.2 dB, and the unit array's outputs were moved apart to halve their mutual coupling.

The chain gain fell from 11.3 to 9.7 dB, and the offset rose to 5.5 mV on the extraction.

## Pair dummies refused by LVS

The post-amplifier pair's end dummies first had their gates on vss and their diffusion on the tail, which LVS counted as an extra transistor. Their gates now sit on the tail net, so every terminal is on one net and the dummy is dropped.

## Model time step stalled on a code change

The first model wrote each state equation as ddt(V(x1)) / w0 - V(x2), with w0 taken from the code pins. OpenVAF turns a ddt with a voltage-dependent factor into an implicit equation, and ngspice stopped with "Timestep too small" on that equation as soon as a code pin moved in a transient. Each state equation is now multiplied by a constant time scale (1/(2 pi 1 GHz)) and keeps ddt on the bare node voltage, so the code can change during a run.

## Model bench DC transfer never finished

The DC transfer sweep for the output limit first ran in the same circuit as the eight AC copies and their slicer loads. Every sweep point fell back to gmin stepping, and the tt run was stopped after 11 minutes. The sweep now runs on one core of its own with no slicer, whose input draws no DC current, and takes about 8 s.

## Adaptation votes counted the wrong way

The first adaptation RTL added each vote as a signed 1'sd1, which in a one-bit signed field is -1, so both counts ran down whatever the vote and the loop never settled. The closed-loop bench showed it on its first run. The counts now add and subtract a plain 1. The first flow run, which timed that version, was repeated on the corrected RTL.

## Error slicer fooled by its own kickback

The first error slicer sat on a level DAC with bare 2.35 kohm outputs. In the chain at tt, through the 6 dB channel at code 1111111 and level 63 (590 mV), e(k) came out high on ones of 400 mV. During each decision the threshold pair kicked refp about 330 mV and refn about 225 mV down, against 40 to 60 mV on the post-amplifier's 580 ohm outputs, so the level the latch saw was lower and collapsed toward the signal. Kickback capacitors on refp and refn fixed it (with 60 fF the same bit decided low), and the level bench now takes its trips with the post-amplifier's output capacitance on its sources, because with bare 580 ohm sources the trip moved the other way by more than 150 mV.

## Level DAC settling at the carry

The DAC first drove its refn switch from the level pin and its refp switch through one inverter. The skew left the outputs about 50 mV apart for 100 ps at the 31 to 32 carry, and the half-LSB settling took 0.57 ns at tt and 0.59 ns at ss_hot against 0.5 ns. Driving both switches through matched paths halved the glitch but did not close ss_hot. The level bits are now re-registered on the falling edge of clk8 in the capture cell, which leaves about 4.7 ns before the next e(k) that uses them, and the kickback capacitors were enlarged, which the slower settling allows.

## Binary divider stuck at ss_hot

The first divide-by-8 was a 3-bit synchronous binary counter. Its clock-to-output, carry gate, XOR and the master's setup took more than the 800 ps clock period at ss_hot, and its top bit never toggled. It is now a four-stage Johnson counter with at most one gate between flops, made self-correcting by the gate on the input of its second stage (j1 <= j0 and (j1 or not j3)), which leaves the eight counting states alone and brings the other eight into them within five clocks.

## Sub-rate flops racing the full-rate flops

With clk8 buffered through ten stages from the clk fall, it fell 390 to 420 ps after that fall at tt, right at the next clk rise, and in the first front-end run one clk8 triple took a full-rate flop that had just changed. clk8 is now buffered from the last divider stage's storage node, each sub-rate input passes two small inverters, and the front-end bench takes its expected triple from the clk fall that moved the divider rather than from the clk rise nearest the clk8 fall.

## Level DAC bent at ss_cold

The level row asks that every measured trip lie within half an LSB of the straight line through codes 0 and 63. In the first front-end run the curve at ss_cold was convex, with code 32 about 7.8 mV under the line (0.90 LSB), while the other corners stayed within 0.28 to 0.48 LSB. Kickback capacitors of 60 fF, 300 fF and 600 fF on refp and refn gave 0.90, 0.90 and 0.89 LSB, so the kick on the DAC outputs was not the cause.

The cause was the post-amplifier's tail. Its reference was a plain diode at 0.75 V while the tail's drain sat at 0.19 V at ss_cold, so the tail carried 0.86 mA instead of 1 mA and the post-amplifier's output common mode sat 37 mV above the DAC's. The signal and threshold pairs share the error slicer's tail, and with two pairs at different common modes the trip gain changes with the level. The fixes, each run with the level deck at five corners:

1. The tail's reference now sits under a replica of one input finger on each side (cells/pa.spice), so its drain follows the tail's drain. The tail current is 0.98 to 1.01 mA at five corners (0.86 to 1.005 mA before), the common-mode gap fell to 2.2 to 4.7 mV, and level_error at ss_cold fell to 0.20 LSB. With the core's schematic the other corners gave 0.43 to 0.50 LSB (tt 0.495), too close to the limit. A replica finger of w = 3 um first left the reference 40 mV higher in Vgs than the pair, and the width is now the pair's 5 um.
2. The remaining bend is the kick of the error slicer's own gates. On the chain the signal pair sits on pap and pan (about 580 ohm and 150 fF), the threshold pair on the DAC outputs (2.35 kohm and 300 fF), and each decision kicks the softer signal side further. The kick grows with the level, so the trip curve sags at mid codes. At tt the bench showed 0.16 LSB with 450 fF on the signal sources instead of 140 fF, 0.49 LSB with the DAC capacitors doubled, and 0.55 and 0.38 LSB with the signal common mode moved by -3 mV and +5 mV. A trial with separate tails for the two pairs lost the trip at code 63 in the search windows and was not taken further. Narrower pairs in the error slicer cut the kick itself, with 0.24 LSB at w = 4 um and 0.14 LSB at w = 3 um at tt. The pairs are now w = 4 um, which keeps their offset near the data slicer's, and level_error is 0.17 to 0.36 LSB at five corners on the extracted core (level bench, worst ff_cold).

## Merged core netlist without mult

The first merged netlist of the drawn core gave each merged device only m. The kit scales a device's mismatch by 1/sqrt(l*w*mult) and does not see m, so every merged device drew the mismatch of a single finger for all its fingers. In the clean-clone run, three of the offset bench's 30 samples switched outside its coarse ramp and gave no value. Magic's own merge had a second fault, which is why it is not used: it gives the merged device one finger's junction areas, so the internal nodes lost or gained diffusion. Each merged device now carries mult as well as m and the mean junction areas of its fingers, and every net's junction area and perimeter equal those of signoff's extraction.

## Model-eyes configuration behind the termination bench

The termination bench was changed to load rx_term with the drawn core, the slicer and the bias cell, but records/model_eyes.toml still listed rx_term alone, so its coupling_corner row failed with an unknown subcircuit in `make model-eyes`, outside CI. The configuration now lists the three cells, with the core's merged netlist as in the chain's configuration.
