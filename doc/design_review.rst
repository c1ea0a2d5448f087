Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete failing case. The second table holds four later cases found by reading the plan again, with what the first transistor cut showed for each. Figures named here come from the schematic runs of the sign-off configuration.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A PMOS switch across R1 has no overdrive at ss_cold, so every unit peaks at every code and code 0000000 shows about 12 dB of boost. No locked row sees it.
     - high
     - Transmission gate with a local inverter per code bit. The first cut showed that the pfet half still failed with its body on vdd (4 kohm, R1/5), so its well is tied to the gate node. The fixed unit needs no switch.
     - unit bench prints Ron of both halves at every corner, with the row switch_resistance (Ron below R1/20). Row code0_boost at every corner, and the planted fault swapped_switch_polarity.
   * - R2
     - The equalizer-to-post-amplifier stack does not close at ss_cold, and the post-amplifier tail falls into triode.
     - high
     - Common mode at 0.6 vdd, units at W = 32 um with Vsg near 0.70 V at ss_cold, tails of Vdsat near 0.08 V. The bleeder was dropped (see case 3 below).
     - op bench prints the equalizer output common mode and both tail margins, with rows eq_tail_margin and pa_tail_margin at every corner.
   * - R3
     - The AC coupling cannot settle within a 127-bit run. A source that starts on a data level stores up to 150 mV on the coupling capacitors and closes the eye.
     - high
     - The source sits at zero differential through the operating point, and one pattern preconditions the chain before the 127 counted bits.
     - The prbs bench fails when the equalizer-input differential exceeds 1 mV at t = 0. Tests prbs-start-data-level and prbs-start-zero. The bench prints the mean slicer-input voltage.
   * - R4
     - A model with two real poles misses the 625 MHz boost of the top codes by 1.1 to 1.7 dB at ss_hot.
     - high
     - Complex pole pair on two ddt states plus a real pole.
     - Not built yet. The model and its fitter tests are on the pending list.
   * - R5
     - The sampling edge ignores the slicer's own delay of 0.3 to 0.37 UI at ss.
     - medium
     - The prbs bench measures the clk-pin to StrongARM split delay in the same run and places the pin edge at the eye center less that delay.
     - Test eye-shift-dt (a known eye shifted by a known time, in both directions). The prbs bench prints slicer_delay_ps at every corner.
   * - R6
     - The monitor followers are slew-limited at 0.5 mA and clip at ss_cold.
     - medium
     - nfet_01v8_lvt followers of 1.5 mA each with wide sinks.
     - The prbs bench prints monitor_eye_mv next to eye_mv at every corner, and the op bench prints the sink margin.
   * - R7
     - Boost margin at ff_cold is thin with R1 at the low end of its range.
     - medium
     - R1*Cgs of 0.80 ns at tt (21 kohm against 38 fF of Cgs).
     - The unit bench prints r1_cgs_ns at every corner. Boost row at ff_cold and ff_hot on the extracted core. The crossings of passives against transistors run outside CI (``make crossings``), recorded in the crossings note.
   * - R8
     - The CI budget ignored settling and the code search.
     - medium
     - The prbs bench ranks the codes with one AC run and simulates two candidates and one error-count run a corner. Circuit faults are aimed at the ac bench.
     - The prbs bench prints cpu_s. The README records the CI wall time.

Second review cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A long run of equal bits puts 300 mVppd on the input. The pair's current on one side falls below the bleeder current, the units cut off and that output is pulled toward vdd.
     - high
     - No bleeder. The units carry the whole side current, and a degeneration resistor between the two tails lowers A0, so the smallest unit current stays above 40 uA with the full input held. A0 was 0.56 in the first cut and is about 0.9 since D1 (unit current at least 50 uA). The gain is made up in the post-amplifier.
     - The op bench holds 300 mVppd on the input at both polarities and prints unit_min_ua, with the row unit_current at every corner, ff_hot included.
   * - 2
     - Switches that never close leave every code peaking. The boost and gain-spread rows still pass.
     - high
     - Code 0000000 must stay flat and every code must add boost.
     - ac bench prints code0_boost_db and boost_step_db, with rows code0_boost and boost_step at every corner. The planted fault swapped_switch_polarity must fail code0_boost. A run at ss_cold on a copy with every switch gate tied off met the locked boost and gain_spread rows and missed both of these rows.
   * - 3
     - At ff, 125 C, 1.62 V the unit Vsg is smallest and a bleeder sized for ss_cold enters triode.
     - medium
     - The bleeder was removed. The fixed unit keeps a 7 kohm gate resistor, because the first cut drooped 1.15 dB at code 0000000 at this crossing.
     - The ff_hot corner (ff, 1.62 V, 125 C, res and cap low) of the sign-off configuration, where every row is held on the extracted core.
   * - 4
     - The adaptation's error slicer has a fixed threshold. A part whose signal level differs from it gets a constant error sign, and the code never moves.
     - high
     - A data-level loop must set the error threshold, and both loops update only when the current decision is one. The adaptation bench must run with the models of every corner.
     - Not built yet. The rule is on the pending list with the adaptation's cells.

