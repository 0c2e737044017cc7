# Design notes

Each note is a failure met in the design, with its cause and the fix. Figures are from schematic runs at typical unless a corner is named or the note says extracted.

## Converter and benches

**Frame ran at twice the clock.** The first whole-converter run converted every 250 ns. The adc_bridge on CLK had in_low and in_high apart, so an edge passed through an unknown state, and 0 to x to 1 is two rising edges to the logic. Every bridge into the logic now has one threshold at VDD/2.

**d_cosim stalled.** ngspice hung at the first time step with Icarus under d_cosim once the output vector had 33 bits. A 32-bit vector runs. TRIM[2:0] is static and the logic never reads it, so it now goes from the macro pins straight to the analog top's buffers, and the output vector has 30 bits.

**No operating point.** The converter's DC solution failed with "timestep too small" because the DAC top plate, the shifter plates and the comparator gates float between capacitors. The benches now power up: every node starts at 0 V (uic), the supply ramps in 20 ns, and reset is held until 60 ns.

**Slow transient.** 1.2 us of the whole converter took 7.9 minutes. The print step of 20 ps also capped the largest time step, and ngspice cuts trtol to 1 beside XSPICE devices. A 0.1 ns step and `xtrtol=7` bring it to about 170 CPU-s per us, which still misses the plan's 60 CPU-s. The budget item stays open.

**Comparator clock race.** CMP_CLK = CLK AND (OC_WIN OR EVAL) would glitch, because the logic's OC_WIN and EVAL edges reach the gate about as late as CLK's own falling edge. clock_gate now latches the window while CLK is low, on a copy of CLK two gates late.

**Shifter plate short.** A plain pair of transmission gates on SEL_H and its complement overlaps for tens of picoseconds and ties VH to the floating DAC top plate at m3. The shifter now makes break-before-make phases with a NOR pair.

**Staircase ramped.** The offset bench's first staircase decided once too often, in its last step. Its PWL listed each new value at the next step's time, so VDAC ramped across a whole cycle, into the forcing level. The PWL is now built as steps.

**Bodies never precharged.** The loop bench found both n-well bodies near 0.3 V after 64 updates. CP_PRE drove them through a 0.15/1 um PMOS, which can't charge 2.9 pF during a reset. The precharge is now a stacked pair of 1/0.13 um PMOS (about 17 ns against the body capacitor), and the offset bench holds its reset for 60 ns.

**Reset noise read high.** The first noise bench gave 0.54 mV for the gates' reset noise. It integrated the whole gate voltage, including the plate's own noise through its switch, which is not frozen when the reset opens. The bench now integrates the frozen charge, v(G) - alpha v(plate), and gives 0.24 mV.

