#!/usr/bin/env python3
"""Offset-loop bench: the comparator and its pump, loop updates back to back at each grid level.

Each update's bodies are recorded. With the pump frozen, SAMPLE low and the minus plate on the DAC
model, as in a conversion, a 10-bit search finds the offset after the last update against the held VH. Two forced UP updates then move
the bodies, and a second search gives the body sensitivity that turns every recorded update into an
input-referred offset.
"""
import argparse
import bisect
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS
# the supply ramp, when there is one, pushes every event of the run later
START_NS = 0.0
FIRST_CLOCK_NS = 81.0
SEARCH_BITS = 10
SEARCH_CYCLES = SEARCH_BITS + 1
SEARCH_STEP_MV = 0.04
FORCED_UPDATES = 2
FORCE_MV = 10.0
# The pump's window opens for the forced updates this long after the falling edge, once the last search
# trial's UP or DN has cleared. Opened on that edge with UP still high, the pump dropped both bodies by
# 5 to 10 mV at once, so two forced updates moved BP - BN by anything from -12 to +15 mV (design notes).
# In the converter CP_EN rises after cycles without evaluations, so no pulse is pending then.
WINDOW_DELAY_NS = 3.0
# fixed step until the production trim chooses one
TRIM = 1
PROBES = ["v(xcmp.bp)", "v(xcmp.bn)", "v(xcmp.up)", "v(xcmp.dn)", "v(vdacs)", "v(base)", "v(vh)", "v(xcmp.gp)",
          "v(xcmp.gn)"]
# VH floats on the sampler once the search starts, and with the 0.5 ns step cap gear stopped there with
# "timestep too small" at typical; a 1 TOhm shunt on every node (under 1.5 pA) lets it through.
# reltol 2e-4 gave the same offsets within 0.002 mV as 1e-4 and runs 18 % faster; 5e-4 moved them by 2 mV.
# Near balance a few decks stop with "timestep too small" where the arbiter resolves; the runner then
# tries 1e-4, and 1e-4 with the trapezoidal method (design notes).
SOLVER = ".option method=gear reltol=2e-4 xtrtol=7 rshunt=1e12"


def schedule(updates):
    """Clock cycles of the run: loop updates, first search, forced updates, second search."""
    first = updates
    forced = first + SEARCH_CYCLES
    second = forced + FORCED_UPDATES
    return {"first_search": first, "forced": forced, "second_search": second, "cycles": second + SEARCH_CYCLES}


def rise_ns(cycle):
    return START_NS + FIRST_CLOCK_NS + cycle * PERIOD


def at(time_ns, value):
    """One PWL point, measured from the end of the supply ramp."""
    return f"{START_NS + time_ns:.3f}n {value}" if time_ns else f"0 {value}"


def steps(start, changes, edge_ns=0.15):
    """PWL points of a step waveform: each value holds until the next change."""
    points = [(0.0, start)]
    for t, value in changes:
        if t <= points[-1][0]:
            raise ValueError("step changes must rise in time")
        points += [(t, points[-1][1]), (t + edge_ns, value)]
    return " ".join(f"{t:.3f}n {v:.7g}" for t, v in points)


def search_offset_mv(code):
    """Offset from the search's final code: VDAC - VH where the decision flips."""
    if not 0 <= code < 2 ** SEARCH_BITS:
        raise ValueError(f"search code {code} out of range")
    if code in (0, 2 ** SEARCH_BITS - 1):
        raise ValueError("the offset lies outside the search range")
    return (code - 2 ** (SEARCH_BITS - 1) + 0.5) * SEARCH_STEP_MV


def comparator_and_search(vdd, trim_bits):
    """TRIM pins, the buffered controls, the comparator with its clock gate, and the Icarus search."""
    bits = " ".join(f"s{b}" for b in range(SEARCH_BITS - 1, -1, -1))
    lines = [f"VTRIM{bit} trim{bit}_s 0 {vdd * value}" for bit, value in zip((2, 1, 0), trim_bits)]
    lines += [f"XB{name} {name}_s {name} vdd 0 logic_buffer"
              for name in ("grst", "selp", "seln", "pre", "en", "clk", "trim2", "trim1", "trim0")]
    return lines + ["XCKG clk vdd 0 cmp_clk vdd 0 clock_gate",
                    "XCMP vh vdac selp seln grst cmp_clk en pre trim2 trim1 trim0 dec vdd 0 comparator",
                    "XBD dec dec_out vdd 0 logic_buffer",
                    "",
                    "* the search, in Icarus",
                    f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
                    ".model to_bench dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p",
                    ".model search d_cosim simulation=\"ivlng\" sim_args=[\"offset_search.vvp\"]",
                    "ASIN [clk_s window dec_out] [d_clk d_go d_dec] to_logic",
                    f"ASEARCH [d_clk d_go d_dec] [{bits}] search",
                    f"ASOUT [{bits}] [{' '.join(f's{b}a' for b in range(SEARCH_BITS - 1, -1, -1))}] to_bench",
                    ""]


