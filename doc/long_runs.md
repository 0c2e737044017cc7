# Long runs

These runs are too long for CI. Each is a make target, and its last result is kept here, failures too. All are schematic simulations of the first cut with TRIM held at 1.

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

## Gate hold at the deepest trial (`make gate-hold`)

E = 960 is stored on the gates, and VDAC is held at the MSB trial for 45 ns at fast_hot while the comparator keeps evaluating.

Run of 23 December, schematic at fast_hot: the lowest minus gate was -0.135 V, and the gate lost 3.9 fC (-15.3 mV on its 257 fF) over the 45 ns. That fails R1. The gate goes lower than the plan's -0.05 V because alpha came out near 0.80 rather than 0.77. Below VSS, the NMOS gate reset conducts with its gate at 0 V, the same leak that spoils hold_settling.

## 2000 loop updates (`make loop-2000`)

The target runs the offset-loop bench for 2000 updates at the lowest and highest grid levels at typical and prints the lowest body voltage, the sum of the bodies and the residual. It was started and then stopped unfinished. At the present simulation speed one level takes about 95 CPU minutes, and the session's cores were taken by the CI run. No result is recorded yet.

During the pump's design, the charge pump alone was run for 2000 alternating updates at typical and TRIM 7 from BP = VDD - 0.3 V and BN = VDD, with a scratch deck that is not kept in the project. The bodies settled at 1.0224 V and 1.0291 V, the higher one 171 mV below VDD. Their sum was 2.1000 V at the start and held at 2.0514 V from about update 200. That was the pump with its first precharge device, which does not change the updates.
