# Long runs

These runs are too long for CI. Each is a make target, and its last result is kept here, failures too. All hold TRIM at 1, and each names the design it ran and whether its cells were schematics or extracted.

## Octant edges (`make octant-edges`)

A first pass converts each edge's nominal input twice from reset and fits a line to the second codes. The second pass converts the inputs that the fit puts 4 codes below and above each octant edge, twice from reset. The first conversion stores the estimate E that the second one uses, so an edge counts only when the two first codes store the estimates of the octants either side of it, and across it the second code must step by 8 plus or minus 1. The run uses the schematic cells throughout, the comparator's drawn cells included.

Run of 24 December, schematic at typical, TRIM 1: the first pass gave code = -7.14 + 1.01702 x input (LSB of the supply). Every edge was straddled and passes.

| Edge | Inputs (LSB) | First codes | E stored | Second codes | Step |
|---|---|---|---|---|---|
| 128 | 128.00, 135.87 | 124, 132 | 64, 192 | 124, 132 | 8 |
| 256 | 255.02, 262.88 | 253, 261 | 192, 320 | 252, 260 | 8 |
| 384 | 381.05, 388.92 | 381, 388 | 320, 448 | 380, 388 | 8 |
| 512 | 507.08, 514.95 | 508, 517 | 448, 576 | 508, 516 | 8 |
| 640 | 633.12, 640.98 | 637, 645 | 576, 704 | 636, 644 | 8 |
| 768 | 758.17, 766.03 | 764, 772 | 704, 832 | 764, 772 | 8 |
| 896 | 883.22, 891.08 | 892, 899 | 832, 960 | 891, 900 | 9 |

The run of 23 December, with inputs 4 LSB from each nominal edge, crossed only three of the seven edges.

## Decision bench on the schematic cells (`make decision-schematic`)

The decision bench run outside signoff with the comparator's schematic cells, which since the drawing carry no wire-load estimates. Run of 24 December: 4.68 ns at typical with no missed decision; at slow_cold 17 of 72 decisions and at fast_hot 2 of 72 were not made within the 8.9 ns high phase (the figure then reads 8.93 ns). Gate level error 5.29, 16.6 and 6.83 mV, input error 0.20, 0.27 and 0.33 mV. The fast_hot misses were not looked into in this session; the extracted comparator makes every decision there.

Run of 25 December from commit 5af004a (400 and 137 fF shifter capacitors, 1.70 um kick capacitors): 2.00, 4.20 and 1.18 ns at typical, slow_cold and fast_hot with no missed decision; gate level error 1.50, 0.54 and 3.05 mV, input error 0.34, 0.96 and 0.54 mV. The schematic cells carry no wiring, so they decide 0.9 to 1.7 ns sooner than the extracted ones (2.93, 5.91 and 1.74 ns).

## Gate hold at the deepest trial (`make gate-hold`)

E = 960 is stored on the gates, and VDAC is held at the MSB trial for 45 ns at fast_hot while the comparator keeps evaluating.

Run of 23 December, schematic at fast_hot: the lowest minus gate was -0.135 V, and the gate lost 3.9 fC (-15.3 mV on its 257 fF) over the 45 ns. That fails R1. The gate goes lower than the plan's -0.05 V because alpha came out near 0.80 rather than 0.77. Below VSS, the NMOS gate reset conducts with its gate at 0 V, the same leak that spoils hold_settling.

Run of 24 December, schematic at fast_hot, comparator of commit c509ca7 with the gate reset that takes its gate from G: the lowest minus gate is -0.075 V, and the gate changes by -2.3 mV (-0.59 fC on 257 fF) from just before the first evaluation to the reset phase after the trial. The first version of the bench read the gate before the trial inside an evaluation, where both gates sit about 30 mV high until the next reset, and so reported -7.6 fC for the same waves; both readings now fall in the comparator's reset phase. The 23 December figure was read the same way and overstates the loss by an unknown part. The gate still goes 25 mV below the plan's -0.05 V, so R1's margin at E = 960 is thin, but the reset no longer conducts there.

## 2000 loop updates (`make loop-2000`)

The target runs the offset-loop bench for 2000 updates at the lowest and highest grid levels, at typical and at fast_hot, and prints the lowest body voltage, the sum of the bodies and the residual (review R4). The last 16 updates are scored as in the sign-off.

Run of 24 December, schematic cells, TRIM 1, with the comparator of commit c509ca7 (16 um pair, wide tail, 8x plate switches, 1.85 um kick capacitors). Each deck took 3840 to 4480 CPU-s for 36.2 us of simulated time.

| Corner, level | Updates run | Bodies' sum after 0, 200, 500, 1000, last | Lowest body | Offset after the last update, worst of the last 16 |
|---|---|---|---|---|
| typical, 0 | 2000 | 2.0640, 2.0158, 2.0006, 1.9984, 1.9981 V | 0.9979 V | +0.81 mV, 0.82 mV |
| typical, 7 | 1625 (stopped, see below) | 2.0641, 2.0157, 2.0006, 1.9983, 1.9981 V (update 1600) | 0.9979 V | no search reached |
| fast_hot, 0 | 2000 | 2.2725, 2.1854, 2.1588, 2.1552, 2.1561 V | 1.0765 V | no value: the search ran out of its 20 mV range |
| fast_hot, 7 | 2000 | 2.2727, 2.1858, 2.1593, 2.1558, 2.1568 V | 1.0762 V | no value: the body sensitivity came out negative (-1.59) |

