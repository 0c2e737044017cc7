Design review
=============

The plan was reviewed before any circuit was designed. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. The last column says where the first cut stands. Runs are schematic simulations at typical unless a corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - Gates reset to VSS are pushed to about -0.36 V by the MSB trial at E = 960, the reset switch turns on, and the top octants read tens of LSB low.
     - serious
     - Gates reset to VR = 0.3 VDD from vr_divider. alpha = 0.77 keeps every trial of a valid conversion above about -0.05 V.
     - grid prints gate_min_v and pair_vgs_max_v. A short bench that stores E = 960 and holds the MSB trial for 45 ns at fast_hot is still to come.
     - grid: lowest gate 0.009 V at typical and -0.008 V at slow_cold over the scored conversions. The E = 960 bench is ``make gate-hold`` (doc/long_runs.md).
   * - R2
     - Shifter plates carry charge off the floating DAC top plate, which shifts every code by about 2 Cs V_E / C_array.
     - serious
     - The DAC top plate is reset in m1, after both plates have left VDAC and before the MSB trial. The minus plate's series load then sets only the DAC gain.
     - ``make octant-edges``: 4 LSB each side of every octant edge, second conversion scored. Each step must be 8 plus or minus 1 code.
     - Passes at typical: steps of 8 at six edges and 9 at edge 512 (doc/long_runs.md).
   * - R3
     - The last loop evaluation ended 1.4 time constants before SAMPLE fell, and kickback left 1.6 to 5 mV on VH.
     - serious
     - Three updates in m0 to m2, with m3 quiet. The preamp cancels its own gate kick with 2.9 fF to CLKB and stops its ramps at 0.75 V.
     - The sampler bench loads VH with the real clocked comparator in both step directions.
     - Open. The step from VDD to 0 leaves 2.65 mV at typical, from another cause (see R7 and the design notes).
   * - R4
     - Both bodies walk down together until the source-well junctions conduct.
     - serious
     - Opposite body moves per update. The raise is proportional to the distance from VDD and 5.6 times larger, so the bodies' common mode settles near VDD - 0.17 V.
     - offset_loop prints the lowest body and the body sum. ``make loop-2000`` runs 2000 updates at the lowest and highest levels.
     - See doc/long_runs.md.
   * - R5
     - References released on the same edge as the move they must not see.
     - serious
     - Every release is half a master cycle ahead. forsac_ctrl builds each control from a rising-edge and a falling-edge flop.
     - The logic bench checks every edge of every control against one table of the frame, on the RTL and on the synthesised netlist, and the stand-in's shifters keep the charge they had when G_RST let go. grid prints VDAC at the end of m27 against the ideal estimate.
     - logic_bench met, 0 failed checks over 2442 conversions on each view (sign-off rehearsal of 25 December from commit ff005b8). grid prints vdac_estimate_error_mv.
   * - R6
     - kT/C frozen on each shifter gate is new every conversion, and a .noise of the evaluation misses it.
     - serious
     - The noise figure adds the frozen charge of both gates, from a .noise of the reset state. C_H is 449 fF, so that with the shifter's series load it makes 0.5 pF.
     - The noise bench at every corner.
     - 0.306 mV at typical and 0.349 mV at fast_hot, estimate from .noise. The reset part is 0.24 mV at typical, over its 0.2 mV budget.
   * - R7
     - In hold the switch gate followed VIN, and a rising input turned the switch back on.
     - minor
     - The bootstrapped gate goes to VSS in hold.
     - The sampler bench steps the input by full scale in the middle of a hold and prints hold_change_mv.
     - Open. The hold changes by 3.9 mV, mostly from the gate-reset leakage after the earlier full-scale step.
   * - R8
     - No bench reported the 1.45 V stress budget, and a full-scale step swings the plus gate by alpha times the step.
     - minor
     - The whole-converter benches print stress figures.
     - grid prints the lowest gate voltage and the pair's largest gate-source voltage. The step-every-conversion run is still to come.
     - Partly built.
   * - R9
     - offset_loop had no CPU budget and dominated CI.
     - minor
     - Budget of 4 CPU-minutes a run, with updates back to back.
     - CI wall time in the README.
     - Open. One level takes about 5 CPU-minutes, and the sign-off took 81 minutes on 8 cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - Clipping at VDD alone does not hold the higher body there. A settled loop raises and lowers each body once per pair of updates, and a raise 10% smaller than the lowering walks both bodies down 150 mV in 2000 updates.
     - The raise is proportional to the distance from VDD and about 5.6 times the lowering, so the bodies' sum settles. The bodies sit near VDD - 0.17 V rather than at VDD.
     - offset_loop prints the lowest body and the body sum after 64 updates, and ``make loop-2000`` after 2000.
   * - 2
     - Measuring the offset after every fourth update sees one phase of the loop's two-update ripple.
     - offset_loop records BP and BN after every update. Two staircase searches give the offset and the body sensitivity, so updates 49 to 64 are each scored.
     - offset_loop, rows residual_offset and loop_stability.
   * - 3
     - The SNDR row omits the pair's mismatch, whose offset moves with the gate voltage, about 1 LSB at 2% current-factor mismatch.
     - The model must take offset against gate voltage over VR +/- 0.15 V from the seeded mismatch runs, and sndr is scored on the worst draw.
     - Not built yet. The model is listed in signoff/pending.
   * - 4
     - After a large upward step neither ramp crosses, DEC stays low and the second code is wrong too.
     - tdamp_pd sets DEC high at each evaluation and clears it only when OUTP crosses first, so DEC is high when neither ramp crosses.
     - The comparator's own bench showed DEC high with both gates at 0.8 and 0.85 V at slow_cold. Runs that step between the extreme grid levels at every corner are not built yet and are listed.