**Hold node dragged after a full-scale step (open).** hold_settling reads 2.71 mV on the step from VDD to 0 (the row's limit is 0.6 mV). The stored estimate is still near full scale, so the plus gate is pushed to about -0.5 V. The NMOS gate reset then conducts with its gate at 0 V and its source below it, and the gate drifts by about 22 mV in 30 ns. That drift flows through the 200 fF coupling capacitor into VH and through the 10 kOhm source. The fix must keep the reset switch off below VSS, for example a PMOS reset with an n-well at VDD or a clamp that holds the gate near 0 V. It is listed as unmet.

**Decision bench without an operating point.** At slow_cold the decision deck's operating point failed in every case, and signoff voided the run. The deck now powers up from 0 V like the other benches, with 60 ns of body precharge before the gates are released. It then showed the next failure: at octant edges approached from the octant below, the 1 mV input takes the wrong sign (three edges at typical, four at slow_cold). The earlier deck had read 4.25 ns at typical. With no loop running, the m3 injection offset described below is larger than the input.

**Search read after its window closed.** Every offset search first read +0.015 mV, which is code 128. The code was read back after the search window had closed and the offset DAC had returned to VH. It is now read while the window is still open, halfway through the ninth cycle.

**Residual offset after the loop (open).** After 64 updates the loop leaves the offset near zero with both plates on VH. In conversion conditions, with the minus plate moved to VDAC, the offset reads -0.9 to -1.7 mV at every grid level and in every mismatch sample (CI run of this cut, recomputed from its saved waves). The worst sample is 2.1 mV against the 0.6 mV row. Only the minus plate switches at m3, and its switch's charge injection onto its gate is an offset the loop never sees. Halving the plate switches was the first attempt, and it was not enough. The next step is a matching switch event on the plus shifter at m3, so that both gates take the same charge, or running the last loop update with the minus plate already on a copy of VH.

## Sampler

**Pedestal at VIN = VDD was -23 mV.** boot_bottom was grounded while the gate was still boosted and pulled VIN down through the bootstrap. A slow enable (sample_slow) now delays it.

**VIN dragged while the gate fell.** A strong top-plate gate device drained boot_top, which pulled boot_bottom and VIN. It is now weak (0.3/0.2 um), with a stronger 2 um discharge stack.

**3 mV of pedestal spread.** The pull-up rose to VDD while the switch was still on at the SAMPLE falling edge. It is now driven from the delayed sample_late.

**1.56 V across a start device.** boot_bottom was released before the gate rose and went to -0.36 V. It is now held at ground for about 0.5 ns into track.

**Delay inverter kicked 0.31 V above VDD.** Its input edge coupled through gate-drain capacitance. A smaller PMOS and a 3 fF MIM load fix it.

**1.53 V across XCHARGETOP at hold start.** boot_top stayed boosted after the gate reached 0 V. boot_bottom is now grounded sooner.

**0.66 mV settling error at fast_hot.** XCHARGETOP leaked about 66 nA into VIN through the bootstrap at low VIN. It is now 0.15/1 um, and the bootstrap capacitor grew from 97 to 150 fF, which also cut Ron at slow_cold from 964 to 635 Ohm.

**Hold droop at fast_hot near VH = 0 (open).** The droop is 0.76 mV over 430 ns against the 0.12 mV budget, and a full-scale step in hold moves VH by 2 mV. The switch's gate is at VSS, so it sits at VGS = 0 against VH, and sg13_lv NMOS leaks 1.9 nA/um at ff and 85 C. A longer switch leaks more in this PDK. A gate-off level below VSS or another switch structure is needed.

## Comparator

**Junction areas a million times too large.** `as={w*0.34}` lacked its unit. It is now written out in square metres.

**4 ps of time difference at 1 mV.** A 2u/0.13 tail ran the pair in strong inversion and the ramps crossed in 0.5 ns. The tail is now a 0.6u/0.3u triode device of about 30 uA.

**12.5 fC of gate kick at the end of evaluation.** The drains and tail charged to near VDD and the channel charge returned through the gates. Ramp-stop devices now open the tail once either output passes about 0.75 V.

**2.2 to 2.6 fC of kick at the rising edge.** The tail node's step coupled into the gates. A 2.9 fF MIM from each gate to CLKB cancels it.

**No decision at slow_cold.** Stop devices gated straight from the outputs shut the tail below the decision detectors' trip at 1.08 V and -40 C. They now have their own detectors, which trip near 0.75 V.

**Decision 7.5 ns at slow_cold (open).** The triode tail's current falls at low supply and cold. A stronger tail with a larger integration capacitor should hold both speed and noise. This is work for the corner issue.

## Charge pump

**Common mode drifted towards VDD/2.** With equal raise and lowering capacitors, a raise proportional to (VDD - Vb) balances a lowering proportional to Vb near mid-supply. The raise capacitors are now about 5.6 times the lowering ones, so the bodies settle near VDD - 0.17 V.

**A hard clip with a larger raise can't be built from charge sharing.** Any raise that stops at VDD falls to zero there. The pump therefore uses the settle-near-VDD behaviour above.

**TRIM 0 step.** 0.1 mV input-referred needs a packet of about 0.4 fF x VDD into the 2.9 pF body. The base island is made of switch junctions only.

**TRIM 1 too large.** About 4 fF of transmission-gate parasitics sat on the trim island. The select, clear and transfer devices are now 0.15 to 0.2 um wide, which still leaves TRIM 1 coarse.

**Rail shorted into a body.** Precharge and transfer driven from one node overlapped. A NOR and NAND sequencer with two inverters of delay now turns precharge on only after the transfer switches are off.

**Body droop at TRIM 0 (open).** Switch leakage at fast_hot is about 2 nA on each body, which is one to two TRIM 0 steps over 430 ns. Switches that are truly off while the bodies are held are needed, for example bootstrapped NMOS transfer switches.

## Second cut: corners, mismatch and the drawn comparator

**Gate reset conducted below VSS.** After a full-scale step from VDD to 0 the plus gate sits near -0.5 V for the whole sampling window. The old NMOS reset had its gate at VSS, so it saw 0.5 V of VGS and pulled the gate up by about 50 mV in 30 ns at fast_hot. That current flowed through the 200 fF plate into VH (hold_settling 2.65 mV at typical, 3.03 mV at fast_hot). The reset is now two NMOS in series. The G-side one takes its gate from G itself while the reset is off (Y tied to G through XMYT), and the VR-side one, with its gate at VSS, blocks a gate pushed high by an upward step. Y is driven high during reset through a PMOS from G_RST, which is reverse biased when off and adds no leakage to G. In a scratch deck of one shifter (plate stepped from VDD to 0 through 10 kOhm with E = 960 stored, fast_hot) the gate drift over 30 ns fell from 52.6 to 7.3 mV and the error on VH from 2.43 to 0.46 mV.

**The G-side switch still leaks at -0.5 V.** With its source at -0.5 V the G-side NMOS has its source-body junction forward biased, which lowers its threshold so much that it leaks about 60 nA at VGS = 0 at fast_hot. Doubling its length only halved that, so the residual drift above is this device. A gate held below G (a capacitive kick on Y after the tie) would cut it by two orders; it is not built.

**Release injection.** The first version of the new reset opened both switches on the G_RST edge. The gate then took most of the G-side switch's channel charge, -1.3 mV at typical and -5.7 mV at fast_hot relative to VR (scratch deck). The VR-side switch now opens about 0.3 ns later, on TIED, so that charge goes to VR. The same deck gives -0.13 mV at typical, -3.9 mV at fast_hot and +1.9 mV at slow_cold. The shift is common to both gates.

**VR settled in microseconds (review F1).** vr_divider was 1.2 MOhm in all, 228 kOhm at VR against 0.94 pF, so the comparator benches released the gate resets with VR still 0.15 to 0.3 V low. Each octant change also moves about 60 fC through VR with 44.6 ns to recover. VR is now ten equal 4.8 kOhm rhigh units, seven above and three below, so the ratio is exact whatever the head resistance, 10 kOhm at VR with 0.5 pF (30 uW at 1.2 V). A smaller capacitor is better here, because the disturbance of a fixed charge decays with R x C.

**Kick at the evaluation edge into unequal plate impedances (review F2).** In a conversion the plus plate sits on VH, floating on 0.45 pF, and the minus plate on the DAC's 2.2 pF, while the loop evaluates with both plates on VH. A common kick on the gates therefore turns into a differential one only in a conversion, where the loop can't see it. A deck of the comparator with the real sampler and the DAC model, a matched pair, the pump off and evaluations in both configurations gave the conversion offset against the loop's (extracted tdamp_pd, vr_divider, preamp and level_shifter):

| XKP and XKN side | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1.34 um (first cut) | -1.1 to -1.3 mV (schematic, 3 um sampler switch) | | |
| 1.15 um (now) | -0.19 to +0.36 mV | -0.16 to +0.16 mV | -0.42 to -0.09 mV |
| 1.30 um | -0.73 to -0.38 mV | | |
| 1.45 um | -1.34 to -1.22 mV | | |

The ranges are over the lowest, middle and highest grid levels. 1.15 um is also the smallest MIM the kit allows (1.3225 um2 against 1.30). The result depends on everything on VH: with the first-cut 3 um sampler switch the same capacitor left +1.3 to +1.8 mV at typical. The layout's own coupling from each gate to TAIL, 2.7 fF, is a large part of the kick and can be shielded.

**Decision bench kinder than the converter (review F1, F3, F4).** The bench gave VH a 10 kOhm path to a stiff source while evaluating, released the gate resets with VR unsettled and stopped at 64 LSB from the estimate. VH now comes through the real sampler and floats once SAMPLE falls. VDAC is a DAC model, 2.2 pF to bottom plates held by 50 Ohm with a 2 kOhm DC path, so a kick stays on it as it does on the DAC. A first pass up to the sampling instant reads the held VH, because the pedestal (9 to 16 mV) is far larger than the 1 mV input. The bench now covers plus and minus 191 LSB around every estimate that allows it (36 cases) and prints the gate levels against 0.3 VDD + alpha (plate - E).

**Offset search out of range.** With VH held by the sampler the offset search must reach past the pedestal. The search is now 10 bits of 0.04 mV (plus or minus 20 mV), and the offset is taken against the held VH.

**Offset-loop run stopped at VH.** With VH floating on the sampler and the time step capped at 0.5 ns, ngspice stopped with "timestep too small" on node vh at typical. A 1 TOhm shunt on every node (rshunt, under 1.5 pA anywhere) lets it through. The trapezoidal method ran the same deck 2.3 times faster but stopped the same way, so gear stays.

**Sign-off time.** signoff runs its benches one after another and only the corners, samples and a command bench's own decks side by side. The decision deck ran its 36 cases in series, 15 minutes a corner, so the cases are now separate decks run side by side by benches/decision.py. offset_loop is the bulk of the run: 13 instances (three corners and ten mismatch samples) of eight levels, each level about 250 CPU-s alone at typical for 1.65 us and close to twice that with every core busy. reltol 2e-4 gives the same offsets within 0.002 mV as 1e-4 and saves 18 %, 5e-4 moved the second search's offset by 2 mV, and a 1 ns step cap gave nothing. The schematic cells instead of the extracted ones save only 9 %.

**Offset-loop decks stopped at a decision.** The first sign-off rehearsal with reltol 2e-4 lost six of offset_loop's 104 decks (typical and four mismatch samples) to "timestep too small", each 4.1 to 4.4 ns after a rising clock edge, where the arbiter resolves. Once the loop has converged the comparator evaluates near balance, so its regeneration starts from the metastable point; the decision bench, always 1 mV off balance, never stopped. The same decks stopped at the same instants with itl4 = 100, with the search's input bridge cut, with a threshold band on it or an RC before it, and stopped later instead with vntol 1e-5 (three of six by 1 us). At 1e-4 five of the six ran through and one stopped at 906 ns, and with the trapezoidal method at 1e-4 all six ran through. Gear and trapezoidal gave the same bodies within 0.15 mV and the same searched offsets within 0.04 mV, except where the loop dithers at balance and one update took the other direction (scratch copies of the failing decks). The runner now runs a deck that stops this way again at half its reltol, and then once more with the trapezoidal method, and keeps every stopped try beside it.

**Profile of the sign-off.** The sign-off rehearsal of 24 December (both configurations side by side, `.ci/run` on a clean clone, 8 cores, extracted comparator cells) took 90 minutes of wall time. The command benches' figures are ngspice's own processor time, which the runner keeps for every deck (retries included), against the simulated time of each deck's transient. The plain-deck benches keep no processor time; their wall time under the full load is given instead.

| Bench | Configuration | Decks | Simulated us | CPU-s | CPU-s per simulated us | Share of the CPU-s listed |
|---|---|---|---|---|---|---|
| offset_loop (3 corners, 10 mismatch samples, 8 levels) | forsac | 104 | 172.1 | 22872 | 133 | 61.8 % |
| grid (whole converter) | forsac | 24 | 28.8 | 5404 | 187 | 14.6 % |
| steps (whole converter) | forsac | 6 | 13.2 | 2344 | 178 | 6.3 % |
| decision | forsac | 111 | 28.0 | 2020 | 72 | 5.5 % |
| decision | comparator | 111 | 28.0 | 1915 | 68 | 5.2 % |
| power (whole converter) | forsac | 8 | 9.6 | 1820 | 189 | 4.9 % |
| startup | forsac | 3 | 8.0 | 643 | 81 | 1.7 % |
| sampler, hold_droop, pump, noise | forsac | one a corner | | 910 to 990, 216 to 236, 226 to 319 and 17 to 35 s of wall time a corner under load | | |

The rehearsal of 25 December (commit 5af004a, configurations one after the other) took 107 minutes, 13 of them the comparator's configuration; the corner crossings ran beside its last 40 minutes, and grid, decision and power at typical reached signoff's 30-minute time-out there, so it is not a clean timing and the table above stands. The plan's budgets are 60 CPU-s per simulated us for the whole converter and 20 for the comparator benches; both are missed by 3 to 7 times, and the 45-minute sign-off by a factor of two. Alone on one core, the same offset-loop deck runs at about 95 CPU-s per us (400 ns in 38 s), so about 30 % of the figures above is the cost of eight runs sharing the machine's caches and memory. Gains tried so far: the 0.5 ns step cap, trtol back to 7, decision cases as separate decks, reltol 2e-4 in offset_loop (18 %); the trapezoidal method is 24 % faster on the offset-loop deck but is kept as the last retry only, and KLU saved 3 %. The offset-loop bench is the lever: 13 instances of eight 1.65 us levels, of which 1.15 us is the loop settling from its precharge.

**Runs share the cores by count.** In the sign-off rehearsal of 24 December from commit c509ca7, offset_loop's eight mismatch samples ran side by side with eight levels each, 64 ngspice runs on 8 cores for about 40 minutes, each at about an eighth of a core. The profile above puts the cost of such sharing near 30 % (95 against 133 CPU-s per simulated us for the same deck). Every run that the project's runner starts now first takes one of eight slots, an exclusive lock on a file under build/ngspice-slots, and waits while all are held, so at most eight of the project's runs share the machine across both configurations. The plain-deck benches, which signoff runs itself, take no slot. The gain has not been timed by a whole sign-off yet.

**Simulation speed.** The time step was capped by the 0.1 ns print step. A 0.5 ns cap moved no decision time by more than 10 ps and saved 20 to 30 % on the whole converter (169 to 136 CPU-s for 1.15 us of one grid level at typical). KLU made no difference here, and reltol 1e-3, 2.8 times faster, moved the scored code from 715 to 706, so it is not used.

**Hold droop at fast_hot (open).** The switch's gate sits at VSS in hold, so the switch is at VGS = 0 against the lower of VIN and VH. sg13_lv NMOS at ff and 85 C leaks 1.2 to 1.9 nA/um there (0.16 nA/um at 15 mV), and a longer device leaks more. The switch is now 2 um instead of 3 (Ron 843 Ohm at slow_cold), which nearly halves the droop (hold_droop.sp at fast_hot: 2.84 mV with a full-scale input step in mid-hold, 0.36 mV with the input held, against 0.12 mV) and cuts the pedestal spread from 1.35 to 0.48 mV. A T-switch whose VH-side gate is kicked below VH met the droop at every corner (0.11 mV at fast_hot) but left a 47 mV pedestal with 8 mV of spread, because its VH-side device switched off about 0.5 ns after the input side and kept both channel charges. A version with its own late gate for the input side cut that to 15 mV and 2.4 mV of spread but lost the droop again (0.31 mV at fast_hot). The pass device parks the VH-side gate near VH + |Vtp|, which is too high at slow_cold for a capacitive kick from a 0-to-VDD node. A lower parking level, a middle node held within 0.3 V of VH through the input side's turn-off, and a series Ron under 1 kOhm at slow_cold are all needed together.

**The plate path leaks onto VH.** With the real level shifter on VH in hold at fast_hot, its off VDAC-side switches add about 4 nA at VH = 0 and 2 nA at VDD (3.3 and 1.6 mV over the hold), more than the sampler's own budget. This is open with the droop above.

**The planted fault stopped reaching the simulation.** The first planted fault swapped the UP and DN drivers in tdamp_pd's schematic. tdamp_pd is now drawn, and every bench simulates its extracted layout, so a schematic patch no longer changes what is simulated. The circuit fault is now in the sampler, which stays a schematic: its gate discharge driven by SAMPLE instead of its complement, aimed at hold_settling.

**Decision bench without the loop.** The first version of the new decision bench evaluated with the bodies as precharged. The drawn preamp has about 1.5 mV of static offset (its ramps carry 22.9 and 23.8 fF of wiring), so the +1 mV case took the wrong sign at 27 of 36 cases at typical. In the converter the loop cancels that offset, so the bench now lets the loop settle for 24 updates at TRIM 1 first and starts every case from those bodies.

**VH moves after the first evaluation.** VH read before the second evaluation of a case sat 0.67 to 3.2 mV away from VH before the first, although no charge is lost. The preamp's tail floats in reset and decays towards the gates' level, so its resting voltage depends on how long the comparator was idle, and it couples into the gates through Cgs and 2.7 fF of wiring. In a conversion the MSB decision follows 36 ns of idle (m3 and m4) and the other bits 9 ns, so the MSB sees a slightly different offset. The decision bench now places VDAC against VH read before each evaluation, and prints the input it achieved. A tail held at a defined level in reset would remove the effect; it is not built.

**Decision too slow at slow_cold with the drawn cells.** The extracted ramps carry 23 fF of wiring each against the 3 fF estimate, and TAIL 25 fF, so they reach the detectors 20 to 30 % later. At slow_cold the decision took 8 ns or more. The schematic decision bench at slow_cold (make decision-schematic, 24 December) showed that the time depends mostly on the gates' level: 5.4 ns with the gates at 0.16 V, 6.1 to 6.9 ns at the grid levels (0.29 to 0.34 V), and no decision at all in the 191 LSB cases that put the gates at 0.46 V. There the pair's source must sit about 0.55 V above its gate, which leaves the triode tail and the two series stop devices under 0.1 V of the 1.08 V supply. A scratch deck of preamp and tdamp_pd with the drawn wiring added (23 fF on each ramp, 25 fF on TAIL, bodies at their settled 0.928 V) gave the decision time against the gates' level at slow_cold:

| Tail, pair, stop devices | 0.15 V | 0.30 V | 0.48 V | fast_hot, 0.15 V, and its time difference at 1 mV |
|---|---|---|---|---|
| 0.6u/0.3u, 12u, 2u (first cut) | 6.92 ns | 8.09 ns | none | 2.64 ns, 15.5 ps |
| 2.4u, 24u, 2u | 3.90 | 4.51 | 7.06 | |
| 2.4u, 24u, 4u | 3.10 | 3.58 | 5.63 | 1.22 ns, 4.8 ps |
| 2.4u, 12u, 4u | 3.05 | 3.62 | 6.12 | 1.18 ns, 3.8 ps |
| 3.6u, 12u, 6u | 2.43 | 2.87 | 4.88 | 0.95 ns, 2.4 ps |
| 2.4u, 16u, 6u (now) | 2.80 | 3.27 | 5.37 | 1.11 ns, 3.7 ps |

A wider pair alone, a larger integration capacitor or bodies 0.23 V lower did not rescue the 0.48 V case. The stop devices' drop matters as much as the tail's. The chosen sizes keep 1.6 ns of margin at the worst gate level; the price is a fast ramp at fast_hot, with 3.7 ps of time difference at 1 mV for the arbiter, and a preamp noise of 0.209 mV at fast_hot against about 0.19 mV before (noise bench, fast_hot, extracted preamp).

**Plate switches dead near mid-supply at slow_cold.** With the faster preamp the decision bench at slow_cold still missed 8 of 72 decisions, every one at VH between 0.37 and 0.63 VDD and in the +1 mV evaluation. The plates were not at their sources: 6 mV below VH and 17 mV below VDAC before the first evaluation, kicked 20 to 58 mV by each evaluation, and the minus gate 8 mV below the plus one. At slow_cold a 0.5u/1u transmission gate at mid-supply has both devices at VGS = 0.54 V with their bodies 0.54 V back: about 300 kOhm (DC operating points: 721 kOhm for the NMOS and 533 kOhm for the PMOS at 0.54 V, about 4 kOhm near either rail). With the plates' 60 fF that is a time constant near 20 ns, as long as the phases that must settle them. A scratch copy of case 14 with the schematic shifter at 1, 4 and 8 times the switch width left the plus plate 5.8, 1.4 and 0.12 mV from VH at the first evaluation; over the eight failing cases, with 1, 4, 6 and 8 times the width, the +1 mV evaluation failed 8, 3, 2 and 1 times. The switches are now 4u NMOS and 8u PMOS. The cost is leakage onto VH in hold at fast_hot, 0.5 nA for the old gate with 0.5 V across it, so about eight times that now, and eight times the m3 injection (see hold_droop).

**Kick compensation for the faster preamp and the wide plate switches (review F2).** The 16 um pair kicks its gates harder, and in evaluation the gates also rise by about 45 mV with the ramps (the pair's gate-drain and gate-source charge), which at fast_hot reaches its peak within the 0.5 ns decision. With the wide plate switches that common kick goes through the plates into VH (0.45 pF, which rose by 14 mV during one evaluation at fast_hot) and VDAC (2.2 pF, 3 mV), so it becomes a differential input only in a conversion. The conversion offset against the loop's, from offset_loop with 32 updates at levels 0, 3 and 7 (extracted comparator, first plate switches) and from the decision cases:

| XKP and XKN side | Switches | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| 1.15 um | first | +0.29 to +1.11 mV (offset_loop) | +0.77 to +1.83 mV (offset_loop) | |
| 1.40 um | first | -0.35 to -0.16 mV (offset_loop) | +0.58 to +1.33 mV (offset_loop) | |
| 1.45 um | first | no missed decision | 8 missed, all +1 mV at mid-supply (plates) | no missed decision |
| 1.55 um | first | -1.16 to -0.87 mV (offset_loop) | -0.28 to +1.08 mV (offset_loop) | 2 of 8 chosen cases missed |
| 1.55 um | 8 times | no missed decision | no missed decision, +1 mV cases 0.6 ns slower | 18 missed, all +1 mV, mostly gates below VR |
| 1.70 um | 8 times | | | 3 of 8 chosen cases missed |
| 1.85 um | 8 times | | | none of 8 chosen cases missed, both signs equally fast |

Each "offset after the last update" carries the loop's TRIM 1 dither, about plus or minus 0.4 mV. The compensation is a fixed charge per edge, while the kick follows the ramp and the gates' level, so one capacitor balances the corners only roughly; a plate path that isolates the plates for the nanosecond of a decision but settles them within a bit cycle (a series resistor of about 10 kOhm beside the switches) would remove the mechanism, and is not built.

**The wide plate switches carry the evaluation kick onto VH.** In evaluation both gates rise by 45 to 55 mV and stay up until the reset (the ramps' 1 V through the pair's gate-drain charge, and the tail). With the 8x plate switches that charge reaches VH: at fast_hot, level 0, VH rose by 23 mV in each loop update while the sampler tracked through 10 kOhm, and fell 12 mV below its source at the reset (make loop-2000 waves). The offset-loop bench freezes the sampler half a clock period after its last update, so at fast_hot the held VH sat 28 mV below the source and the search ran out of range; in the converter m3 gives VH 26.8 ns without evaluations, about five time constants, before the sampling instant. A series rhigh of about 10 kOhm beside the switches (scratch decks at fast_hot, schematic shifter) moved the balance of the kick compensation again (two of eight chosen cases missed their +1 mV decision with 1.85 um), so it would need the capacitor tuned with it; it is not built. The offset-loop bench should sample VH as the converter does, after an m3 without evaluations.

**Comparator noise (open).** The estimate from .noise was 0.295 mV at typical, 0.259 at slow_cold and 0.347 at fast_hot with the faster preamp (noise bench, extracted preamp and shifter, 24 December). The gates' reset noise was 0.222 to 0.277 mV of it, the sampled kT/C of each gate node, sqrt(2 kT (Cs + Cx)) / Cs input-referred: with Cs = 200 fF and Cx near 60 fF that is 0.27 mV at 85 C.

**Noise bench kinder than the converter.** The noise bench gave the preamp's share at the pair's gates, but the reset share at the comparator's input VH - VDAC, and added the two. The plates reach the gates through the shifters' gain alpha (0.70 to 0.72), so the preamp's noise counts 1 / alpha times at the input. The post-processing now divides it by the gain that the same deck measures, and prints the share at the pair beside it. With the earlier shifter that would have made about 0.39 mV at fast_hot (from that run's two shares) instead of 0.347.

**Comparator noise, attempt 1: larger shifter capacitors.** Cs is now 400 fF and Cx 137 fF (alpha 0.70 to 0.72 measured), which takes the reset share to 0.156, 0.173 and 0.199 mV at slow_cold, typical and fast_hot; the hold capacitor falls from 450 to 387 fF because the plus shifter's series load grows from about 46 to 100 fF, so VH keeps 0.5 pF. With the corrected bench the estimate is 0.247, 0.295 and 0.352 mV (signoff sim noise, extracted preamp and shifter, 24 December), so fast_hot still misses 0.3 mV: the preamp's share there is 0.208 mV at the pair, 0.290 mV at the input, from an integration window of only 1.03 ns against 2.38 ns at slow_cold. Meeting the row needs the preamp share at the pair under about 0.16 mV at fast_hot, that is a longer integration there (about 1.7 times) without slowing slow_cold's 5.9 ns decision, for example a tail current that falls at the fast corner. Not built. The same change moved the decision bench at slow_cold (extracted) to 5.89 ns with no missed decision, gate error 3.86 mV, but input error 1.20 mV against 0.63: the larger Cs couples more of each evaluation's gate kick onto the plates and so onto VH. hold_settling at slow_cold on the schematic sampler reads 0.466 mV (signoff sim sampler, 24 December).

**Gate hold read during an evaluation.** make gate-hold read the minus gate before the trial at 44 ns, inside the first evaluation, and after it in the reset phase. An evaluation lifts both gates by about 30 mV until the next reset, so the bench reported -7.6 fC at fast_hot where the gate changes by -0.59 fC (-2.3 mV). Both readings now fall in the reset phase, the first just before the first evaluation.

**Decision input from a third pass (attempt on decision_input, not kept).** The decision bench places VDAC 1 mV either side of VH read in a first pass, but the first evaluation may take either sign and kicks VH differently before the second. A version with a second pass that read both held levels with the right inputs, and a third that was scored, ran at fast_hot on the schematic cells (benches/schematic.py decision, 24 December, level shifter with Cs = 400 fF): input_error_mv 0.503 against 0.50 with two passes, for 50 % more bench time. The error does not come from the pass that reads VH, and its cause is not isolated. The third pass was removed.

**Held VH read during an evaluation.** offset_loop first read VH for the pedestal at the search's read-back time, which falls in an evaluation, where each gate kick moves the floating VH by about 4 mV. Its offsets then came out 4.1 to 4.5 mV at every level, against 0.4 mV from the comparator deck that measures both configurations. VH is now read in the reset phase before the last trial. The same run's waves then give -0.21 to +0.28 mV after the last update at typical.

**The converter's slow_cold rows fall with the drawn comparator.** With the extracted cells in every bench, the sign-off rehearsal of 24 December missed grid_linearity (4.75 LSB), step_recovery (15 LSB), loop_startup (18 mV) and loop_stability (no value) at slow_cold, all of which the first cut's schematic met or nearly met. The decision bench misses 41 of 72 decisions there, the grid's upper levels read 1023 in their first conversion, and offset_loop leaves the bodies at their post-reset level with offsets of +7 to +24 mV, so its search runs out of its 20 mV range. The common cause is taken to be the decision time; it is not fixed (see "Decision too slow at slow_cold" above). With the faster preamp, the wide plate switches and the 400 fF shifter capacitors the decision takes 5.91 ns at slow_cold with none missed, the grid's fit error there is 0.964 LSB (signoff sim grid, 25 December, commit 5af004a) and offset_loop converges (ripple 0.75 LSB). The step bench still scores 15 LSB at slow_cold: from reset at 0.96 VDD it reads 1023 and then 1008, although the grid's level 7 (also 0.96 VDD) converts within its fit. Its cause is not isolated. hold_settling at slow_cold, 0.661 mV, was first run in the same rehearsal and is not explained yet.

**Trim capacitors under the MIM minimum (review F5).** The 14 lowering units were 1.2996 um2, under MIM.f. They are now 1.15 um square (1.3225 um2), and every MIM in the pump is at least 1.32 um2. The pump bench gives 0.052 to 0.065 mV at TRIM 0 and 1.41 to 1.83 mV at TRIM 7, input-referred, with up and down steps within 1.2 of each other (schematic, three corners).

**Body droop at fast_hot, 1.78 TRIM 0 steps.** The raise islands and the precharge sat at VDD while the bodies were below it, so their transfer PMOS were at VGS = 0 and leaked 2.3 to 2.8 nA into a body 0.1 to 0.2 V down, and the lowering switches leaked 1.85 nA out of a body at VDD. Every path onto a body is now a stack of two PMOS whose middle node floats while the body is held, the raise islands are cleared to VSS outside the window, and a 0.48 pF step capacitor from each body to a node that falls with CP_PRE drops both bodies by 0.14 VDD after reset, near the level the raise and lowering packets hold (VDD - 0.17 V). Every off switch on a body then has its gate at least 0.1 V above its source. The droop is 0.031 to 0.044 steps (pump bench, three corners). The bodies therefore no longer sit at VDD after reset, unlike the architecture's first description.

**Long stack devices injected charge.** A first try used 1 to 2 um long far devices. Every update then lowered both bodies by 0.3 to 0.6 mV, and the TRIM 0 step took the wrong sign at fast_hot. All stack devices are now short.

**Precharge too weak through the raise path.** With 1.5 um devices the bodies were 179 mV short after 60 ns at slow_cold. With 3 um devices they are 10 mV short.

**Lowering trim incomplete in a short pulse.** With 0.2 um stack devices and a 2.7 ns pulse at slow_cold, TRIM 7 fell 20 % and raise over lowering reached 9. The devices are now 0.5 um.

**Set and transfer overlap at fast_hot.** The margin between the island set and the raise transfer was 37 ps. Three inverters of done delay and a 1.2 um set NAND bring it to 65 ps.

**Three LSB after an upward step at slow_cold (first pump).** With the charge pump before its rework, the step bench's upward run at slow_cold scored 997 against 994 from reset, over the 1.5 LSB row. A control run held at 96 % gave 994 at every conversion, and the bodies and the held VH at the scored conversion matched it within 0.3 mV and 10 uV, so the cause was not isolated. With the present pump the same case gives 994 (step bench, all three corners score 0 LSB), which shows that the result changed, not that the mechanism is gone.

**Forced updates opened the pump's window with UP high.** offset_loop's two forced updates, which give the body sensitivity, moved BP - BN by anything from -12.6 to +15 mV instead of twice the 3.3 to 3.7 mV step, so the sensitivity came out between -0.58 and 3.41 mV/mV where the other levels gave about 0.26, and one slow_cold level scored a residual of 21 mV (sign-off rehearsal of 24 December, stopped after offset_loop, decision, noise, sampler, hold_droop, pump and startup). The bench opened the pump's window on the falling edge that ends the search's last evaluation, while its UP was still high, and the pump then dropped both bodies by 5 to 10 mV at once, from raise islands that are cleared to VSS outside the window. In the converter CP_EN rises after cycles without evaluations, so no pulse is pending then. The window now opens 3 ns into the low phase; scratch decks of level 3 then moved BP - BN by -6.6, -6.0 and +7.2 mV in the two forced updates and gave 0.257, 0.243 and 0.260 mV/mV at typical, slow_cold and fast_hot. A test checks the opening time.

**Conversion offset moved by the larger shifter capacitors (review F2).** With Cs = 400 fF and 1.85 um kick capacitors, the same rehearsal's offset_loop gave -1.50 to -1.88 mV after the last update at typical, -1.46 to -1.93 at fast_hot, -0.63 to -2.32 at slow_cold, and -0.9 to -2.5 mV over the mismatch samples: the kick compensation balanced for 200 fF now overshoots. Scratch offset-loop decks on the rehearsal's extracted cells with only XKP and XKN changed gave, at level 3 and typical, -1.87, +0.41 and +1.85 mV for 1.85, 1.45 and 1.15 um, about -1.8 mV per um2. With 1.50 um: +0.67, +0.16 and +0.49 mV at levels 0, 3 and 7 (typical), +0.79, +0.33 and +0.40 (fast_hot), -0.77 at level 3 (slow_cold), each figure carrying the TRIM 1 dither of about plus or minus 0.43 mV. With 1.50 um, however, the comparator configuration's decision bench (rehearsal from commit ed2a686, stopped after it) missed 6 decisions at typical and 13 at fast_hot, every one a -1 mV evaluation with the gates below VR (0.22 and 0.33 V at fast_hot), which came out the wrong way: the kick, and so the conversion offset, follows the gates' level, while the compensation is a fixed charge per edge. With 1.70 um the decision bench makes every decision at typical (2.93 ns) and fast_hot (1.74 ns) (signoff sim, extracted cells), and the level-3 scratch decks give -0.84, -0.95 and -1.67 mV at typical, fast_hot and slow_cold. The preamp now has 1.70 um kick capacitors, and its drawing passes DRC and LVS. Nulling the offset at every gate level needs a compensation that follows the gates' level, or plates isolated from their sources for the nanosecond of a decision; neither is built.

**Hold droop at fast_hot with the wide plate switches.** The same rehearsal's hold_droop bench at fast_hot gave 13.4 mV at VH = 0 and -16.7 mV at VH = VDD with the input held, 17.8 mV with a full-scale step, 0.29 mV at mid-supply (1.02 mV at typical, 0.75 at slow_cold): VH is pulled towards VDAC near mid-supply through the off plate switches of both shifters, 4u NMOS and 8u PMOS since the plates had to settle at slow_cold. This is the first whole run of the bench since the switches were widened; the earlier 5.55 mV was with the narrow switches. Narrow switches with boosted gates, or a T-switch with its middle node held at the plate, would be needed; neither is built.

**Sign-off time, third round.** An offset-loop deck (level 3, typical, extracted cells, alone on one core) takes 200 s for its 1.66 us: 18570 accepted and 7108 rejected time points, 97712 Newton iterations, and 90 % of the time in the device loads of its 383 PSP transistors (150 of them in the pump). It places 209 points in each 17.86 ns clock cycle, and only 25 of them are the 0.5 ns cap in the quiet phases, so the rest follow the edges of the evaluation and the reset. Larger trtol cut the iterations by 7 % (10) and 18 % (14) but moved the searched offset by -0.14 and -0.29 mV, so trtol stays at 7. abstol 1e-11 and vntol 1e-5 changed nothing. The trapezoidal method gives 22 % fewer iterations, but on the whole deck its BP - BN drifted differently and the searched offset came out -1.50 against -0.84 mV, so it stays the last retry only. The plain decks had no step cap, so sampler, hold_droop and pump stepped at their 0.1 ns print step. With the 0.5 ns cap they give the same figures (hold settling 0.362 against 0.364 mV at typical, the pump's four figures within 0.001 mV at fast_hot, droop 17.83 mV against 17.8) in 156, 27 and 132 s against 340 to 390, 216 to 236 and 226 to 319 s under the sign-off's load. The converter decks now run at reltol 2e-4, which gave the same codes and the stored VDAC within 0.01 mV at fast_hot levels 3 and 7 with 19 % fewer loads (42194 to 34333). Even so, the offset-loop bench alone is 104 decks of about 200 CPU-s, about 43 minutes of the 8 cores with nothing else running, because the residual offset row asks for 64 updates at every grid level, ten mismatch samples and three corners, and each update costs about 2.3 CPU-s of transistor evaluation. The 45-minute sign-off is therefore out of reach on this circuit with these rows. The figure of the whole run is in the README.

**Time-outs on a slower machine.** The CI run of 27 December from commit 6bd5c98 ran on a machine that took 2.1 to 2.3 times as long for every deck: the decision bench's 111 decks, which hold no pump, 3523 CPU-s against 1679, offset_loop's 35766 CPU-s for 102 decks against 17229 for 104, and the comparator's configuration 3826 CPU-s against 1709. The sign-off took 8694 s. signoff starts eight commands at once, and each command's decks wait for the project's eight core slots, so a bench's time-out runs while its decks queue behind the others'. Two of offset_loop's ten mismatch samples (5 and 6) ran past their 60 minutes, and in the last wave, where grid, power, grid_sequence and steps start together, grid at slow_cold and fast_hot, the power bench's logic share and grid_sequence at every corner ran past their 30; one grid_sequence deck at typical had not been given a slot when its time ran out. grid_sequence, grid, steps and power were then given 60 minutes each (the next note has what stands now): grid_sequence's decks convert eleven times, five times a grid deck's length, and the others' decks queue behind them in the last wave. A signoff sim run of grid at slow_cold and at fast_hot beside grid_sequence's three corners (27 December, commit 02b3a11) ran out of the 30 minutes in the same way. The rest is the simulation_time row: on such a machine the whole sign-off needs about twice the time that it takes on the earlier one, and the slots serve whichever waiting deck polls first, so a late bench can wait behind decks that came after it.

**CI past its two hours (sign-off time, fourth round).** The CI run of commit 12709ee did not finish inside its two hours. On this machine the sign-off holds about 62000 CPU-s of decks without the grid in sequence and 71000 with it, and the eight slots were busy about 96 % of the run of 6bd5c98, so the time follows the CPU-s. Four ways to faster decks were tried on the first 400 ns of an offset-loop deck (level 3, typical, extracted cells, 27 December), none kept:
- chgtol 1e-13 ran the deck 42 % faster, but the whole bench at typical then read offsets of -3.3 to +4.5 mV and body sensitivities of -6.0 to +5.8 mV/mV against -0.97 to -1.44 mV and 0.25 to 0.28 mV/mV, residual 25.8 mV: the charge tolerance sets the time step here, and the figures follow it. 3e-14 and 5e-14 were about 20 and 35 % faster than the default and were not taken, so close to that edge.
- psp103 compiled from the kit's Verilog-A with this machine's OpenVAF, for a generic x86-64 target, gave the same waves to the last digit. Side by side with the kit's own binary, three runs each at once, it took 78 to 82 s against 67 to 81 s: no gain. An x86-64-v3 build, which moved the waves by about 1e-8 V, took 77 to 83 s. The first timings, taken one after another, had shown 15 to 22 %, which was the machine's own speed moving by about 30 % within an hour.
- A smooth clock source (a tanh of a sine, with no breakpoints) in place of the PULSE took 105 s against 99 s.
- KLU took 98 s against 99 to 100 s.
What was changed: the grid in sequence, 9200 CPU-s of a new bench, is a long run (`make grid-sequence`) and not a bench of the sign-off, every long command bench has 100 minutes and the decision bench 60, and the step rows come first among the project's rows, so that the steps bench no longer starts last. The CI run of 27 December from commit 3b3ea76 on a clean clone then took 129.4 minutes on the same machine (sign-off 7513 s): both configurations ended as they should and every row gave its figure, each figure that both runs gave being the same to the last digit, but the run is still over the two hours. Its command benches' decks took 52800 CPU-s, offset_loop 33037 of them (104 decks, about 3.4 CPU-s a clock cycle), grid 6856, decision 3139 and 3254, steps 3130, power 2366 and startup 1023, so the locked rows' benches alone fill about 110 minutes of the 8 cores. What is left is the simulation_time row.

**CI past its two hours (sign-off time, fifth round).** The run of 27 December from commit 3b3ea76 used the eight cores for nearly all of its 125 minutes of sign-off, plain decks included: 7.9 of 8 in every five minutes but the comparator's configuration at the start (6.0 and 7.2) and the last three minutes (2.2). On that machine the decks hold about 55500 CPU-s, 115 minutes of the cores, so even a perfect order of them leaves the whole run near two hours, and only fewer CPU-s can help. Tried on 27 December (offset-loop decks of the same commit's extracted cells, whole 1.65 us runs unless a length is given):
- Tolerances. Against reltol 1e-4, the bench's reltol 2e-4 already moves the offset after the last update by 0.04 mV (level 3, typical), 0.09 mV (level 0, typical) and 0.28 mV (level 0, fast_hot: +0.165 against -0.111 mV), and the body sensitivity by up to 0.05 mV/mV, so the bench's figures carry about that much of the solver. chgtol 3e-14 ran 23 to 27 % fewer iterations, but at fast_hot it moved both bodies' sum by 1.5 to 2.5 mV and the residual from 1.01 to 1.21 mV (the pump's packets sit on small nodes that chgtol sets), and two of sixteen decks at slow_cold stopped on "timestep too small". chgtol 2e-14 gave 20 % fewer iterations and a ripple of 1.02 LSB at level 0, typical, against 0.55. xtrtol 14 gave 16 to 22 % fewer, offsets within the spread above, but four of the first twenty decks at the three corners stopped on "timestep too small" and ran again at half the reltol, which takes back most of the gain. 5e-14 stopped the same way at level 3, typical. newtrunc gave the same figures to the last digit, and abstol 1e-11 with vntol 1e-5 3 % fewer iterations. None is kept.
- Where the time goes: a perf profile of the deck puts 61 % in psp103's evaluation and loading, 12 % in its libm calls and 21 % in ngspice itself, and d_cosim with Icarus under 0.2 %.
What was changed:
- Both configurations run at once. The comparator's ngspice runs take the project's core slots at low priority: a slot that no run of the converter's configuration waits for (benches/converter.py, core_slot), so they fill the slots that the converter's benches leave idle at their ends and in its fault runs, and its decision bench has 150 minutes for that wait. The first side-by-side run of 24 December (the note "Comparator configuration starved of cores") shared the slots equally with 30-minute time-outs, which the comparator's decision bench ran out of.
- The power bench converts the tone in two runs from reset, as the converter does at 2 MS/s, five conversions each, and measures conversions 1 to 4 of each over their own frames, where it made eight runs of two conversions; the eight measured conversions still sample 0 to 7 conversions after the zero crossing. That is 5.4 us of transient instead of 9.8. One run of nine conversions gave 249.226 uW against 249.241 (signoff sim, typical, 27 December) but held one core for 1132 CPU-s, long enough to end the sign-off, so the tone is split in two. The logic's share goes through the stock flow while the transients run.
- The grid bench runs the full-scale steps too. The step bench's two runs start from reset at the lowest and highest grid levels and hold them until m26 of conversion 1, after the scored code is out (m24) and after the grid's own measures, so up to the step they are those levels' grid decks, and the bench scores their second codes for the grid. Six grid decks of two conversions and two step decks of four replace eight and two. The step rows now read grid.step_code_error_lsb and grid.step_t_decide_ns.
The CI run of 27 December from commit 479e94a (`.ci/run` on a clean clone, empty HOME, nothing else running) then took 81.2 minutes in all and 4623 s of sign-off: comparator SIGNOFF PASS, forsac SIGNOFF OPEN, every figure as in the run of 3b3ea76 but power (249.230 against 249.241 uW). The cores were busy 7.8 to 8.5 of 8 in every five minutes up to the last three, the comparator's three settling decks ran at the start and its 108 case decks from minute 69, when the converter's decks no longer filled the slots, to minute 75, so its configuration ended during the converter's fault runs. The decks took 34142 CPU-s: offset_loop 23248 (104 decks), grid 5049 (24, steps included), decision 2156 and 2247 in the two configurations, power 788 (2) and startup 654 (3). The machine ran faster than in the run of 3b3ea76: the unchanged offset-loop decks took 224 CPU-s each against 318. At 318 the same run would need about 109 minutes of sign-off, so on the slower phase it is inside two hours by a few minutes only, an estimate and not a run.

