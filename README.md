# Forsac

Forsac is a 10-bit, 2 MS/s separated-block SAR ADC hard macro on IHP SG13G2 for IoT sensor nodes. The input is sampled on its own 0.5 pF hold capacitor, apart from the DAC, so a sensor readout with 10 kOhm output impedance drives it directly, rail to rail, from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C). The DAC's bottom plates swing between VSS and VDD, so every code is a fraction of the supply and the converter is ratiometric.

Because the hold node and the DAC meet only at the comparator, the comparator's common mode follows the input. Two capacitive level shifters put the PMOS input pair near the same gate voltage at every input level, using the estimate E = 128 x DOUT[9:7] + 64 of the previous conversion. A time-domain loop then cancels the remaining offset by tuning the pair's n-well bodies through a charge pump, with three updates in every sampling window.

This is the second cut. Every block is on transistors. The comparator's leaf cells tdamp_pd, vr_divider, preamp and level_shifter are drawn by layout/comparator.py from the kit's PCells, pass DRC and LVS, and every bench simulates their extracted netlists. charge_pump is drawn but not signed off yet, and the other blocks are schematics with estimated wire loads and junction areas. The model, the trim and the logic's flow come next. What is not met or not built is listed in signoff/pending.

## Block diagram

```
            10 kOhm         sampler
  VIN ----/\/\/---+---[bootstrapped NMOS]---+--- VH (449 fF + plus shifter's series load)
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

Every figure below is from a schematic simulation with the kit's cparasitic wire-load estimates. No layout exists yet. They come from the whole sign-off run of this cut, `signoff run signoff/forsac.toml` on a clean clone, with TRIM held at 1 because the trim procedure is not built yet. The offset rows were read again from that run's saved waves after a fix to the search's read-back (see doc/design_notes.md). The decision bench was changed after that run to power up from 0 V with a full body precharge, and was rerun alone at typical and slow_cold. Its fast_hot figure is from the earlier deck.

| Row | Limit | typical | slow_cold | fast_hot | Met |
|---|---|---|---|---|---|
| function_typical, grid_linearity (fit error) | 1.5 LSB | 0.464 | 0.405 | 0.583 | yes |
| decision_time | 7 ns | wrong sign at three octant edges, others 3.1 to 3.8 | wrong sign at four octant edges, others 5.1 to 6.5 | 2.52 (earlier deck) | no |
| comparator_noise (estimate from .noise) | 0.3 mV | 0.306 | 0.256 | 0.349 | no |
| hold_settling | 0.6 mV | 2.65 | 1.49 | 3.03 | no |
| residual_offset (10 mismatch samples, typical) | 0.6 mV | 2.09 worst | | | no |
| loop_stability | 1 LSB | 0.56 | 1.15 | 0.61 | no |
| loop_startup | 0.6 mV | 1.48 | 0.64 | 1.79 | no |
| power, analog supply and input source only | 260 uW | 29.2 | | | not judged |

The logic's power from Liberty, the model rows, the logic bench and the flow are not built. signoff/pending lists every open item with its reason, and CI prints it. The misses above have two main causes, both described in doc/design_notes.md. First, the minus shifter's switch injection at m3 is an offset that the loop never sees. Second, the gate reset switch conducts when a full-scale step pushes a gate below VSS.

## Set-up and use

The project needs the `signoff` command installed on the machine, with ngspice 45 (with d_cosim and Icarus's ivlng), Icarus Verilog, KLayout, Magic, netgen, Python 3 and the IHP SG13G2 kit under $PDK_ROOT. signoff is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the pending list. The Makefile installs the Python packages it uses (pytest, gdstk and klayout) from PyPI.

Two commands do all the set-up:

```
make grid     # main job: the eight grid inputs converted at typical on transistors, codes printed
make test     # the project's own tests
```

`make signoff` runs the whole sign-off of both configurations, and `.ci/run` is what CI runs. `make layout` draws the comparator's cells into build/gds and checks LU.b and the wide-line spacing rules on them with the project's own script. The long runs that CI can't hold are make targets whose results are kept in doc/long_runs.md: `make octant-edges`, `make loop-2000` and `make gate-hold`. `make tables` makes the gm/ID and delay tables of sg13_lv_nmos and sg13_lv_pmos that the cells were sized from (into build/sizing).

CI_TIME_PLACEHOLDER

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a block; cdac.spice is made by gen_cdac.py |
| layout/ | the gdstk script that draws the comparator's cells from the kit's PCells, and the project's own rule check |
| rtl/forsac_ctrl.sv | conversion control; forsac_cosim.sv is its d_cosim shell |
| benches/ | ngspice decks and the command benches with their measurements |
| sizing/ | the gm/ID and delay sweeps |
| signoff/ | the two configurations (forsac, the whole converter, and comparator, the drawn cells), the locked limits and the pending list |
| tests/ | tests of the measurements, the layout rule check and the frame bench; tests/faults holds the planted faults |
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

A conversion takes 28 cycles of the 56 MHz master clock. forsac_ctrl follows the frame table of the architecture. It makes each control that rises on one edge and falls on the other from a rising-edge flop and a falling-edge flop, so the outputs can't glitch. DEC is sampled on the rising edge that follows each evaluation. After reset the estimate is mid-scale and the bodies are precharged, and the first frame starts at m24.