Review of the first cut
-----------------------

The first cut was reviewed once it converted at every corner. Each finding was shown by simulation or by reading the files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - F1
     - VR (228 kOhm against 0.94 pF) was 0.068 V at 65 ns after power-up against 0.36 V, so the comparator benches ran the pair 0.15 to 0.18 V low.
     - serious
     - vr_divider is ten equal rhigh units, 10 kOhm at VR with 0.5 pF. Benches power up with 60 ns of body precharge and 65 ns of gate reset.
     - decision and offset_loop print gate_error_mv, each gate against 0.3 VDD + alpha (plate - E) with alpha fitted, and a project row fails it above 5 mV.
     - VR now settles in a few ns. Rehearsal of 25 December (commit 5af004a): gate_error_mv 1.49, 3.75 and 1.06 mV in the comparator configuration's decision bench and 1.57, 5.64 and 3.47 mV in offset_loop (typical, slow_cold, fast_hot), up to 9.29 mV over the mismatch samples: the gate reset's release injection, and at slow_cold a reset not quite settled. The decision bench's row is met; offset_loop's stays open (signoff/pending).
   * - F2
     - The pair's kick at the evaluation edge works into unequal plate impedances in a conversion, an offset of about -1 mV that the loop can't see.
     - serious
     - XKP and XKN resized to null the kick at the evaluation edge with the extracted layout (1.15 um, the kit's smallest MIM).
     - offset_loop's offset in conversion configuration at every level and corner; a comparator deck that measures both configurations.
     - The conversion offset follows the gates' level while the compensation is a fixed charge, so one size can't null it everywhere: 1.50 um nulled it at the loop's gate level but turned -1 mV decisions with the gates below VR; 1.70 um leaves -0.49 to -0.93 mV at typical, -1.10 to -1.67 at slow_cold and -0.46 to -1.11 at fast_hot after the last update (offset_loop, rehearsal of 25 December) and makes every decision. Open (residual_offset).
   * - F3
     - Benches held VH through 10 kOhm to a stiff source while evaluating in conversion configuration.
     - serious
     - VH comes through the real sampler and floats once SAMPLE falls. VDAC is 2.2 pF to bottom plates on 50 Ohm with a 2 kOhm DC path. Offsets are taken against the held VH.
     - decision and offset_loop.
     - Done.
   * - F4
     - decision covered VH - E within 64 LSB, the frame accepts 191 LSB.
     - serious
     - Cases at plus and minus 191 LSB around every estimate that allows it, 36 cases in all.
     - decision at every corner.
     - Done.
   * - F5
     - The pump's 14 lowering trim capacitors were 1.2996 um2, under the 1.30 um2 MIM minimum.
     - serious
     - Resized, trim steps rechecked.
     - comparator DRC once the pump is listed; pump bench.
     - Pump bench in the rehearsal of 25 December: TRIM 0 step 0.051 to 0.065 mV, TRIM 7 1.41 to 1.81 mV, up over down 1.16 to 1.20, droop 0.031 to 0.043 steps, and all four rows held at the four corner crossings. The pump's layout is not in the comparator configuration yet (signoff/pending).
   * - F6
     - The octant-edge run's inputs sat 4 LSB from each edge, inside the converter's own offset, so four of seven edges were never crossed.
     - serious
     - Inputs from the measured transfer, E printed, failing unless the cases straddle the edge. The offset is the sampler's pedestal and the gain error the DAC's top-plate load (README).
     - make octant-edges.
     - make octant-edges of 24 December (schematic, typical): all seven edges straddled, steps 8 or 9. Done. The causes of the offset and gain error are in the README, partly as hypotheses.
   * - F7
     - The NMOS gate reset conducted with its gate below VSS (hold_settling 2.65 mV, 3.9 fC lost at E = 960).
     - serious
     - The G-side reset switch takes its gate from G when off, and a second switch blocks the high side.
     - sampler bench at every corner; make gate-hold.
     - hold_settling in the rehearsal of 25 December: 0.364, 0.502 and 0.563 mV at typical, slow_cold and fast_hot (met; 0.603 and 0.656 mV at the two fast corner crossings), and the planted sampler fault is caught. make gate-hold of 24 December at fast_hot: lowest minus gate -0.075 V, the gate changes by -2.3 mV (-0.59 fC), so the reset no longer conducts there. Done at the three corners.
   * - F8
     - The pair's offset against gate voltage, not measured, sets the SNDR row.
     - minor
     - Record it from the mismatch samples over VR plus or minus 0.15 V.
     - make offset-gate (ten mismatch draws at typical, schematic cells).
     - Run of 24 December: slope mean -0.37, sigma 0.35, worst -0.97 mV per 100 mV of gate level (long runs). The figure is written for the model in the design notes; whether the pair keeps the SNDR row waits for the model.
   * - F9
     - Each ngspice run was limited to 3600 seconds.
     - minor
     - Limits by count; no time-out in the project's runners.
     - reading benches/converter.py.
     - Done.

Review of the store after a full-scale step
-------------------------------------------

One independent pass, given the specification and the plan with the change, worked its cases by hand. The design notes keep its smaller points.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After a full-scale step the gates' reset dragged the floating DAC plate 0.15 V, so the next conversion decided 2 mV in 7.53 ns at slow_cold.
     - serious
     - Reset on the tracked input from m23 fall; XMPR.
     - step_decision_time

Grid in sequence
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Levels converted in sequence met the TRIM 1 dither in either phase: grid in sequence 1.58 LSB at typical and fast_hot.
     - minor
     - Bodies of 4.71 pF, so each pump step is 0.6 times as large.
     - grid_in_sequence (project row)
   * - Q2
     - At the other dither phase fast_hot read 1.83 LSB: VH follows VDAC through 6.3 fF of shifter wiring, and NMOS gate current lifts level 0.
     - serious
     - Open; three attempts recorded.
     - grid_in_sequence (project row)