The sign-off rehearsal of 25 December from commit abf21df (`.ci/run` on a clean clone, nothing else running) took 62 minutes for both configurations, 10 of them the comparator's, against 90 on 24 December:

| Bench | Configuration | Decks | Simulated us | CPU-s | CPU-s per simulated us |
|---|---|---|---|---|---|
| offset_loop | forsac | 104 | 172.1 | 17229 | 100 |
| grid | forsac | 24 | 28.8 | 3075 | 107 |
| steps | forsac | 6 | 13.2 | 1382 | 105 |
| decision | forsac | 111 | 28.0 | 1679 | 60 |
| decision | comparator | 111 | 28.0 | 1709 | 61 |
| power | forsac | 8 | 9.6 | 1053 | 110 |
| startup | forsac | 3 | 8.0 | 500 | 62 |

**Loop ripple comes from slips between dither patterns.** A scratch offset-loop deck at fast_hot, level 0 (extracted cells, TRIM 1), shows BP - BN alternating by +3.55 and -3.61 to -3.72 mV, so the pattern drifts by about 0.03 mV an update until one update repeats its direction and the dither moves a whole step (updates 51 and 52). A 16-update window that holds such a slip reads two steps peak to peak, 1.94 mV or 1.5 LSB, and with eight levels and thirteen instances one window nearly always does. The same deck at TRIM 0 dithers by 0.34 mV of BP - BN, 0.05 LSB, with an offset after the last update of -0.30 mV and a worst of -0.36 mV over the last 16 updates. The row therefore needs a step of about 0.55 mV or less at the input, which TRIM 0 gives and TRIM 1 (0.9 mV) does not. The trim island's own parasitics set TRIM 1 at about fifteen times TRIM 0, and TRIM 0 alone may not settle a sample with 5 mV of pair offset within 48 updates (0.34 mV of BP - BN an update against up to 20 mV needed), so the production trim needs codes between the two.