The bodies' sum falls for about 500 updates and then holds within 1 mV to the end, 0.20 V (typical) and 0.24 V (fast_hot) below twice VDD, so the common mode does not drift over 2000 updates and neither body approaches its lower limit. The typical level-7 deck stopped at 29.1 us with "timestep too small" (at an evaluation where the loop sits at balance) and was stopped by hand in its retry at half the reltol, so its figures are from the stopped try's waves. The fast_hot level-0 deck stopped the same way twice and ran through with the trapezoidal method. At fast_hot the searches fail because each evaluation now kicks VH by about +23 mV through the wide plate switches while the sampler still tracks, and the bench samples VH half a clock period after the last update, where the converter has the 26.8 ns of m3 without evaluations; the held VH then sits about 28 mV below the source, outside the search's range. The figures were read from the waves with the bench's own functions. R4 is open at fast_hot until the bench samples VH as the converter does.

## Offset against the gate level (`make offset-gate`)

The target runs benches/offset_gate.py at typical: for each of ten mismatch draws (the kit's mismatch sections with seeds 1 to 10) and five gate levels, the gates reset to VR with the plates on an estimate E, both plates then take the held VH (0.5 VDD, through the real sampler and 10 kOhm), and a 10-bit search with the pump frozen and both bodies at 1.00 V finds the offset against VH. Stepping E walks the common gate level over VR plus or minus 0.15 V (review F8). The cells are schematics; the draws are not checked to be the same as the sign-off's mismatch samples.

Run of 24 December, schematic cells, level shifter with Cs = 400 fF, 50 searches, 1473 CPU-s in all:

| Draw | Offset at -150, -75, 0, +75, +150 mV of gate level (mV) | Slope, mV per 100 mV |
|---|---|---|
| 1 | -0.450, -0.218, -0.425, -0.633, -0.810 | -0.146 |
| 2 | -5.330, -5.204, -5.335, -5.426, -5.594 | -0.096 |
| 3 | +2.956, +1.949, +0.350, +0.545, -0.109 | -0.971 |
| 4 | +0.502, -0.238, -0.080, -0.360, -0.690 | -0.322 |
| 5 | -7.588, -7.326, -7.219, -7.231, -7.211 | +0.109 |
| 6 | -0.514, -0.007, -0.014, -0.299, -0.633 | -0.068 |
| 7 | +2.686, +2.185, +1.784, +0.946, +0.896 | -0.621 |
| 8 | -1.383, -1.515, -1.722, -1.887, -2.186 | -0.254 |
| 9 | +1.597, -0.007, +0.507, +0.181, -0.273 | -0.457 |
| 10 | +7.224, +6.383, +5.788, +5.231, +4.545 | -0.839 |

The gate levels reached were within 10 mV of the steps' aims. Slope over the draws: mean -0.37, sigma 0.35, worst -0.97 mV per 100 mV. Offset at VR: mean -0.64 mV, sigma 3.60 mV, worst -7.22 mV, which the loop cancels at the level it runs at. What it can't cancel is the change with gate level inside a conversion: with the worst draw's slope, plus or minus 0.15 V of gate swing moves the offset by about plus or minus 1.5 mV, 1.2 LSB. These figures are what the converter model takes for the comparator's offset against gate voltage; whether that keeps the SNDR row is for the model to show, and the pair has not been resized for it.

## Corner crossings (`make crossings`)

benches/crossings.py runs each block's shortest bench of the converter's configuration at the four corner crossings that the sign-off's three corners leave out: the sampler (hold_settling), the pump (its four rows), the noise estimate and the comparator's decision bench. The comparator's four drawn cells are extracted; the sampler, the pump and the other cells are schematics. Two crossings change the supply from the corner's own: every supply parameter of the deck is set, and the decision bench takes its supply from the header.

Run of 25 December from commit 5af004a (kick capacitors of 1.70 um, shifter capacitors of 400 and 137 fF), 27 minutes of wall time on three cores beside the last part of a sign-off rehearsal:

| Crossing | hold_settling (0.6 mV) | Pump: droop, TRIM 0, TRIM 7, ratio | comparator_noise (0.3 mV) | decision_time (7 ns) | Gate level error (5 mV) | Input error (0.1 mV) |
|---|---|---|---|---|---|---|
| ss MOS, 1.32 V, -40 C, wcs passives | 0.365 | 0.024 step, 0.060, 1.78 mV, 1.15 | 0.244 | 3.02 ns | 3.11 | 0.41 (miss) |
| ff MOS, 1.08 V, 85 C, bcs passives | 0.603 (miss) | 0.068 step, 0.053, 1.48 mV, 1.18 | 0.349 (miss) | 2.58 ns | 0.41 | 0.48 (miss) |
| ss MOS, 1.08 V, -40 C, bcs passives | 0.410 | 0.036 step, 0.055, 1.43 mV, 1.20 | 0.267 | 5.52 ns | 2.46 | 1.34 (miss) |
| ff MOS, 1.32 V, 85 C, wcs passives | 0.656 (miss) | 0.032 step, 0.059, 1.77 mV, 1.17 | 0.329 (miss) | 1.88 ns | 1.13 | 0.57 (miss) |

Every block works at every crossing: the comparator makes every decision and the pump keeps all four rows. The misses are those of the sign-off's corners, a little larger: hold_settling at both fast crossings (0.563 mV at fast_hot in the sign-off), the noise at both fast crossings (0.352 mV at fast_hot) and the decision bench's input error everywhere. They are listed under `crossings` in signoff/pending, not yet rows of the project's configuration, because the three corners' rows already fail for the same causes.

The first run (24 December) ran the sampler, pump and noise decks of the two 1.08 V crossings at 1.32 V (design notes, "Crossings at the wrong supply"); its figures are superseded by this run.
