# Forsac

Forsac is a 10-bit, 2 MS/s separated-block SAR ADC hard macro on IHP SG13G2 for IoT sensor nodes. The input is sampled on its own 0.5 pF hold capacitor, apart from the DAC, so a sensor readout with 10 kOhm output impedance drives it directly, rail to rail, from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The rows hold for a 10 kOhm source with no added capacitance at VIN. With 1 pF there (a pad with ESD, or the sensor's own capacitance) the hold row fails. The DAC's bottom plates swing between VSS and VDD, so every code is a fraction of the supply and the converter is ratiometric.

Because the hold node and the DAC meet only at the comparator, the comparator's common mode follows the input. Two capacitive level shifters put the PMOS input pair near the same gate voltage at every input level, using the estimate E = 128 x DOUT[9:7] + 64 of the previous conversion. A time-domain loop then cancels the remaining offset by tuning the pair's n-well bodies through a charge pump, with three updates in every sampling window.

This is the second cut. Every block is on transistors. The comparator's leaf cells tdamp_pd, vr_divider, preamp and level_shifter are drawn by layout/comparator.py from the kit's PCells, pass DRC and LVS, and every bench simulates their extracted netlists; the comparator's own configuration signs off with its decision bench met at every corner. charge_pump is drawn, but the drawing fails: its island wiring makes each body step several times the schematic's, and the converter with it fails the grid row at every corner, so the sign-off keeps the pump's schematic. The other blocks are schematics with estimated wire loads and junction areas. forsac_ctrl is finished as synthesisable logic with its own bench, reset test and stock flow. The model and the trim come next. What is not met or not built is listed in signoff/pending.

## Block diagram

```
            10 kOhm         sampler
  VIN ----/\/\/---+---[bootstrapped NMOS]---+--- VH (387 fF + plus shifter's series load)
                                            |
                                   [level shifter +]--GP--+
                                            |             |  [preamp]--[tdamp_pd]--DEC--> logic
  D[9:0] -->[dac_driver x n]--[cdac, 1025 units]--VDAC    |    ^ BP BN        | UP DN
                              |      [level shifter -]--GN+    +--[charge_pump]<+
                              |             |     VR (vr_divider)      ^ TRIM[2:0]
  CLK (56 MHz), RST_N --> [forsac_ctrl] --> [logic_buffer]s, [clock_gate] --> CMP_CLK
                                       --> DOUT[9:0], EOC
```

## Results

The figures come from the CI run of 28 December from commit 0b6c320 (`.ci/run` on a clean clone with an empty HOME on 8 cores, both configurations at once, TRIM held at 1 because the trim procedure is not built) unless a row names another run. In both configurations the comparator's four drawn cells (tdamp_pd, vr_divider, preamp, level_shifter) are simulated as extracted, and the other cells as schematics. That run ended as it should: SIGNOFF PASS for the comparator's configuration and SIGNOFF OPEN for the converter's, every row giving its figure. It took 118.9 minutes in all (signoff/pending, simulation_time).

Comparator, decision bench (limit 7 ns, 1 mV differential, every grid level, octant edge and 191 LSB move):

| Run | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|
| extracted, comparator configuration (CI run) | 2.88 ns | 5.92 ns | 1.75 ns | yes |
| extracted, forsac configuration (CI run) | 2.88 ns | 5.92 ns | 1.75 ns | yes |
| schematic, `make decision-schematic` of 25 December, commit 5af004a (10 kOhm divider) | 2.00 ns | 4.20 ns | 1.18 ns | yes |

Gate level error (project row, 5 mV) 1.57, 3.42 and 0.20 mV, and input error (project row, 0.1 mV) 0.45, 1.20 and 0.58 mV at typical, slow_cold and fast_hot (CI run). The comparator configuration also passes DRC, LVS and extraction of the four cells and catches its planted layout fault. The decision bench starts every case from one state of the loop's dither, and with other pumps the other state missed -1 mV decisions with the gates far below VR, so the row is marginal at slow_cold and fast_hot (signoff/pending, decision_dither).

Comparator noise, estimate from .noise (limit 0.3 mV): extracted preamp and shifter 0.296, 0.252 and 0.356 mV at typical, slow_cold and fast_hot (CI run); schematic 0.310, 0.247 and 0.369 mV (`signoff sim signoff/forsac.toml noise --corner CORNER --schematic`, 25 December, commit 5af004a). The extracted estimate misses at fast_hot, the schematic one at typical and fast_hot.

Converter (forsac configuration, CI run):

| Row | Limit | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| function_typical, grid_linearity (fit error, each level from reset) | 1.5 LSB | 0.667 | 1.250 | 1.500 | yes |
| grid_in_sequence (project row: the grid row with the levels in sequence, worst choice of the dither's two phases) | 1.5 LSB | 1.583 | 0.964 | 1.917 | no |
| step_recovery (project row, the grid bench's step runs) | 1.5 LSB | 1 | 1 | 0 | yes |
| step_decision_time (project row, the grid bench's step runs) | 7 ns | 2.71 | 5.70 | 1.58 | yes |
| hold_settling | 0.6 mV | 0.307 | 0.394 | 0.588 | yes |
| residual_offset (ten mismatch samples at typical) | 0.6 mV | 1.41 to 1.78 (1.44 without mismatch) | 1.56 | 1.01 | no |
| loop_stability (ripple) | 1 LSB | 0.547 (up to 0.967 over the ten samples) | 0.642 | 0.562 | yes |
| loop_startup | 0.6 mV | 1.46 | 0.66 | 1.01 | no |
| loop_gate_level (project row) | 5 mV | 1.14 | 4.62 | 2.98 | yes |
| hold_droop (project row) | 0.12 mV | 1.03 | 0.80 | 17.9 | no |
| pump TRIM 0 and TRIM 7 steps, up over down, droop (project rows) | 0.1 mV, 0.6 mV, 2, 0.1 step | 0.036 and 1.06 mV, 1.10, 0.041 | 0.039 and 1.09 mV, 1.13, 0.018 | 0.038 and 1.14 mV, 1.09, 0.031 | yes |
| power, analog supply and input source only | | 103.4 | | | |

The pump's bodies are 4.71 pF (2.91 pF until commit ecea8df), so each pump step is about 0.64 times what it was, 2 mV of BP - BN at TRIM 1, 0.33 mV at the input. The grid in sequence (benches/grid_sequence.py, run by the grid bench in the sign-off) converts the grid levels one after another, 0, 7, 1, 6 and 2, 5, 3, 4, each twice after the first level's lead conversions, with the source moved in the previous conversion's hold. Each order runs with three and with four lead conversions, so every scored code meets both phases of the loop's dither, and the row scores the worst fit error over every choice of one of each level's two codes, because in use noise decides which phase a conversion meets. It reads 1.583, 0.964 and 1.917 LSB at typical, slow_cold and fast_hot against the grid row's 1.5 LSB, so the grid row is not met at typical and fast_hot when the levels follow one another: at fast_hot level 0 reads one or two codes above the line through the others, and one code of dither at most levels does the rest (signoff/pending, grid_in_sequence; design notes, Grid in sequence at both phases of the dither). VH follows VDAC through about 6.3 fF of the drawn shifters' wiring during a conversion, by a share that changes with the level, and the on NMOS of the plus plate's switch passes 1.1 nA of gate current into VH at level 0. Three attempts on those causes are recorded and none met the row. The comparator decides within 6 ns at every corner. The grid from reset and the step bench meet their rows at every corner, the grid from reset at fast_hot exactly on its limit (1.50 LSB). In the second conversion after a full-scale step every trial of 1 mV or more decides within 5.70 ns; with the 2.91 pF bodies one trial just over 1 mV at typical and one at fast_hot came out the wrong way. The VR divider is now 24 kOhm (5 kOhm at VR): after a full-scale step the gate resets push about 0.7 pC through VR, and with 10 kOhm it was still 90 mV high at slow_cold when the next conversion began, which read 1023. It costs 30 uW, most of the rise in analog power from 68.9 uW. What remains is the conversion offset that the loop can't see (about -0.5 to -1.7 mV after its last update) with the TRIM 1 dither on top of it, which can still move a grid code by one from one conversion to the next, the grid in sequence at typical and fast_hot, the comparator's noise at fast_hot and the hold droop at fast_hot. The model rows are not built. signoff/pending lists every open item with its reason and attempts, and CI prints it.

### Logic and total power

forsac_ctrl is checked in Icarus around a behavioural stand-in of the analog top, on the RTL and on the netlist that Yosys maps onto the kit's cells. The stand-in samples VIN when SAMPLE falls, floats the DAC's top plate from the release of DAC_RST, lets each level shifter keep the charge it held when G_RST let go, and decides with an offset that its own pump model corrects while CP_EN is high. The bench converts the grid, every code's centre up and down, both sides of each octant edge, full-scale steps both ways, the rails and 300 random inputs (2443 conversions). It checks every code, the estimate on the DAC when the gates are released, each control's edges against one table of the frame (master cycle and clock edge), and that the pump moves three times a frame with OC_EN high and never with it low. The reset test asserts RST_N at power-up and 42 more times at points spread over the frame, and looks for unknown outputs every quarter cycle and just after each clock edge.

| Row | Limit | Figure | Run | Met |
|---|---|---|---|---|
| logic_bench, failed checks | 0 | 0 on the RTL and 0 on the netlist | CI run from 479e94a | yes |
| logic_reset, unknown looks after reset | 0 | 0 on the RTL and 0 on the netlist | CI run from 479e94a | yes |
| flow_routing, routing violations | 0 | 0 DRC errors after detailed routing, 0 antenna nets | CI run from 479e94a | yes |
| flow_setup, worst setup slack at slow and fast, 5 % derate | 0 ns | 1.108 ns (slow 1.108, fast 2.152) | CI run from 479e94a | yes |
| flow_hold, worst hold slack at slow and fast, 5 % derate | 0 ns | 0.100 ns (slow 0.369, fast 0.100) | CI run from 479e94a | yes |

The flow bench runs the kit's stock OpenROAD flow on forsac_ctrl (140 um square die, clock tree of sg13g2_buf_1) and times the routed block with its extracted wires in OpenSTA, once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), under the constraints' 5 % derate. The flow itself takes about 80 s on 4 cores.

The power bench's transistor runs convert the 48.8 kHz tone from reset, two runs of five conversions each, and average the analog supply's and the input source's energy over conversions 1 to 4 of each, eight conversions one after another on the tone. It adds the logic's share to them. It runs the same flow, simulates the routed netlist with its SDF delays at typical through 100 conversions of the 48.8 kHz tone in the logic bench (which must pass, with every output settled within 3 ns of its edge), and reads the logic's power from OpenSTA with the typical Liberty, the extracted wires and that activity. At typical (extracted comparator cells, CI run from 479e94a):

| Share | Power |
|---|---|
| analog supply | 103.19 uW |
| input source | 0.22 uW |
| logic: 43 flops 73.7 uW, clock tree 33.5 uW, gates, port and hold buffers 38.7 uW | 145.82 uW |
| total, power row (limit 260 uW) | 249.23 uW, met |

The logic takes more than the 90 uW that the budget gives it, mostly the flops' clock energy at 56 MHz and the tree that drives them, so the margin of the power row is 11 uW. The logic's share moves by several uW with each change of the RTL, as the flow places and routes it afresh (131.75 uW in the rehearsal from commit ff005b8, 135.83 uW in the CI run from commit e11870b).

The octant-edge run (`make octant-edges`, schematic at typical, 24 December, an earlier comparator) takes its inputs from the measured transfer. It straddles all seven edges, and every step is 8 or 9 codes (doc/long_runs.md). The corner crossings (`make crossings`, 25 December) are in doc/long_runs.md too.

### Offset and gain error of the converter

The first pass of the octant-edge run (24 December, 200 fF shifter capacitors) gives code = -7.1 + 1.017 x input (LSB of the supply), and the grid at typical in the sign-off gives about -8 LSB and +2.5 %. Two causes fit these figures; neither has been separated out by its own run. The offset is the sampler's pedestal: the decision bench reads the held VH 9 to 16 mV below its source, which is 8 to 14 LSB. The gain error is the load on the DAC's top plate. The minus level shifter's series capacitors (about 48 fF then, about 100 fF with the 400 and 137 fF capacitors of this cut) and 30 fF of wiring sit on 2.2 pF, which attenuated every DAC step by about 3.5 % then and about 6 % now; the present grid's gain has not been fitted for this text. The code must then rise by as much to balance VH. The pedestal's change across the range and the plus shifter's share of VH move the figure down from that estimate. The model issue will take both from the transistor runs.

## Set-up and use

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, Yosys, OpenROAD with OpenSTA (`sta`), OpenROAD-flow-scripts under $FLOW_HOME, KLayout, Magic, netgen, Python 3 and the IHP SG13G2 kit under $PDK_ROOT. signoff is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the pending list. The Makefile installs the Python packages it uses (pytest, gdstk and klayout) from PyPI.

Two commands do all the set-up:

```
make grid     # main job: the eight grid inputs converted at typical on transistors, codes printed
make test     # the project's own tests
```

`make signoff` runs the whole sign-off of both configurations at once, as `.ci/run` does, and `.ci/run` is what CI runs. `make logic` runs the logic bench and reset test in build/logic, and `make flow` takes forsac_ctrl through the stock flow in build/flow. `make layout` draws the comparator's cells into build/gds and checks LU.b and the wide-line spacing rules on them with the project's own script. The long runs that CI can't hold are make targets whose results are kept in doc/long_runs.md: `make octant-edges`, `make loop-2000`, `make gate-hold`, `make decision-schematic`, `make offset-gate` and `make crossings`. `make tables` makes the gm/ID and delay tables of sg13_lv_nmos and sg13_lv_pmos that the cells were sized from (into build/sizing).

The sign-off of both configurations took 115.6 minutes (6936 s) in the CI run of 28 December from commit 0b6c320, and the whole `.ci/run` 118.9 minutes, against the 45 minutes aimed at and the 120 that a landing allows, so the margin is about one minute on this machine. The decks took 52221 CPU-s, of which the grid in sequence's twelve took 16153 and offset_loop's 104 took 22554; the eight cores were busy for nearly all of it, so only fewer CPU-s can shorten it (signoff/pending, simulation_time). The two configurations run at once, the comparator's ngspice runs taking the core slots at low priority, the grid bench runs the full-scale steps and the grid in sequence, and the power bench converts its tone in two runs (design notes, fifth round of sign-off time). The machine's speed moves a lot: the CI run from commit 479e94a took 81.2 minutes before the grid in sequence was added, and the one from commit 3b3ea76 on the same machine earlier that day 129.4 minutes. Every long bench has 100 minutes and the comparator's decision bench 150. In the rehearsal from commit ff005b8 the flow bench took 117 s (80 s on its own with 4 cores), the power bench runs the same flow once more for the logic's share, and the logic bench takes about 20 s. The offset-loop bench alone is 104 decks, 23248 CPU-s in the run of 479e94a, about 48 minutes of the 8 cores; the profile is in the design notes.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; cdac.spice is made by gen_cdac.py |
| layout/ | the gdstk script that draws the comparator's cells from the kit's PCells, and the project's own rule check |
| rtl/forsac_ctrl.sv | conversion control, with its timing constraints in forsac_ctrl.sdc; forsac_cosim.sv is its d_cosim shell |
| benches/ | ngspice decks and the command benches with their measurements |
| benches/logic/ | the logic bench, the reset test and the analog stand-in they run against |
| sizing/ | the gm/ID and delay sweeps |
| signoff/ | the two configurations (forsac, the whole converter, and comparator, the drawn cells), the locked limits and the pending list |
| tests/ | tests of the measurements, the logic bench's checks, the flow's report readers and the layout rule check; tests/faults holds the planted faults |
| doc/ | design notes, the design review table, the long runs and a picture of the drawn cells |

## Ports

The macro pins are VDD, VSS, VIN, CLK, RST_N, TRIM[2:0], OC_EN, DOUT[9:0] and EOC. The analog top and the logic differ from the plan's block table in three ways.

| Block | Ports | Change and reason |
|---|---|---|
| forsac_ctrl | clk rst_n dec oc_en, sample dac[9:0] dac_rst selp_h seln_h g_rst oc_win eval cp_en cp_pre dout[9:0] eoc | TRIM[2:0] goes from the pins to the analog top's buffers directly. The logic never reads it, and Icarus under d_cosim stalls on an output vector wider than 32 bits. |
| logic_buffer | A Y VDD VSS | New leaf cell: the two-inverter buffer on every logic input of the analog top and on DEC. |
| clock_gate | CLK OC_WIN EVAL CMP_CLK VDD VSS | New leaf cell: forms CMP_CLK glitch-free, with the window latched while CLK is low. |

The other blocks keep the plan's ports: sampler (VIN VH SAMPLE VDD VSS), cdac (D9..D0 DAC_RST VDAC VDD VSS), dac_driver (IN OUT VDD VSS), level_shifter (VH VDAC SEL_H G_RST VR G VDD VSS), vr_divider (VR VDD VSS), preamp (GP GN BP BN CLK OUTP OUTN VDD VSS), tdamp_pd (OUTP OUTN CLK DEC UP DN VDD VSS), charge_pump (UP DN CP_EN CP_PRE TRIM2 TRIM1 TRIM0 BP BN VDD VSS), comparator and forsac_analog.

## Conversion frame

A conversion takes 28 cycles of the 56 MHz master clock. Each control changes on the edge that the table gives (r for the rising edge of CLK, f for the falling one).

| Master cycle | Edge | Action |
|---|---|---|
| m0 to m2 | r | Loop updates 1 to 3, each evaluating in the high phase, with both plates on VH since m27. |
| m0 | f | DAC bottom plates all low. |
| m1 | r, f | DAC_RST on, then off. |
| m2 | r | MSB trial code. |
| m3 | r | The minus plate moves to VDAC. VH settles for 26.8 ns with no comparator activity. |
| m4 | r | SAMPLE falls: the sampling instant. |
| m5 to m23 | r | Ten decisions, MSB first, evaluating in the high phases of m5, m7 to m23. Each trial code is applied on the rising edge before its evaluation. |
| m23 | f | SAMPLE rises, the minus plate moves to VH and G_RST turns on. |
| m24 | r | DOUT and EOC update. |
| m25 | r | The DAC takes E, and both plates move to VDAC. |
| m26 | f | G_RST off, with both plates on VDAC holding E. |
| m27 | r | Both plates move to VH, 17.9 ns before update 1. |

A conversion whose input moved by more than 191 LSB since the previous conversion is not guaranteed. After a full-scale step the first code is wrong and the next conversion at the same input is right.

The store of the estimate starts as soon as the last decision is made. The gates are reset while both plates sit on the input that the sampler now tracks, so the reset's charge comes from the source and VR. After a full-scale step that charge reaches 0.7 pC, and taken through plates on the DAC, whose top plate floats, it would move the stored estimate by up to 0.2 V. The plates join the DAC for the last 26.8 ns of the reset, and the plate charge that they bring there leaves the stored reference at about V_E + 0.27 (VIN - V_E), a little nearer the input than E itself.

forsac_ctrl makes each control that rises on one edge and falls on the other from a rising-edge flop and a falling-edge flop, so the outputs can't glitch. DEC is sampled on the rising edge that follows each evaluation. The SAR register drives the DAC too. It is not read between DOUT's load at m24 and the MSB trial at m2, so it carries the estimate from m25 and the cleared bottom plates from m1, which saves two 10-bit registers and their clock power. After reset the estimate is mid-scale and the bodies are precharged. The first frame starts at m23, so it stores mid-scale exactly as every later frame stores its estimate, and it gives no EOC.