**Pump steps halved by larger body capacitors (loop stability, attempt 3, not kept).** Each body now holds 6.3 pF (65 um MIM) instead of 2.91 pF, with its step capacitor scaled to 1.04 pF so that the release still drops the bodies by 0.14 VDD, and every packet shrinks by the same 2.18. The raise paths alone then filled the bodies to only 0.86 V of 1.08 V in the 60 ns of CP_PRE at slow_cold, so each body got its own fill stack, two 6 um PMOS whose middle node is held at VSS outside CP_PRE. The pump bench (schematic) gives 0.022 to 0.028 mV at TRIM 0, 0.67 (slow_cold) to 0.84 mV (fast_hot) at TRIM 7 and a ratio of 1.06 to 1.09, with a droop of 0.029 to 0.042 steps. Scratch offset-loop decks at TRIM 1 on the extracted comparator then dither by 1.37 to 1.66 mV of BP - BN a step, and the peak-to-peak offset over the last 16 updates is 0.72 LSB at fast_hot level 0 (with one slip), 0.38 LSB at typical level 3 and 0.34 LSB at slow_cold level 3. The residual offset there is 0.80, 1.26 and 1.27 mV, now mostly the conversion offset (about -1.05 mV at typical and -1.09 mV at slow_cold, level 3). The pump's area grows by about 4700 um2. The same pump, however, turned one decision of the comparator configuration's bench at slow_cold (extracted cells, signoff sim, 25 December): case 33, VH at mid-supply with the gates 137 mV below VR, made no decision in its -1 mV evaluation (8.93 ns), which the old pump's run made in 4.54 ns. Kick capacitors of 1.80 um did not recover it. The bench lets the loop settle for 24 updates and takes the bodies from the last one, so it holds one state of the loop's dither. With the old pump that was the low state, -0.2 mV of BP - BN against a dither between about -0.2 and +3.1 mV, and with the new one the high state, 2.59 mV against 1.2 to 2.6 mV (a scratch copy of the settle deck run to 1 us). The case's -1 mV evaluation also reaches only +0.58 to +0.62 mV at the plates (decision_input). The old pump's pass therefore came from the favourable dither state, and the row is marginal at slow_cold in either pump. The larger bodies are not kept, so that decision_time holds as measured, and the decision bench's dependence on the dither state is listed in signoff/pending (the drawn pump below needs them, and met the same case at slow_cold but missed two at fast_hot).

