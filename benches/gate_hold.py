#!/usr/bin/env python3
"""Gate hold at the deepest trial: E = 960 stored, VDAC held at the MSB trial for 45 ns.

The minus gate then sits at its lowest, about -0.05 V, with its reset switch off. The charge that
the gate loses while the comparator keeps evaluating is the change of the gate voltage, once VDAC
is back at the estimate, times the gate node's capacitance.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS
GATE_NODE_FF = 257.0    # Cs + Cx of one shifter, from level_shifter
ESTIMATE = 960
TRIAL = 512
FIRST_EVALUATION_NS = 41.0


def deck(vdd, header, netlist, folder):
    ve = ESTIMATE / 1024 * vdd
    vt = TRIAL / 1024 * vdd
    # the minus plate joins VDAC at 40 ns, VDAC takes the trial at 45 ns for 45 ns
    # Both gate readings fall in the comparator's reset phase: an evaluation lifts both gates by
    # about 30 mV until the next reset, which the first version read as lost charge.
    start, end = 45.0, 90.0
    lines = [
        "* gate hold at E = 960", f".include {header}", f".include {netlist}",
        f".include {converter.ROOT / 'cells' / 'comparator.spice'}",
        f"VDD vdd 0 {vdd}",
        f"VVH vhs 0 {ve}", "RVH vhs vh 10k", "CVH vh 0 454f",
        f"VDAC vdacs 0 PWL(0 {ve} {start}n {ve} {start + 0.2}n {vt} {end}n {vt} {end + 0.2}n {ve})",
        "RDAC vdacs vdac 500", "CDAC vdac 0 2.2p",
        f"VGRST grst_s 0 PWL(0 {vdd} 30n {vdd} 30.15n 0)",
        f"VSELP selp_s 0 PWL(0 0 31n 0 31.15n {vdd})",
        f"VSELN seln_s 0 PWL(0 0 31n 0 31.15n {vdd} 40n {vdd} 40.15n 0)",
        f"VPRE pre_s 0 PWL(0 {vdd} 25n {vdd} 25.15n 0)",
        f"VCLK clk_s 0 PULSE(0 {vdd} {FIRST_EVALUATION_NS}n 100p 100p {PERIOD / 2 - 0.1:.4f}n {2 * PERIOD:.4f}n)",
    ]
    for name in ("grst", "selp", "seln", "pre", "clk"):
        lines.append(f"XB{name} {name}_s {name} vdd 0 logic_buffer")
    lines += [
        "XCKG clk vdd 0 cmp_clk vdd 0 clock_gate",
        "XCMP vh vdac selp seln grst cmp_clk 0 pre 0 0 0 dec vdd 0 comparator",
        "XBD dec dec_out vdd 0 logic_buffer",
        ".option method=gear reltol=1e-4",
        ".control", "set noaskquit", "save v(xcmp.gn)", "tran 20p 110n uic",
        f"meas tran g_before find v(xcmp.gn) at={FIRST_EVALUATION_NS - 0.1}n",
        f"meas tran g_after find v(xcmp.gn) at={end + 15}n",
        f"meas tran g_low min v(xcmp.gn) from={start}n to={end}n",
        f"echo \"g_before $&g_before\" > {folder / 'measures.txt'}",
        f"echo \"g_after $&g_after\" >> {folder / 'measures.txt'}",
        f"echo \"g_low $&g_low\" >> {folder / 'measures.txt'}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast_hot", choices=sorted(converter.CORNERS))
    args = parser.parse_args()
    inputs = converter.bench_inputs(args.corner, converter.ROOT / "build" / "long" / "gate_hold")
    folder = inputs["folder"] / "run"
    folder.mkdir(parents=True, exist_ok=True)
    converter.spiceinit(folder)
    (folder / "deck.sp").write_text(deck(inputs["vdd"], inputs["header"], inputs["netlist"], folder))
    converter.run_deck(folder)
    values = converter.read_measures(folder / "measures.txt")
    charge = (values["g_after"] - values["g_before"]) * GATE_NODE_FF
    print(f"gate hold at {args.corner} (schematic): E = {ESTIMATE}, VDAC at the trial {TRIAL} for 45 ns")
    print(f"lowest minus gate {values['g_low']:.4f} V, gate charge change {charge:.3f} fC "
          f"({values['g_after'] - values['g_before']:+.5f} V on {GATE_NODE_FF:.0f} fF)")


if __name__ == "__main__":
    main()
