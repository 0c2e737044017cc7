#!/usr/bin/env python3
"""Comparator offset against the common gate level, over mismatch samples at fixed bodies.

For each sample and gate level the gates reset to VR with the plates on an estimate E, both plates
then move to the held VH, and a 10-bit search with the pump frozen finds the offset against VH.
The common gate level is VR + alpha (VH - E), so stepping E walks it over VR +/- 0.15 V.
"""
import argparse
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402
import offset_loop  # noqa: E402

CELLS = ["sampler", "logic_buffer", "clock_gate", "vr_divider", "level_shifter", "preamp", "tdamp_pd",
         "charge_pump"]
GATE_STEPS_MV = (-150.0, -75.0, 0.0, 75.0, 150.0)
ALPHA = 0.69
BODY_V = 1.0
VH_SHARE = 0.5
SEARCH_BITS = offset_loop.SEARCH_BITS
RUNS_AT_ONCE = 3
FREEZE_NS = offset_loop.rise_ns(0) - offset_loop.PERIOD / 2
STOP_NS = offset_loop.rise_ns(SEARCH_BITS + 1) + 2
# The plates carry up to 0.22 V of E - VH onto VH when they switch to it, about 15 mV at the extreme
# levels. The gates release 25 ns before the loop bench's, so the sampler tracks that out (7 time
# constants) before it holds.
RELEASE_NS = 40.0
PROBES = offset_loop.PROBES


def header(folder, corner, seed):
    """Models as signoff loads them for one mismatch sample, with its seed."""
    process, vdd, temp, passives = converter.CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": f"mos_{process}_mismatch", "MOShv": f"mos_{process}_mismatch",
                "RES": f"res_{passives}_mismatch", "CAP": f"cap_{passives}_mismatch",
                "HBT": f"hbt_{passives}_mismatch", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    lines = [f"* {corner} sample {seed}"] + [f".lib {kit}/corner{name}.lib {section}"
                                             for name, section in sections.items()]
    lines += [f".include {kit}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {temp}",
              f".param vdd={vdd}", ""]
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines))
    return path