**Gate level in the offset loop (attempts 2 and 3).** Scratch offset-loop decks at levels 0 and 7 with 12 updates on the extracted comparator read 5.56, 1.88 and 3.12 mV of gate error at slow_cold, typical and fast_hot, close to the sign-off's figures. Split at level 0, the reset has not settled at the release by +2.89, +0.19 and -1.57 mV (VR alone +2.47, +0.55 and -0.62 mV, still recovering from the bench's uic start with a time constant of 40 to 60 ns), the release itself moves the gates by only +0.14, +0.48 and -0.20 mV, the first evaluation lifts both by 2.2 to 2.8 mV because the preamp's TAIL floats in reset (0.36 V before it, 0.56 V after), and VH sits 0.9 to 3.8 mV below its source from the evaluation kicks through the plate switches. The small release figure is the sum of two large parts: XMRG's channel charge and XMRV's pull G down by 3.4 to 5.9 mV, and the tie then dumps Y, still at 0.72 to 0.84 V, onto G by +3.9 to +5.7 mV. How that balance moves with mismatch probably sets the 9.29 mV over the samples, which was not run. Two cures of the tie's dump were tried. With XMYU gated by TIE (extracted netlist edited) Y reached only 0.6 V at slow_cold and XMRG's charge landed on G at fast_hot: 4.85, 0.31 and 6.72 mV. A 2.6 um MIM from TIED that kicks Y to about 0.3 VDD before the tie, with a weak XMYU and XMRV opened last, was drawn and passed DRC and LVS, and read 3.20, 1.26 and 1.87 mV. From a settled start, however, its release moved the gates by -1.86, +0.66 and +1.78 mV against +0.04, +0.50 and -0.14 mV for the present cell, so its better figure came from how its new nodes started, not from less charge, and it was not kept. A quarter-area XMRG (0.3u/0.5u) halves its charge but leaves the tie's dump, because about 5 fF of Y's wiring dominates Y. The levers left are the preamp's tail in reset and a bench that releases the resets with VR settled from its operating point.

**Hold droop is the sampler's first.** Sizing runs of a scratch hold_droop deck at fast_hot (schematic cells, ideal gate levels, not cures) gave 18.4 mV for the present design, 4.5 to 5.1 mV with the plate switches' off gates 0.15 to 0.40 V beyond the rails, 8.1 mV with quarter-width plate switches, 3.3 mV with both, and 3.96 mV for the sampler alone without the shifters. The row's 0.12 mV therefore needs the sampler's own leakage cured before boosted narrow plate switches can help.