Review of the drawing plan
--------------------------

A second review read the plan for drawing the core, the as-built cells and benches and the sign-off tool's documentation. Its five cases and what covers them now are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - D1
     - The offset target of 5.5 mV cannot be met by resizing the slicer, because the core alone was about 6.1 mV (A0 of 0.56, post-amplifier loads at w = 2).
     - high
     - A0 raised to about 0.9 by a 130 ohm degeneration resistor (w = 5.73, l = 1), post-amplifier loads at w = 5.73. The narrower post-amplifier pair (60 um) came later, for flatness on the extraction.
     - Row offset on the extracted core, with rows offset_core and offset_slicer printing each block's share over the same 30 samples. Two more seeds and two more corners were run once outside CI and are in the datasheet.
   * - D2
     - The benches read the core's inner nets and devices, which the flat extraction renames, and the PRBS bench included the core's schematic after the netlist.
     - high
     - The ac and offset benches read the core's ports only. The operating-point rows moved to the op bench, which builds the core from the schematics of eq and pa. The PRBS bench no longer includes the core, and the unit bench includes eq_unit itself.
     - Every E row is simulated on the extraction at five corners, and signoff's table names the netlist.
   * - D3
     - Faults patched into the schematic alone cannot reach the extracted core.
     - high
     - Both circuit faults are patched identically into the schematic and the layout script, and their build step redraws the core.
     - Faults r1_to_vdd (gain_spread) and swapped_switch_polarity (code0_boost) in the chain's configuration, and the layout fault degeneration_open (LVS) in the core's own.
   * - D4
     - No fault can move a model figure.
     - medium
     - The model bench prints the model's own code-1111111 boost and its 10 dB-channel eye, held by rows model_code7_boost (at least 6 dB) and model_eye (at least 100 mV) at five corners. The committed table's drift from a fresh fit is a response difference at 10 MHz and 625 MHz with a row of its own, model_drift. A missing table leaves the drift row without a figure, and the bench exits non-zero only when a simulation or a fit fails.
     - Fault r1_fixed_length (every switched unit's R1 at 6 um in the schematic and the layout script) against model_code7_boost, which falls to 5.42 dB at ff_hot.
   * - D5
     - The CI budget left out the extracted netlist, which is about six times slower to simulate.
     - medium
     - ff_hot replaced the project's four rows at ff, 125 C, 1.62 V. One extracted PRBS corner and one offset sample were timed from the first extraction, and the budget was redone from them. With the model and logic benches added, the PRBS transients' step cap went from 5 ps to 10 ps and the offset ramp doubled its rate, and CI took 1126 s on a clean clone.
     - CI prints its wall time, and the README records it with each bench's run time.

Review of the landed core, model and logic
------------------------------------------

Three reviewers read the landed design, each on one part, with a few short runs of their own. L1 to L3 belong to the redrawn core, which is the next piece of work, and stay open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - Each equalizer output's 1 to 1.6 mA runs through single via2 and via3 cuts at 2.1 to 3.3 times the kit's 90 C rating, with about 26 ohm of series resistance that the capacitance-only extraction leaves out.
     - high
     - Open. Via arrays and exits sized to half the rating, with a check in the layout script and a table of paths.
     - Not built yet.
   * - L2
     - A quarter of the core's bounding box is empty.
     - medium
     - Open. The post-amplifier stacks in the column, at most 17,500 um2.
     - Not built yet.
   * - L3
     - eqp and eqn couple 17.2 fF where they run side by side for about 63 um.
     - medium
     - Open. The pair is spaced or shielded in the redrawn core.
     - Not built yet.
   * - L4
     - The core's AC and operating-point benches fed it from ideal 50 uA sources and an ideal common mode.
     - medium
     - The ac bench feeds each code's core from its own bias cell (20 uA iref) and termination, with both slicers and the level DAC on the post-amplifier, and takes the gain from the equalizer input. The op bench does the same with the schematic core, and puts the held input swing in series between the termination and the equalizer.
     - Every E row of the chain, rerun at five corners in the CI run of this revision.
   * - L5
     - An inverted pulse passed tools/pulse.tcl, which took its undershoot as the cursor.
     - high
     - pulse::peak fails when the largest negative excursion exceeds the largest positive one.
     - Tests: an inverted pulse fails through both procedures, two unequal peaks in both orders, and an undershoot as deep as the main lobe is still accepted.
   * - L6
     - The model was compared on magnitude only, so a sign slip in its zero passed every model row but the eye.
     - medium
     - The model bench prints the worst phase difference from the transistors over the codes at 625 MHz and 1.25 GHz, as one complex ratio, so no unwrapping is needed.
     - Row model_phase (at most 5 degrees) at five corners. A copy of the model with the zero's sign flipped gave 171 degrees at tt, run once by hand.
   * - L7
     - Smaller slips in the benches, tests and notes.
     - low
     - The slicer bench has 50 ps 20-80 % clock edges, 580 ohm sources and the core's own output common mode. term and channel load the termination with the drawn core, its wire loads, a slicer and the bias cell. The adaptation bench counts every clock whose code is not thermometer, and code_in is documented as thermometer only. model_eyes.tcl picks its best eye through fit::best. The run-cpu test asserts a strict increase. The adaptation note names the run behind its flip-flop count and slack, the offset shares name their run, and the layout text says what is drawn (point-symmetric units, route lengths from the script).
     - slicer, term, channel and adapt_bench rows at their corners, the tests, and the documents.

Review of the front-end plan
----------------------------

One reviewer read the plan for the adaptation front end and the monitor power-down with the landed cells, and ran short one-thread checks at tt and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - A1
     - Holding monp and monn low in the power-down mode turns the followers full on.
     - high
     - Open. The sinks are switched off and monp and monn are pulled to vdd.
     - Not built yet. The power-down mode is the next piece of work.
   * - A2
     - A level DAC that settles in 4 UI has moved only 13 % of a step by the next e(k) the logic uses.
     - medium
     - The level bits are taken again on the falling edge of clk8 inside the capture cell, which leaves about 4.7 ns. The DAC's kickback capacitors were enlarged, which that time allows.
     - Row level_settle (31 to 32 and back, to half an LSB, at most 4 ns) at five corners, and the frontend bench, whose level changes reach the DAC through the capture cell.
   * - A3
     - The new benches push CI past 30 minutes.
     - medium
     - frontend runs one counted transient a case, with the level stepped by stop and alter within it, and a short pulse run for the clock placement. The capture scan takes 60 ps steps, and the divider bench simulates only the clock section.
     - CI wall time in the README, each new bench's run time in the closing note.

Review of the landed front end
------------------------------

The landed front end was read against its plan, with short one-thread runs of the chain's prbs deck and a clean-clone CI run. The rows below are the ones this revision works. M1 and M5 belong to the closed loop and the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - M2
     - The error slicer's trip curve was convex at ss_cold, 0.90 LSB from the line through codes 0 and 63 against 0.5 LSB.
     - high
     - The post-amplifier's tail reference sits under a replica of the input pair (C1). That took ss_cold to 0.20 LSB on the core's schematic but left tt at 0.495 LSB, where the error slicer's own gates kicked the post-amplifier's outputs harder than the DAC's. The error slicer's pairs went from 6 to 4 um. Each step is in the design failures note.
     - Rows level_error, level_step, level_monotonic and level_cm at five corners in the CI run, and the same rows at the four crossings.
   * - M3
     - The README and the datasheet quoted a CI run and a verdict that the landed revision did not give.
     - medium
     - Every verdict, time and figure in both is stated as the CI run of this revision printed it, and the block diagram holds the front end.
     - Read against the CI run's log at this landing.
   * - M4
     - A clean-clone CI run took 2,563 s of wall time and about 17,600 CPU seconds, 147 minutes on a 2-core machine.
     - high
     - The chain's benches simulate the drawn core with each group of identical parallel fingers merged into one device (m and mult, mean junction areas), 110 devices in place of 488 with the same capacitance and junction totals on every net, which took a 20 ns probe of the prbs transient from 34.5 s to 11.8 s. KLU in every transient and AC deck. The prbs bench places each of its two candidates' clocks from a pulse and counts the better eye's own run, two whole-chain transients a corner instead of three. The level deck's fine pass stops 4 mV past each trip, and the offset deck finds its switching points in a coarse and a fine pass at the old rate. The bits counted, the 10 ps step cap, the offset's samples and every row's corners are unchanged.
     - `make check` prints each bench's seconds and .ci/run its wall time and CPU seconds. The clean-clone run of this revision printed 978 s of wall time and 6,343 CPU seconds, 6,178 s of them in the benches.
   * - C1
     - The post-amplifier's tail, not the DAC, made the common-mode gap. At ss_cold its drain sat at 0.19 V against its diode's 0.75 V, and it carried 0.86 mA.
     - high
     - The reference's drain follows the tail's own drain through one replica finger of the pair on each side, drawn beside the pair.
     - Row pa_tail_current (1 mA within 5 %) and level_cm tightened to 10 mV, at five corners. eq_core's LVS holds the drawn replica.
   * - M6
     - The front end was never run at the crossings, and its step was 6.90 mV at ss with low resistors, -40 C and 1.62 V against 7 mV.
     - medium
     - The crossings configuration holds eslicer, level_dac and capture with the level, capture and divider benches and their rows. With the post-amplifier's tail held at 1 mA the step there is 7.65 mV.
     - `make crossings`, outside CI. Its one miss, code 0000000 at ff_hot_high, stands on the pending list.