def deck(level, estimate, vdd, updates, trim, folder, header, netlist):
    """Transient deck of one grid level."""
    plan = schedule(updates)
    vh = level
    ve = estimate / 1024 * vdd
    half = PERIOD / 2
    freeze = rise_ns(plan["first_search"]) - half
    force_on = rise_ns(plan["forced"]) - half
    force_off = rise_ns(plan["second_search"]) - half
    stop = rise_ns(plan["cycles"]) + 2
    # VDAC: the estimate while the gates reset, VH in the loop, the search, the forcing level
    base = steps(ve, [(START_NS + 69.0, vh), (force_on, vh - FORCE_MV * 1e-3), (force_off, vh)])
    search_window = steps(0, [(freeze, 1), (force_on, 0), (force_off, 1)])
    weights = " + ".join(f"{2 ** b}*v(s{b}a)" for b in range(SEARCH_BITS))
    trim_bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
    lines = [f"* offset loop at {level:.4f} V", f".include {header}", f".include {netlist}",
             f".include {converter.ROOT / 'cells' / 'comparator.spice'}",
             f"VDD vdd 0 PWL(0 0 {START_NS:.3f}n {vdd})" if START_NS else f"VDD vdd 0 {vdd}",
             "* sensor readout into the real sampler, which holds VH from the first search on",
             f"VVH vhs 0 {vh}", "RVH vhs vin 10k",
             f"VSAM sam_s 0 PWL({at(0, 0)} {at(60, 0)} {at(60.15, vdd)} {freeze:.3f}n {vdd} "
             f"{freeze + 0.15:.3f}n 0)",
             "XBsam sam_s sam vdd 0 logic_buffer", "XSAM vin vh sam vdd 0 sampler",
             "* bench-side offset DAC around VH, stepped by the search, with the DAC's 2.2 pF top plate",
             f"VBASE base 0 PWL({base})", f"VWIN window 0 PWL({search_window})",
             f"BDAC vdacs 0 V = v(base) + v(window) * {SEARCH_STEP_MV * 1e-3} * ({weights} - "
             f"{2 ** (SEARCH_BITS - 1)})",
             "RDAC vdacs vdac 2k", "RBOT vdacs bot 50", "XCDAC vdac bot cap_cmim w=38u l=38u",
             f"VGRST grst_s 0 PWL({at(0, vdd)} {at(65, vdd)} {at(65.15, 0)})",
             f"VSELP selp_s 0 PWL({at(0, 0)} {at(66, 0)} {at(66.15, vdd)})",
             f"VSELN seln_s 0 PWL({at(0, 0)} {at(66, 0)} {at(66.15, vdd)} {freeze:.3f}n {vdd} "
             f"{freeze + 0.15:.3f}n 0)",
             f"VPRE pre_s 0 PWL({at(0, vdd)} {at(60, vdd)} {at(60.15, 0)})",
             f"VEN en_s 0 PWL({at(0, 0)} {at(FIRST_CLOCK_NS - 5, 0)} {at(FIRST_CLOCK_NS - 4.85, vdd)} "
             f"{freeze:.3f}n {vdd} {freeze + 0.15:.3f}n 0 {force_on + WINDOW_DELAY_NS:.3f}n 0 "
             f"{force_on + WINDOW_DELAY_NS + 0.15:.3f}n {vdd} "
             f"{force_off:.3f}n {vdd} {force_off + 0.15:.3f}n 0)",
             f"VCLK clk_s 0 PULSE(0 {vdd} {START_NS + FIRST_CLOCK_NS - 0.2:.3f}n 100p 100p "
             f"{half - 0.1:.4f}n {PERIOD:.4f}n)"]
    lines += comparator_and_search(vdd, trim_bits)
    lines += [
              # VR and the gates start settled (review F1), except when the run starts from a supply ramp
              "" if START_NS else converter.settled_comparator(Path(netlist).read_text(), vdd, ve),
              SOLVER,
              ".control", "set noaskquit",
              "save " + " ".join(PROBES),
              f"tran 0.1n {stop:.3f}n 0 {converter.MAX_STEP_NS}n uic",
              f"wrdata {folder / 'loop.txt'} " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Waves(list):
    """Rows of a wave file with their times kept for searching."""

    def __init__(self, rows):
        super().__init__(rows)
        self.times = [r[0] for r in rows]


def read_waves(path, columns=len(PROBES)):
    """Time and the saved columns of a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ValueError(f"unreadable wave line in {path}: {line!r}")
        values = [float(x) for x in fields]
        rows.append(tuple([values[0]] + values[1::2]))
    if not rows:
        raise ValueError(f"no waves in {path}")
    return Waves(rows)


def value_at(rows, column, time_s):
    """Linear interpolation of one column at one time."""
    times = rows.times
    k = bisect.bisect_left(times, time_s)
    if k < len(rows) and times[k] == time_s:
        return rows[k][column + 1]
    if k == 0 or k >= len(rows):
        raise ValueError(f"time {time_s} s is outside the run")
    (t0, *a), (t1, *b) = rows[k - 1], rows[k]
    share = 0.0 if t1 == t0 else (time_s - t0) / (t1 - t0)
    return a[column] + share * (b[column] - a[column])


def bodies(rows, cycle):
    """BP and BN at the end of the clock's low phase after an update."""
    t = (rise_ns(cycle + 1) - 0.3) * 1e-9
    return value_at(rows, 0, t), value_at(rows, 1, t)


def search_read_time(first_cycle):
    """Read-back time of a search, in the low phase after its last trial, with the window still open."""
    return (rise_ns(first_cycle + SEARCH_BITS) + 5) * 1e-9


def search_code(rows, first_cycle):
    """Final code of a search, read back from the offset DAC before its window closes."""
    t = search_read_time(first_cycle)
    step = (value_at(rows, 4, t) - value_at(rows, 5, t)) / (SEARCH_STEP_MV * 1e-3)
    return round(step) + 2 ** (SEARCH_BITS - 1)


def held_offset_mv(rows, first_cycle):
    """Offset of a search against the held VH: the search steps around the source's level.

    VH is read in the reset phase before the last trial, because each evaluation kicks it by mV.
    """
    t = (rise_ns(first_cycle + SEARCH_BITS - 1) - 0.3) * 1e-9
    pedestal_mv = (value_at(rows, 6, t) - value_at(rows, 5, t)) * 1e3
    return search_offset_mv(search_code(rows, first_cycle)) - pedestal_mv


def gates(rows, cycle):
    """Both gates in the clock's low phase after an update, with both plates still on VH."""
    t = (rise_ns(cycle + 1) - 0.3) * 1e-9
    return value_at(rows, 7, t), value_at(rows, 8, t)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--updates", type=int, default=64)
    parser.add_argument("--levels", default="0,1,2,3,4,5,6,7")
    parser.add_argument("--local", choices=sorted(converter.CORNERS),
                        help="run outside signoff at this corner, for the long make targets")
    parser.add_argument("--supply-ramp-ns", type=float, default=0.0,
                        help="ramp the supply from 0 V with every node at 0 V, then reset")
    args = parser.parse_args()
    global START_NS
    START_NS = args.supply_ramp_ns
    inputs = converter.bench_inputs(args.local, converter.ROOT / "build" / "long" / f"loop_{args.updates}_{args.local}")
    vdd = inputs["vdd"]
    grid = measure.grid_levels(vdd)
    chosen = [int(k) for k in args.levels.split(",")]
    plan = schedule(args.updates)

    estimates = {index: measure.estimate_code(min(1023, int(grid[index] / vdd * 1024))) for index in chosen}
    folders = []
    for index in chosen:
        folder = inputs["folder"] / f"level{index}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck(grid[index], estimates[index], vdd, args.updates, TRIM, folder,
                                             inputs["header"], inputs["netlist"]))
        converter.spiceinit(folder)
        subprocess.run(["iverilog", "-g2012", "-o", str(folder / "offset_search.vvp"),
                        str(converter.ROOT / "benches" / "offset_search.sv")], check=True)
        folders.append(folder)
    converter.run_decks(folders)

    print(f"offset_loop at {inputs['corner']}: TRIM {TRIM} held fixed, no trim procedure yet")
    worst_residual, worst_ripple, lowest, gate_points = [], [], [], []
    lsb_mv = vdd / 1024 * 1e3
    for index, folder in zip(chosen, folders):
        rows = read_waves(folder / "loop.txt")
        first = held_offset_mv(rows, plan["first_search"])
        second = held_offset_mv(rows, plan["second_search"])
        plates = grid[index] - estimates[index] / 1024 * vdd
        gate_points += [(plates, g - 0.3 * vdd) for g in gates(rows, args.updates - 2)]
        before = bodies(rows, plan["first_search"] - 1)
        after = bodies(rows, plan["forced"] + FORCED_UPDATES - 1)
        sensitivity = measure.body_sensitivity(first, second, before, after)
        tail = range(max(0, args.updates - 16), args.updates)
        offsets = [measure.offset_from_bodies(first, sensitivity, before, bodies(rows, k)) for k in tail]
        low = min(min(bodies(rows, k)) for k in range(args.updates))
        total = sum(bodies(rows, args.updates - 1))
        worst_residual.append(max(abs(x) for x in offsets))
        worst_ripple.append((max(offsets) - min(offsets)) / lsb_mv)
        lowest.append(low)
        print(f"level {index}: offset after the last update {first:+.3f} mV, body sensitivity "
              f"{sensitivity:.3f} mV/mV, worst of the last 16 updates {worst_residual[-1]:.3f} mV, "
              f"ripple {worst_ripple[-1]:.2f} LSB, lowest body {low:.4f} V, body sum {total:.4f} V")

    print(f"residual_mv = {max(worst_residual):.4f}")
    print(f"ripple_lsb = {max(worst_ripple):.3f}")
    print(f"lowest_body_v = {min(lowest):.4f}")
    gain, error = measure.gate_level_error(gate_points)
    print(f"shifter_gain = {gain:.4f}")
    print(f"gate_error_mv = {error:.3f}")


if __name__ == "__main__":
    main()