**Comparator noise, attempts 2 to 4, and the preamp's tail in reset (not kept).** Scratch decks on the extracted preamp (new devices without their wiring) tried to lengthen the fast corner's integration. NMOS gate capacitors on each ramp (4u x 2u, 5u x 3u, 6u x 4u) gave 0.315, 0.297 and 0.282 mV at fast_hot, but they load the ramps at every corner: with 5u x 3u the slow_cold window grew from 2.38 to 3.72 ns and the decision case with the gates at 0.46 V was not made, and smaller ramp MIMs that restore slow_cold's window left fast_hot at 0.326 to 0.333 mV. A tail current that falls at the fast corner was bounded with an ideal tail bias first (scratch only): 0.30, 0.50 and 0.65 V gave windows of 1.42, 2.22 and 3.82 ns and 0.339, 0.324 and 0.310 mV, because the pair's gm falls with its current, so even the ideal bias misses the row and no real one was built. With 10u x 3u gate capacitors, a 9.6 um tail and doubled stop devices the noise was 0.2995, 0.260 and 0.2295 mV, but the 0.46 V case took 7.04 ns at slow_cold. A MIM behind an NMOS diode on each ramp (8u diode, 16 um MIM), which loads the ramp only above the threshold, gave 0.298, 0.267 and 0.243 mV with a slow_cold window of 2.56 ns, yet the tdamp_pd detectors trip near the same threshold at slow_cold, and the 0.46 V case took 8.31 ns. For decision_input, a VSS clamp on TAIL in reset kept VH within 0.02 mV after the first evaluation but made the tail start from 0 V, so a +1 mV and even a +2.5 mV case came out the wrong way. A 0.15u/2u keeper that holds TAIL in reset (2.1 to 3.3 uA) cut VH's move after the first evaluation from about 4 mV to under 0.11 mV, but it moved the kick balance: drawn with 1.15 um kick capacitors (DRC and LVS clean, noise unchanged) the decision bench missed 13 decisions at typical and 22 at fast_hot, all +1 mV with the gates at 0.22 to 0.41 V. None of these is kept. The input error that remains has two parts. At mid-supply the first evaluation sees VH about 0.7 mV above the level read 21 ns earlier, because the plus plate still settles through the shifter's switches (-1.7 to -2.2 mV in five slow_cold cases). The second evaluation carries 0.15 to 0.3 mV from the bench's DAC model, whose 2 kOhm DC path bleeds away the 15 mV that the gates' kick puts on VDAC, while the converter's DAC top plate floats in a conversion, so part of that share is the bench's and not the comparator's.

**VR overloaded after a full-scale step (step_recovery).** The step bench's upward run at slow_cold read 1023 in its scored conversion (the downward run's 1008 was right: VH held at 1.0369 V, code 1008 is 1.036 V). The conversion after the step ends with both gates near 1.0 V, and their resets then push about 0.7 pC through VR between m24 and m27, not the 60 fC of an octant change. With 10 kOhm behind it VR rose from 0.324 to 0.450 V and was still 90 mV high at the release, the gates followed it 55 mV higher, and the next conversion ran them at 0.578 V, where the pair at slow_cold makes no decision and every bit reads 1. Scratch copies of the up deck at slow_cold gave 1008 with divider units of 2, 3 and 4 um (5, 3.3 and 2.5 kOhm at VR) and 1009 with wider gate reset switches, which were not kept because a wider XMRG leaks more below VSS and hold_settling at fast_hot has little margin. The divider's rhigh units are now 2 um wide, 24 kOhm in all and 5 kOhm at VR, which costs 30 uW more (60 uW at 1.2 V). The step bench then reads 1 LSB at every corner (signoff sim steps, 25 December, before the drawn pump), and the grid's fit error at slow_cold moved from 0.964 to 1.25 LSB (levels 0 and 6 one code lower). About 0.1 V of the gate level that remains after a full-scale step comes from the plates dragging the floating DAC top plate during the reset, and the first conversion after a downward step takes the gates to -0.34 to -0.41 V, below the -0.05 V budget; that conversion is the known first code after a large step.

**Drawn charge pump (not signed off yet).** A second drawing places every island in the top row with its devices side by side and its MIMs straight above, with the BN half the mirror image of the BP half, and joins the base islands, the lowering trim islands and the stacks' middle nodes by short Metal2 straps above their devices instead of channel tracks. With the 6.3 pF bodies it passes DRC and LVS (241 x 160 um). Extracted wiring is 1.2 fF on the lowering base island (0.1 fF estimated), 5.5 fF on the raise base island (0.2), 6.7 fF on the lowering trim island and 9 fF on the raise one, against 41 to 69 fF in the first drawing, and each body carries 42 to 47 fF. The kit's minimum devices also extract with 0.1 um2 junctions against 0.051 in the schematic. The pump bench on the extracted pump gives 0.079, 0.067 and 0.099 mV at TRIM 0 (typical, slow_cold, fast_hot), 1.23, 0.96 and 1.42 mV at TRIM 7, ratios of 1.15 to 1.21 and droop of 0.002 to 0.024 steps, and TRIM 1 about doubles against the schematic, 2.5 to 3.5 mV of BP - BN a step, 0.37 to 0.50 mV at the input. With the old 2.91 pF bodies the drawn TRIM 0 would be about 0.2 mV, so a drawn pump needs the larger bodies. A release riser that first ran beside BN's (13.1 fF to BN against 2.6 fF to BP) moved the bodies apart at each release, cut the first UP step at slow_cold to a third and took the ratio to 2.4 to 3.1, so every net that swings near the bodies must couple to BP and BN alike. With this pump extracted in the comparator configuration, the decision bench (signoff sim, 25 December) made every decision at typical (2.93 ns) and slow_cold (5.90 ns) but missed two at fast_hot, cases 29 and 30, the -1 mV evaluations with the gates 175 mV below VR, from bodies 6.7 mV apart after the settle. It is the same mechanism as case 33 above: the conversion offset grows positive with the gates far below VR, and the bench holds one state of a dither that the larger TRIM 1 step has widened. The drawing is therefore kept out of the main line until the conversion offset no longer depends on the gates' level, and the pump stays a schematic in the sign-off.

## Store after a full-scale step

**Estimate dragged by the gates' reset.** Timed decision by decision, the second conversion after a full-scale step up at slow_cold took 7.53 ns for a trial at +2.07 mV and decided DN for one at +1.03 mV (steps bench, extracted comparator cells). The first conversion after the step is wrong and ends with both gates near 1.0 V (near -0.35 V after a step down). In the old frame G_RST pulled them back to VR from m24 with the minus plate, and from m24 fall the plus plate as well, on the DAC's top plate, which floats and holds E. Each gate's reset charge went through its 400 fF coupling capacitor onto that plate and pulled the stored estimate down by about 0.15 V, so the second conversion ran its gates at 0.50 V where its input puts them near 0.36 V (VR is 0.324 V at 1.08 V), and the pair integrated slowly there. The reset was slow too. With VR on their source side, XMRG and XMRV pass 4 to 10 uA at slow_cold, so a 0.68 V swing took over 60 ns and held VR 0.09 V high while it lasted.

The store now starts at m23 fall, once the last decision is made. SAMPLE rises and the minus plate moves to VH together with G_RST, so both gates are reset while their plates sit on the tracked input, and the reset's charge comes from the source and VR. The plates join the DAC at m25 with E, G_RST lets go at m26 fall and the plates return to VH at m27, 17.9 ns before update 1, as in the plan's revised frame. XMPR, a 1/0.13 um PMOS from G to VR driven by RSTB, takes a gate from near VDD down to about |Vtp| in a few ns and leaves the last part to the NMOS pair. The plates' own charge, brought from the input to the DAC, now leaves the stored reference at about V_E + 0.27 (VIN - V_E), a fixed function of the input and E instead of one that depends on how far the gates had to move. After the step up at slow_cold the gates of the second conversion sit at about 0.42 V and every trial of 1 mV or more decides within 5.61 ns.

The attempts, each on the extracted cells with the steps bench's sequence (grid with its own), gave:

| Frame and reset | slow_cold | typical | fast_hot | grid fit error, typical, slow_cold, fast_hot |
|---|---|---|---|---|
| old frame | 8.93 ns | | 1.74 ns | 1.25, 1.25, 1.25 LSB (sign-off) |
| plates on the tracked input m24 to m25, then on VDAC to the release at m27 fall | 7.07 ns | | | |
| the same to m26 | 6.39 ns, gates at 0.47 V | | | |
| the same with XMPR | 5.05 ns | 2.64 ns | 8.93 ns, DN at -1.09 mV came out UP | 0.96, 1.68, 1.50 LSB |
| reset from m24 on the tracked input, plates on VDAC from m25, release at m26 fall, plates on VH at m27, XMPR | 8.93 ns, +1.01 mV came out DN, +2.03 mV in 6.45 ns | | 1.63 ns | 1.21 LSB at slow_cold |
| the same with the store from m23 fall | 5.58 ns | 8.93 ns | 8.93 ns | 0.96, 1.21, 0.83 LSB (CI run of commit e11870b on a clean clone) |
| the same with the first frame after reset starting at m23 (kept) | 5.61 ns | 8.93 ns, +1.02 mV came out DN | 8.93 ns, -1.07 mV came out UP | 0.96, 1.00, 1.50 LSB |

**Reference conversion after reset.** The CI run of commit e11870b missed step_recovery at fast_hot by 2 LSB. The upward run's reference, the second conversion from reset at 4 %, read 31, and the downward run's second conversion after the step read 33, as did later conversions at that level. The first frame after reset started at m24 with both plates on the DAC, so the gates were reset there and the first conversion's store differed from every later one. Reset now leaves the frame at m23 with the plus plate on VH, and the first frame runs the regular store of mid-scale and gives no EOC. The step bench then reads 1, 0 and 0 LSB at typical, slow_cold and fast_hot, and hold_settling 0.308, 0.394 and 0.589 mV (benches/steps.py with the sign-off's extracted netlist and corner headers, and `signoff sim` of the sampler bench, 26 December). The grid bench, run the same way, gives a fit error of 1.50 LSB at fast_hot, on its limit, with level 0 one code high, which is the dither described below.

Widening XMRG and XMRV to 1.2/1 and 2/0.5 um sped the reset about as much as XMPR, but hold_settling at fast_hot went from 0.32 to 0.63 mV (schematic cells), because XMRG leaks into a gate pushed below VSS after a step down. A PMOS pair from G to VSS, on only while its plate sits on VH, behaved like XMPR.

The wrong decisions that remain come at inputs just over 1 mV, with the gates within 0.11 V of VR, so they are the conversion offset with the TRIM 1 dither on top of it (residual_offset), not the stored level. They move from corner to corner with each change of the circuit, as the dither's phase does. The grid's fit error moves the same way: five conversions at each level at slow_cold read 0.96 and 2.25 LSB on alternate conversions with the old frame, and 0.71 and 1.68 LSB with plates on the tracked input to m26, so which phase the second conversion meets decides the row. Two smaller points came out of the review of this change. After a full-scale step the gates of the second conversion still leave their reset 50 to 60 mV above the level that their input gives at slow_cold, because the NMOS pair finishes the reset slowly, and the stored shift is no longer exactly one of eight values but follows the previous input by 0.27 of its distance from E, which the model must carry.

## Grid in sequence

**One dither phase a level.** The grid bench converts each level from reset, so it scores one phase of the loop's dither per level, and on commit 3fe23fb it read 0.964, 1.000 and 1.500 LSB at typical, slow_cold and fast_hot. benches/grid_sequence.py converts the levels one after another as the converter meets them in use: two runs from reset, levels 0, 7, 1, 6 and 2, 5, 3, 4, three conversions of the first level and then two of each, the second scored, with the source moved 250 ns before SAMPLE rises, in the hold of the previous level's scored conversion. On the same circuit it read 1.583, 1.202 and 1.583 LSB (`signoff sim signoff/forsac.toml grid_sequence`, extracted comparator cells, 26 December), level 7 at +1.58 LSB at typical and level 0 at +1.58 at fast_hot, and five conversions of one level differed by one code from one conversion to the next (32 33 31 32 33 at level 0, fast_hot).