def deck(vh, ve, vdd, folder, header_path, netlist):
    """One search at one gate level: gate reset on E, both plates to the held VH, GN's plate to the DAC."""
    half = offset_loop.PERIOD / 2
    base = offset_loop.steps(ve, [(RELEASE_NS + 4, vh)])
    window = offset_loop.steps(0, [(FREEZE_NS, 1)])
    weights = " + ".join(f"{2 ** b}*v(s{b}a)" for b in range(SEARCH_BITS))
    lines = [f"* offset at gate level, VH {vh:.4f} V, E {ve:.4f} V", f".include {header_path}",
             f".include {netlist}", f".include {converter.ROOT / 'cells' / 'comparator.spice'}",
             f"VDD vdd 0 {vdd}",
             "* sensor readout into the real sampler, which holds VH from the search on",
             f"VVH vhs 0 {vh}", "RVH vhs vin 10k",
             f"VSAM sam_s 0 PWL(0 0 5n 0 5.15n {vdd} {FREEZE_NS:.3f}n {vdd} {FREEZE_NS + 0.15:.3f}n 0)",
             "XBsam sam_s sam vdd 0 logic_buffer", "XSAM vin vh sam vdd 0 sampler",
             "* bench-side offset DAC around VH, stepped by the search, with the DAC's 2.2 pF top plate",
             f"VBASE base 0 PWL({base})", f"VWIN window 0 PWL({window})",
             f"BDAC vdacs 0 V = v(base) + v(window) * {offset_loop.SEARCH_STEP_MV * 1e-3} * ({weights} - "
             f"{2 ** (SEARCH_BITS - 1)})",
             "RDAC vdacs vdac 2k", "RBOT vdacs bot 50", "XCDAC vdac bot cap_cmim w=38u l=38u",
             f"VGRST grst_s 0 PWL(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + 0.15}n 0)",
             f"VSELP selp_s 0 PWL(0 0 {RELEASE_NS + 1}n 0 {RELEASE_NS + 1.15}n {vdd})",
             f"VSELN seln_s 0 PWL(0 0 {RELEASE_NS + 1}n 0 {RELEASE_NS + 1.15}n {vdd} {FREEZE_NS:.3f}n {vdd} "
             f"{FREEZE_NS + 0.15:.3f}n 0)",
             "* pump frozen: no precharge, no update window",
             "VPRE pre_s 0 0", "VEN en_s 0 0",
             f"VCLK clk_s 0 PULSE(0 {vdd} {offset_loop.FIRST_CLOCK_NS - 0.2:.3f}n 100p 100p "
             f"{half - 0.1:.4f}n {offset_loop.PERIOD:.4f}n)"]
    lines += offset_loop.comparator_and_search(vdd, (0, 0, 1))
    lines += [
              converter.settled_comparator(Path(netlist).read_text(), vdd, ve),
              "* held VH, charged bootstrap and DAC plate, bodies on their hold and step capacitors",
              f".ic v(vh)={vh} v(xsam.xhold.1)={vh} v(vin)={vh} v(xsam.boot_top)={vdd} v(xsam.xboot.1)={vdd}",
              f"+ v(vdac)={ve} v(xcdac.1)={ve} v(bot)={ve}",
              converter.charged_bodies(Path(netlist).read_text(), BODY_V, BODY_V),
              offset_loop.SOLVER,
              ".control", "set noaskquit",
              "save " + " ".join(PROBES),
              f"tran 0.1n {STOP_NS:.3f}n 0 {converter.MAX_STEP_NS}n uic",
              f"wrdata {folder / 'search.txt'} " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading(rows, reset_v):
    """Common gate level against VR before the last trial, the offset, and both bodies at the end."""
    t = (offset_loop.rise_ns(SEARCH_BITS - 1) - 0.3) * 1e-9
    gate_mv = ((offset_loop.value_at(rows, 7, t) + offset_loop.value_at(rows, 8, t)) / 2 - reset_v) * 1e3
    end = offset_loop.search_read_time(0)
    return {"gate_mv": gate_mv, "offset_mv": offset_loop.held_offset_mv(rows, 0),
            "bp": offset_loop.value_at(rows, 0, end), "bn": offset_loop.value_at(rows, 1, end)}


def slope_per_100mv(gate_mv, offset_mv):
    """Least-squares offset slope in mV per 100 mV of common gate level."""
    if len(gate_mv) != len(offset_mv):
        raise ValueError("each gate level needs one offset")
    values = [float(x) for x in list(gate_mv) + list(offset_mv)]
    if any(not math.isfinite(v) for v in values):
        raise ValueError("missing or infinite value among the offsets")
    return measure.line_fit(gate_mv, offset_mv)[1] * 100.0


def spread(values):
    """Worst (largest magnitude, with its sign), mean and sample sigma over the mismatch samples."""
    values = [float(v) for v in values]
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    if any(not math.isfinite(v) for v in values):
        raise ValueError("missing or infinite value among the samples")
    return {"worst": measure.worst(values), "mean": statistics.fmean(values), "sigma": statistics.stdev(values)}


def cpu_seconds(folder):
    fields = (Path(folder) / "cpu.txt").read_text().split()
    if len(fields) != 2 or fields[0] != "cpu_s":
        raise ValueError(f"unreadable processor time in {folder}")
    return float(fields[1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(converter.CORNERS), default="typical")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--folder", default=str(converter.ROOT / "build" / "offset_gate"))
    args = parser.parse_args()
    root = Path(args.folder) / args.corner
    vdd = converter.CORNERS[args.corner][1]
    reset_v = 0.3 * vdd
    vh = VH_SHARE * vdd
    # seeds 1 to N, as signoff draws the samples of a row
    seeds = list(range(1, args.samples + 1))

    folders = {}
    search_binary = None
    for seed in seeds:
        sample = root / f"sample{seed}"
        netlist = converter.local_inputs(args.corner, sample)["netlist"]
        head = header(sample, args.corner, seed)
        for index, step in enumerate(GATE_STEPS_MV):
            folder = sample / f"level{index}"
            folder.mkdir(parents=True, exist_ok=True)
            ve = vh - step * 1e-3 / ALPHA
            (folder / "deck.sp").write_text(deck(vh, ve, vdd, folder, head, netlist))
            converter.spiceinit(folder)
            target = folder / "offset_search.vvp"
            if search_binary is None:
                subprocess.run(["iverilog", "-g2012", "-o", str(target),
                                str(converter.ROOT / "benches" / "offset_search.sv")], check=True)
                search_binary = target
            else:
                target.write_bytes(search_binary.read_bytes())
            folders[seed, index] = folder

    # samples in order, so a cut-short run still leaves whole samples
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        list(pool.map(converter.run_deck, [folders[key] for key in sorted(folders)]))

    print(f"offset_gate at {args.corner}: schematic cells, bodies at {BODY_V:.2f} V with the pump frozen, "
          f"VH {vh:.3f} V, VR {reset_v:.3f} V")
    print("sample  " + "  ".join(f"{s:+7.0f}" for s in GATE_STEPS_MV) + "   slope")
    slopes, at_reset, spent = [], [], 0.0
    for seed in seeds:
        readings = [reading(offset_loop.read_waves(folders[seed, index] / "search.txt"), reset_v)
                    for index in range(len(GATE_STEPS_MV))]
        spent += sum(cpu_seconds(folders[seed, index]) for index in range(len(GATE_STEPS_MV)))
        gates = [r["gate_mv"] for r in readings]
        offsets = [r["offset_mv"] for r in readings]
        slopes.append(slope_per_100mv(gates, offsets))
        at_reset.append(offsets[GATE_STEPS_MV.index(0.0)])
        print(f"{seed:6d}  " + "  ".join(f"{x:+7.3f}" for x in offsets) + f"   {slopes[-1]:+.3f}")
        print("  gate  " + "  ".join(f"{x:+7.1f}" for x in gates)
              + f"   bodies {min(min(r['bp'], r['bn']) for r in readings):.4f} to "
                f"{max(max(r['bp'], r['bn']) for r in readings):.4f} V")
    slope = spread(slopes)
    offset = spread(at_reset)
    print(f"slope_mean_mv_per_100mv = {slope['mean']:.4f}")
    print(f"slope_sigma_mv_per_100mv = {slope['sigma']:.4f}")
    print(f"slope_worst_mv_per_100mv = {slope['worst']:.4f}")
    print(f"offset_at_vr_mean_mv = {offset['mean']:.4f}")
    print(f"offset_at_vr_sigma_mv = {offset['sigma']:.4f}")
    print(f"offset_at_vr_worst_mv = {offset['worst']:.4f}")
    print(f"cpu_s = {spent:.0f}")


if __name__ == "__main__":
    main()