Three things add up in those residuals. The TRIM 1 dither: a copy of the pump bench with each trim code in turn gave 0.35, 3.3, 4.6, 6.1, 7.3, 8.8, 10.2 and 11.7 mV of BP - BN for TRIM 0 to 7 at typical, so TRIM 1 is 1.9 mV of the trim island's fixed parasitics and one 1.4 mV unit, about 0.5 mV at the input, and the loop's three updates a frame leave alternate conversions half a step either side of its null. The conversion offset's change with the level, -0.5 to -0.9 mV at typical and -0.5 to -1.1 mV at fast_hot after the last update (offset_loop, CI run of commit 96e3518), which the fit turns into a residual of a few tenths of an LSB. And the sampler's hold leakage after the move (hold_droop): a scratch copy of the fast_hot run's first five conversions, with and without the move to level 7, put VH of the scored level 0 conversion 0.06, 0.21, 0.35 and 0.47 mV higher about 14, 18, 21 and 23.5 master cycles into that conversion with the move, about a third of an LSB on that code.

The lever of this change is the dither's size at the input, through the bodies' capacitance, which scales every packet alike. The trim island's parasitics can't be cut much at minimum devices and the smallest MIM, and a code map that made TRIM 1 a smaller packet would only rename the step. Each size below was run with grid_sequence at the three corners and the start-up bench (signoff sim, extracted comparator cells, 26 December); the step capacitors were scaled with the bodies so that the release still drops them by 0.14 VDD.

| Bodies | grid_sequence, typical, slow_cold, fast_hot | loop_startup, typical, slow_cold, fast_hot | Kept |
|---|---|---|---|
| 2.91 pF (44 um), before | 1.583, 1.202, 1.583 LSB | 1.79, 1.13, 1.09 mV (CI run of commit 96e3518) | |
| 3.46 pF (48 um) | 1.000, 0.964, 1.500 LSB | 1.20, 1.06, 1.29 mV | no: loop_startup 18 % worse at fast_hot |
| 4.06 pF (52 um) | 0.667, 0.893, 1.500 LSB | 1.42, 1.06, 1.24 mV | no: loop_startup 14 % worse at fast_hot |
| 4.71 pF (56 um) | 1.000, 0.893, 1.333 LSB | 1.46, 0.66, 1.01 mV | yes |

The 4.06 pF bodies went through a whole sign-off of both configurations in a scratch copy: every row that held still held, step_decision_time came within its limit (5.68 ns), residual_offset over the mismatch samples fell from 1.59 to 2.07 to 1.24 to 1.89 mV and loop_stability to 0.62, 0.80 and 1.09 LSB, but the start-up bench's figure at fast_hot rose from 1.09 to 1.24 mV, with a ripple of 1.03 LSB in its last 16 updates. offset_loop's level 4 at fast_hot shows what such a window holds: BP - BN alternating 6.1 and 3.5 mV, then, after one update that repeats its direction, 6.1 and 8.7 mV, a slip of the dither pattern that comes at any step size once the unequal up and down steps have drifted by one. A change that worsens a listed miss by more than a tenth at any corner is not kept, so neither 3.46 nor 4.06 pF was. With 4.71 pF the dither is about 2 mV of BP - BN a step, 0.33 mV at the input. The same signoff sim runs on the 4.71 pF bodies gave grid 0.667, 1.25 and 1.50 LSB, steps 1, 1 and 0 LSB with every decision within 5.70 ns (step_decision_time met), offset_loop 1.44, 1.56 and 1.01 mV with a ripple of 0.55, 0.64 and 0.56 LSB (loop_stability met), and the comparator configuration's sign-off passed with 5.92 ns at slow_cold; the pump bench gives 0.036 to 0.039 mV at TRIM 0 and 1.06 to 1.14 mV at TRIM 7, up over down within 1.13. With 60 ns of CP_PRE the pump bench starts the bodies 0.25 V below VDD at slow_cold; in the converter CP_PRE lasts for the reset and about 100 ns after it. The mismatch samples, noise, sampler, hold droop and power were first run on it by the CI run of commit 6bd5c98: residual_offset 1.41 to 1.78 mV over the eight samples that finished (1.59 to 2.07 over ten before) with loop_stability up to 0.97 LSB among them, and comparator_noise, hold_settling, hold_droop and the analog supply's power as before.

## Grid in sequence at both phases of the dither

**One phase a level is a sample, not a bound.** The grid in sequence read 1.333 LSB at fast_hot with three lead conversions, but one more conversion of the first level moves every scored code to the loop's other phase, and that run reads 1.833 LSB (scored codes 33 170 310 450 590 730 871 1010). In use noise decides which phase a conversion meets, so benches/grid_sequence.py now runs both orders with three and with four lead conversions and scores the worst fit error over every choice of one of each level's two codes: 1.917 LSB at fast_hot, level 0 at +1.92 LSB (`signoff sim signoff/forsac.toml grid_sequence --corner fast_hot` with the bench of commit 98f856b, extracted comparator cells, 28 December, on the circuit of commit e337c31). The project row grid_in_sequence holds that bound to the grid row's 1.5 LSB at every corner, and the grid bench runs those decks in the sign-off. Its four decks took 770 to 1070 CPU-s at fast_hot, one of them after a retry on "timestep too small". Run as a bench of its own, read only by a project row, its corner jobs started about an hour into the sign-off, after every bench of a locked row, and the fast_hot job later still (rehearsal of commit 98f856b, stopped at 75 minutes), so the grid bench now starts them first among its own decks and its short decks once they hold their core slots. When each level's two codes differ by one, the worst choice costs up to 0.83 LSB at an end level by itself (0.58 from its own code, 0.25 from the line's tilt when the far levels read high), so the systematic part of the bow must stay under about 0.65 LSB at every level.

**What lifts level 0 at fast_hot.** Scratch decks of the grid bench's level runs at fast_hot, with VH and VDAC saved, on the sign-off's extracted netlist:
- VH follows VDAC through the conversion. From the sampling instant to the last trial VH moved by -5.77, -4.91, -3.04, -0.93, +1.44, +4.24, +7.13 and +8.61 mV at levels 0 to 7, 1.0 to 1.7 % of VDAC's travel from the MSB trial to the code. The ratio's change from level to level leaves +0.88 LSB at level 0 after the line fit. A static deck (comparator held in reset, VDAC stepped by 0.3 V, VH held on the sampler) gave 1.1 to 1.3 %, 1.0 to 1.25 % without the preamp, and under 0.01 % with the schematic level shifters, so it is the drawn shifters' wiring: 3.45 fF from VH to PLATE in the minus shifter, whose plate sits on VDAC, and 2.84 fF from VDAC to PLATE in the plus shifter, whose plate sits on VH. The Metal1 and Metal3 columns of each plate switch run 0.3 um apart for about 11 um, beside the device strips.
- The plus plate's VH switch lifts VH at level 0. Its NMOS XMNH is on with the gate at VDD, and at fast_hot it passes 1.1 nA of gate current with the channel at 0.05 V (0.035 nA at 0.6 V). A hold deck at 0.05 V rose 2.4 mV/us with the plus shifter in place and did not rise without it, and with the wiring above moved to VSS the level 0 conversion still rose by 0.82 mV from the sampling instant to its last trial.
- The conversion offset after the last update differs by level: +0.17, +0.03, -0.17, -0.31, -0.41, -0.39, -0.27 and -0.27 mV at levels 0 to 7 (offset-loop bench at fast_hot, the same netlist), about 0.4 LSB more at level 0 than in the middle.
- The sampled VH is in line: its residuals from a line through the eight levels are under 0.2 LSB.

**Attempts at the bow**, each on a copy of the extracted netlist at fast_hot, with the new bench and the grid bench's level runs:

| Change | Grid in sequence: three lead conversions, four, worst choice | Grid from reset | Kept |
|---|---|---|---|
| none (commit e337c31) | 1.333, 1.833, 1.917 LSB | 1.500 LSB | |
| 1. the shifters' 6.3 fF from VH and VDAC to PLATE moved to VSS, as a perfect shield would | 1.250, 1.417, 1.833 LSB | 1.083 LSB | no, not met |
| 2. as 1, with the plate switches' NMOS (XMNH, XMND) halved to 2 um | 0.988, 1.667, 1.798 LSB | not run | no, not met |
| 3. the NMOS halved alone | 1.500, 1.833, 2.083 LSB | not run | no, worse |

None reaches the bound, so none was drawn and the shifters keep their drawing. The CI run of commit 0b6c320 then read 1.583, 0.964 and 1.917 LSB at typical, slow_cold and fast_hot, so the row misses at typical too; typical was not looked into. That run took 118.9 minutes in all, the twelve sequence decks 16153 of its 52221 CPU-s. Level 0 still read 37 or 38 against a line near 36 with the shield, and one code of dither at most levels makes up the rest. What is left: wiring that keeps VH and VDAC off the columns beside PLATE (both on upper-metal risers of their own), a plus plate switch whose NMOS does not sit a full VDD over VH in the hold, and the dither's size at the input, which the bodies' three sizes above already traded against loop_startup.

## Limits still open after the second cut, with their attempts

Each limit below stays in signoff/pending with its best figure (sign-off rehearsal of 25 December from commit 5af004a, extracted comparator cells, TRIM 1 fixed, unless named). The attempts are the notes above.

| Limit | Best figure | Attempts recorded | Lever left |
|---|---|---|---|
| residual_offset (0.6 mV) | 1.41 to 1.78 mV over the ten mismatch samples, 1.44 mV without, 1.56 mV at slow_cold and 1.01 mV at fast_hot (CI run of commit 3b3ea76) | 1. kick compensation sized for the first cut (1.15 to 1.55 um); 2. 1.85 um for the wide plate switches; 3. 1.50 and 1.70 um for the 400 fF shifter capacitors; 4. pump steps halved by 6.3 pF bodies (0.55 to 0.88 mV at fast_hot, not kept); 5. 4.71 pF bodies (kept, Grid in sequence) | a conversion offset that does not follow the gates' level, and the production trim's step |
| loop_startup (0.6 mV) | 1.46, 0.66 and 1.01 mV at typical, slow_cold and fast_hot (CI run of commit 3b3ea76) | as residual_offset (0.75 to 1.36 mV with the 6.3 pF bodies) | as residual_offset |
| loop_stability (1 LSB) | met: 0.55, 0.64 and 0.56 LSB with the 4.71 pF bodies, up to 0.97 over the ten mismatch samples (CI run of commit 3b3ea76) | 1. forced updates without a stray packet; 2. TRIM 0 (0.05 LSB at fast_hot level 0, scratch); 3. 6.3 pF bodies (0.72 LSB at fast_hot, not kept because of decision_dither); 4. 3.46 and 4.06 pF bodies (not kept, Grid in sequence); 5. 4.71 pF bodies (kept) | |
| comparator_noise (0.3 mV) | 0.352 mV at fast_hot | 1. shifter capacitors of 400 fF; 2. NMOS gate capacitors on the ramps; 3. ideal and real tail changes; 4. a MIM behind an NMOS diode on each ramp (all met fast_hot but slowed slow_cold past 7 ns) | an integration that lengthens at the fast corner only, without a threshold near the detectors' |
| hold_droop (0.12 mV, project row) | 17.8 mV at fast_hot | 1. sampling switch narrowed to 2 um; 2. T-switch with its VH-side gate kicked below VH; 3. T-switch with a late gate for the input side; sizing runs of the plate switches (4.5 mV at best, sampler alone 3.96) | the sampler's own leakage first, then boosted narrow plate switches |
| decision_input (0.1 mV, project row) | 0.459 to 1.194 mV | 1. a third pass that reads VH; 2. TAIL clamped to VSS in reset; 3. a keeper on TAIL (drawn, missed decisions) | plates settled before the first evaluation at mid-supply, and a DAC model whose top plate floats |
| loop_gate_level (5 mV, project row) | 9.29 mV over the samples (25 December); 2.84 mV at slow_cold with the 24 kOhm divider | 1. reset released in two steps; 2. XMYU gated by TIE; 3. a kick capacitor from TIED with XMRV opened last (drawn, not kept) | the preamp's tail in reset, and VR settled from its operating point in the bench |
| grid row in sequence, grid_in_sequence (1.5 LSB, project row) | 1.917 LSB at fast_hot, 1.583 at typical, 0.964 at slow_cold (CI run of 28 December from commit 0b6c320) | 1. to 3. the bodies' size (Grid in sequence); 4. the shifters' wiring to VH and VDAC moved to VSS; 5. with the plate switches' NMOS halved; 6. the NMOS halved alone (Grid in sequence at both phases of the dither) | shifter wiring apart from PLATE, a plate switch without the NMOS gate current, the dither's size |
| simulation_time (45 minutes) | see README | 1. 0.5 ns step cap; 2. decision cases as separate decks; 3. reltol 2e-4 in offset_loop; 4. core slots shared by count; 5. comparator configuration first; 6. step cap on the plain decks; 7. reltol 2e-4 in the converter decks; 8. trtol 10 and 14, abstol, vntol and the trapezoidal method on the offset-loop deck (not kept) | none on this circuit: offset_loop alone is about 43 minutes of the 8 cores |
| step_recovery (1.5 LSB, project row) | 1, 0 and 0 LSB at typical, slow_cold and fast_hot (steps bench on the extracted cells, 26 December) | 1. divider units of 2 um (kept), 3 and 4 um; 2. wider gate reset switches (not kept); 3. the first frame after reset starting at m23 (kept) | |
| step_decision_time (7 ns, project row) | met: 2.71, 5.70 and 1.58 ns with the 4.71 pF bodies (CI run of commit 3b3ea76); 8.93 ns at typical and fast_hot before, each from one decision just over 1 mV that came out wrong | 1. plates on the tracked input during the reset, to m25 and m26; 2. XMPR added; 3. the plan's revised release and plate timing, then the store from m23 fall (kept). See Store after a full-scale step | a conversion offset under 1 mV at every gate level, the residual_offset row's lever |

## Logic

**Logic over its power budget.** The first synthesis of forsac_ctrl (Yosys onto the kit's cells, typical Liberty) had 53 flops, and with the sine's own frame activity its power came to 104.4 uW against the 90 uW that the budget gives logic and clock (the power bench's logic share, run by hand on the earlier RTL). Nearly all of it is the flops' clock energy at 56 MHz, so the fix was fewer flops. The SAR register, the estimate register and the DAC register were three 10-bit registers, but the SAR code is never read between DOUT's load at m24 and the MSB trial at m2, so the SAR register now carries the estimate from m25 and the cleared bottoms from m1 as well. A first-frame flop gives the mid-scale estimate after reset. The old and new RTL ran side by side in Icarus with random resets, DEC and OC_EN (400,137 compared outputs at both clock edges, no mismatch) before the old one was dropped. That left 42 flops (43 with the OC_EN register of the note below), and 88.2 uW for the logic on the synthesised netlist with the typical Liberty and no clock tree.

**Clock tree left out of the logic's power.** The first power bench took the logic's share from the synthesised netlist and read 88.2 uW, but that netlist has no clock tree, no port or hold buffers and no wires. The same tone on the routed block from the stock flow, simulated with its SDF delays and its extracted wires, read 146.4 uW, of which the clock tree took 45 uW (nine buf_4 cells for 43 flops). The power bench now runs the flow itself and takes the share from the routed block, and the flow builds the tree from sg13g2_buf_1, which brings the share to 131.75 uW with both slacks still positive (scratch runs of the bench's own steps, 25 December). This is still above the 90 uW that the budget gives logic and clock, but the total power row holds.

**Flop power counted twice.** OpenSTA read 3.0 uW for one sg13g2_dfrbpq_1 clocked at 56 MHz with D at 0, where its Liberty's state-dependent clock arcs give 1.21 uW. The kit's Liberty has a default internal_power group without a `when` beside the state-dependent ones of the same pin and related pin, and OpenSTA adds the default to them instead of using it only for the uncovered states. The power bench now reads a run-time copy of the Liberty without those default groups (91 of them in the typical file), and a one-flop known answer in the tests holds it.

**OC_EN without time at its flop.** The first flow run missed setup by 0.163 ns at the slow corner and 0.120 ns at the fast one, on the path from OC_EN to the falling-edge flop of CP_EN. The constraints give the SoC half a period after the rising edge for OC_EN, and the RTL sampled it on the very next falling edge, so the block had no time left. OC_EN is now registered on the rising edge first. It is a static test enable, so one more cycle of latency does no harm, and the slacks became 1.539 ns (slow) and 2.326 ns (fast).

**Logic bench clock drifting.** The bench's first run reported nearly every edge up to 25 ps away from the clock edge it belonged to, growing through the run. The half period of 8.9285 ns was rounded to 8.929 ns by the bench's 1 ps time precision, so the clock ran slow against the frame positions the bench computed. The benches now use a precision of 100 fs.

## Layout

**PCells dropped in parallel runs.** KLayout runs started side by side silently left some PCell files unwritten. PCells are now made one at a time and cached under build/layout.

**PCell texts acting as labels.** The PCells carry texts ('sub!', 'well', device names) that the extraction reads as net names, and KLayout adds a context cell unless told not to. The script drops both.

**Via2 caps across a track (M2.b).** Via end caps pointed across a 0.22 um track. Each metal now has its end caps along its own wire.

**Metal2 and Metal1 area (M2.d, M1.d).** Short single-pin tracks, the Metal2 between stacked vias and the via on XMYT's 0.16 um gate strip were too small. Tracks are at least 0.8 um long with 0.4 um pads, and the narrow strip gets a 0.3 um Metal1 pad.

**nBuLay slivers in the pair wells (NBL.a).** The deck grows nBuLay under any well wider than 3 um and merges it with the tap's own, and a 1 x 1 um tap in the 3 um pair well left slivers under 1 um. Each tap is now as tall as the fingers.

**Off-grid shapes.** Averaged centres gave off-grid wires and 0.189 um vias (V2.a to TV1.a). Everything is snapped to the 5 nm grid.

**Hold tab step on TopMetal1 (TM1.a).** With the 56 um hold capacitors the drawn pump gave two markers of TM1.a in the kit's DRC (a scratch DRC run of the pump, which the sign-off does not check): the kit's PCell draws its TopMetal1 0.05 um outside a 44 um MIM but 0.28 um inside a 56 um one, so the BN hold's top-plate tab, placed from the MIM's edge, stood 0.37 um past the PCell's top plate on its outer side, and the tab's lower corner and the plate's upper edge came 1.46 um apart across the step. The tab now lies flush with the PCell's top plate on that side, and the same DRC run passes; the other cells' drawings are unchanged.

**Small MIMs.** Below about 1.64 um the cmim PCell draws TopMetal1 narrower than TM1.a, and on a minimum MIM the bottom-plate Metal5 came 0.11 um from the top plate's via pad (M5.b). A 1.64 um TopMetal1 tab covers the PCell's own, and the bottom-plate strip overhangs the plate.

**Riser short in charge_pump.** A Metal3 riser below the routing channel hit a track that runs down to its own row and shorted BP to notrim. Risers now go beside the rows or in empty gaps.

**pSD.b.** An unmirrored PMOS next to a mirrored one left the implants 0.09 um apart. 0.5 um more space fixes it.

**Unbalanced preamp coupling.** The first drawing coupled GP to TAIL with 5.5 fF against 2.1 fF for GN. The pair now sits in the middle with each side's circuits mirrored about it and VSS shields outside GP and GN, which leaves 2.72 and 2.59 fF. Each gate still sees 2.7 fF to TAIL, a large part of the evaluation kick (see the F2 note above).

**Unbalanced arbiter loads in tdamp_pd.** NP carried 17.0 fF against 14.0 for NN. The minus chain is now a mirror of the plus chain with alternating tracks, 17.07 and 17.92 fF.

**Gate node coupled to the release timing.** The first level-shifter drawing coupled G to TIED (1.71 fF) and TIE (1.27 fF), which switch right after each gate-reset release, and the stored gate level moved by 9 to 13 mV against 4 to 7 mV in the schematic (one shifter, G_RST falling in 100 ps). G now rises on Metal3 beside the PLATE riser with no channel track, and every coupling from G to a switching net is under 0.02 fF (G to Y 0.39 fF). The release shift is then -2.9 mV at typical, +0.03 mV at slow_cold and -5.4 mV at fast_hot. Shields on both sides of G cut the coupling too but added capacitance to Y, which dumps onto G at the tie, so distance was used instead.

**A swapped pair finger is not an LVS error.** The pair's fingers are grouped by body net with a well each, so a finger swapped to the other side moves into the other well with correct connections. The planted layout fault therefore ties a dummy's drain to the pair's output, which LVS catches.

**Offset against the gate level (review F8).** make offset-gate of 24 December (schematic cells, typical, ten mismatch draws, bodies fixed at 1.00 V) gives the pair's offset over VR plus or minus 0.15 V with a slope of mean -0.37, sigma 0.35 and worst -0.97 mV per 100 mV of common gate level (long runs, "Offset against the gate level"). The model will use -0.37 plus or minus 0.35 mV per 100 mV, drawn per mismatch sample, and the worst draw, -0.97 mV per 100 mV, as the case it scores. At the worst draw that is about 1.2 LSB over the gate swing of one octant. The pair keeps its 16 um size until the model shows whether the SNDR row holds.

**Crossings at the wrong supply.** The first crossings run (24 December) swapped the corner lines at the head of signoff's decks but kept the `.param vdd` that signoff writes again after the control block. ngspice takes the last definition, so the sampler, pump and noise decks of the two 1.08 V crossings ran at 1.32 V (the noise at "fast and hot, 1.08 V" came out equal to fast_hot's to four digits, which showed it). The runner now sets every supply parameter of the deck, and a test checks the swapped text; the decision bench, which takes its supply from the header, was not affected.

**Comparator configuration starved of cores.** The first rehearsal with the shared core slots (24 December, stopped after 41 minutes) ran both configurations side by side, as before. offset_loop's decks each hold a slot for several minutes, so a slot came free about once a minute and the comparator configuration's 216 short decision decks waited behind them: its decision bench gave no value after its 30 minutes at typical. .ci/run then ran the comparator's configuration first and the converter's after it; since the fifth round of sign-off time both run at once, the comparator's runs at low priority.
