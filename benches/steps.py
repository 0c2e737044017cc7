#!/usr/bin/env python3
"""Step bench: full-scale input steps between the lowest and highest grid levels, in both directions."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import grid  # noqa: E402
import measure  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS
FRAMES = 4
STEP_FRAME = 2
# The step is placed in m26 of the conversion before STEP_FRAME, a quarter cycle clear of the clock
# edges. DOUT and E are formed and both plates sit on the DAC by then, so neither the code nor the
# stored estimate can see it, and the sampler tracks it for 5.75 cycles before the sampling instant.
STEP_CYCLE = 26.25
EDGE_NS = 0.2
SCORED_FRAME = STEP_FRAME + 1

# decisions of the scored conversion, each in the high phase of m5, m7, ... m23
DECISION_CYCLES = range(5, 24, 2)
DECISION_NODES = {"clock": "v(xadc.cmp_clk)", "vh": "v(xadc.vh)", "vdac": "v(xadc.vdac)",
                  "up": "v(xadc.xcmp.up)", "down": "v(xadc.xcmp.dn)"}
DECISION_COLUMNS = ["decision", "clock", "vh", "vdac", "up", "down"]
INPUT_LEAD_S = 50e-12


def step_ns():
    return converter.frame_start_ns(STEP_FRAME - 1) + STEP_CYCLE * PERIOD


def source_points(before, after):
    """Source behind the 10 kOhm: one level from reset, the other after the step."""
    t = step_ns()
    return [(0.0, before), (t, before), (t + EDGE_NS, after)]


def windows():
    """Stress windows: start-up to the first m0, then one per conversion."""
    edges = [0.0] + [converter.frame_start_ns(k) for k in range(FRAMES)] + [converter.stop_ns(FRAMES)]
    return list(zip(edges, edges[1:]))


def stress_measures():
    gate_plus, gate_minus = grid.GATES
    lines = [f"let vgs_p = {grid.TAIL} - {gate_plus}", f"let vgs_n = {grid.TAIL} - {gate_minus}"]
    for k, (start, end) in enumerate(windows()):
        span = f"from={start:.3f}n to={end:.3f}n"
        lines += [f"meas tran gp_min_{k} min {gate_plus} {span}",
                  f"meas tran gn_min_{k} min {gate_minus} {span}",
                  f"meas tran vgs_p_max_{k} max vgs_p {span}",
                  f"meas tran vgs_n_max_{k} max vgs_n {span}"]
    for k in range(len(windows())):
        redirect = ">" if k == 0 else ">>"
        lines += [f"echo \"gate_min_plus_{k} $&gp_min_{k}\" {redirect} measures.txt",
                  f"echo \"gate_min_minus_{k} $&gn_min_{k}\" >> measures.txt",
                  f"echo \"vgs_plus_{k} $&vgs_p_max_{k}\" >> measures.txt",
                  f"echo \"vgs_minus_{k} $&vgs_n_max_{k}\" >> measures.txt"]
    return lines + ["rusage time"]


def decision_window(index):
    """From just before the comparator clock's rising edge to the end of its high phase."""
    edge = converter.frame_start_ns(SCORED_FRAME) + DECISION_CYCLES[index] * PERIOD
    return edge - 0.5, edge + PERIOD / 2


def decision_measures(vdd):
    """Each decision's clock edge, the input 50 ps before it, and the first rise of UP and of DN (0 if none)."""
    half = vdd / 2
    nodes = DECISION_NODES
    lines = []
    for k in range(len(DECISION_CYCLES)):
        start, end = decision_window(k)
        span = f"from={start:.3f}n to={end:.3f}n"
        lines += [f"meas tran clock_{k} when {nodes['clock']}={half:.4f} rise=1 {span}",
                  f"let before_{k} = clock_{k} - {INPUT_LEAD_S:g}",
                  f"meas tran vh_{k} find {nodes['vh']} at=$&before_{k}",
                  f"meas tran vdac_{k} find {nodes['vdac']} at=$&before_{k}"]
        for side in ("up", "down"):
            lines += [f"meas tran {side}_peak_{k} max {nodes[side]} {span}",
                      f"let {side}_{k} = 0",
                      f"if {side}_peak_{k} > {half:.4f}",
                      f"  meas tran {side}_rise_{k} when {nodes[side]}={half:.4f} rise=1 {span}",
                      f"  let {side}_{k} = {side}_rise_{k}",
                      "end"]
    lines.append(f"echo \"{' '.join(DECISION_COLUMNS)}\" > decisions.txt")
    lines += [f"echo \"{k} $&clock_{k} $&vh_{k} $&vdac_{k} $&up_{k} $&down_{k}\" >> decisions.txt"
              for k in range(len(DECISION_CYCLES))]
    return lines


def step_run(name, before, after, vdd):
    probes = grid.GATES + [grid.TAIL] + list(DECISION_NODES.values())
    return converter.Run(name=name, vin_points=source_points(before, after), frames=FRAMES, vdd=vdd,
                         trim=grid.TRIM, probes=list(dict.fromkeys(probes)),
                         extra_meas=decision_measures(vdd) + stress_measures())


def frame_codes(codes, frames=FRAMES):
    """One code per conversion, each taken at its own m24 edge."""
    if len(codes) != frames:
        raise ValueError(f"{len(codes)} conversions instead of {frames}")
    for k, (time_s, _) in enumerate(codes):
        expected = converter.frame_start_ns(k) + 24 * PERIOD
        if abs(time_s * 1e9 - expected) > PERIOD / 2:
            raise ValueError(f"conversion {k} ended at {time_s * 1e9:.1f} ns, not near {expected:.1f} ns")
    return [code for _, code in codes]


def step_error(up, down, after):
    """Worst difference between a code after each step and the other run's second code from reset."""
    if len(up) != FRAMES or len(down) != FRAMES:
        raise ValueError("both runs need a code for every conversion")
    reference = STEP_FRAME - 1
    return max(abs(up[after] - down[reference]), abs(down[after] - up[reference]))


def step_code_error(up, down):
    """The scored figure: the second conversion after the step."""
    return step_error(up, down, SCORED_FRAME)


def window_stress(values):
    """Lowest gate and largest pair VGS in each window, from a deck's measures."""
    result = []
    for k in range(len(windows())):
        try:
            pair = ([values[f"gate_min_plus_{k}"], values[f"gate_min_minus_{k}"]],
                    [values[f"vgs_plus_{k}"], values[f"vgs_minus_{k}"]])
        except KeyError as missing:
            raise ValueError(f"the run has no measure {missing}")
        if any(math.isnan(v) for v in pair[0] + pair[1]):
            raise ValueError(f"missing value in the measures of window {k}")
        result.append((min(pair[0]), max(pair[1])))
    return result


def analysis_seconds(log):
    found = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", Path(log).read_text(), re.M)
    if not found:
        raise ValueError(f"no analysis time in {log}")
    return float(found.group(1))


def step_runs(vdd, extra_meas=()):
    """The two runs: up from the lowest grid level to the highest, and down; EXTRA_MEAS go into both."""
    levels = measure.grid_levels(vdd)
    low, high = levels[0], levels[-1]
    runs = [step_run("up", low, high, vdd), step_run("down", high, low, vdd)]
    for run in runs:
        run.extra_meas += list(extra_meas)
    return runs


def figure_name(name, prefix):
    return name if name.startswith(prefix) else prefix + name


def report(runs, folders, vdd, corner, prefix=""):
    """Print the step runs' codes, stresses and decisions, and their figures with PREFIX on each name."""
    levels = measure.grid_levels(vdd)
    low, high = levels[0], levels[-1]
    print(f"steps at {corner}: TRIM {grid.TRIM} held fixed, {low:.4f} V and {high:.4f} V, "
          f"step of {EDGE_NS} ns at {step_ns():.2f} ns (m{STEP_CYCLE} of conversion {STEP_FRAME - 1})")
    codes, gate_min, vgs_max, decided = {}, [], [], []
    labels = ["start-up"] + [f"conversion {k}" for k in range(FRAMES)]
    for run, folder in zip(runs, folders):
        codes[run.name] = frame_codes(converter.read_codes(folder / "dout.txt"))
        stress = window_stress(converter.read_measures(folder / "measures.txt"))
        print(f"{run.name}: codes {' '.join(str(c) for c in codes[run.name])}, "
              f"CPU {analysis_seconds(folder / 'deck.log'):.0f} s")
        for label, (gate, vgs) in zip(labels, stress):
            print(f"{run.name} {label}: lowest gate {gate:.4f} V, largest pair VGS {vgs:.4f} V")
        gate_min.append(min(g for g, _ in stress))
        vgs_max.append(max(v for _, v in stress))
        rows = measure.read_table(folder / "decisions.txt", DECISION_COLUMNS)
        if len(rows) != len(DECISION_CYCLES):
            raise SystemExit(f"{run.name}: {len(rows)} decisions instead of {len(DECISION_CYCLES)}")
        for bit, (input_mv, time_ns) in zip(range(9, -1, -1), measure.conversion_decisions(rows, PERIOD / 2)):
            print(f"{run.name} second conversion after the step, bit {bit}: input {input_mv:+.3f} mV, "
                  f"decided in {time_ns:.3f} ns")
        decided.append(measure.decision_time_ns(rows, PERIOD / 2))

    up, down = codes["up"], codes["down"]
    figures = [("step_code_error_lsb", step_code_error(up, down)),
               ("first_code_error_lsb", step_error(up, down, STEP_FRAME)),
               ("up_first_code", up[STEP_FRAME]), ("down_first_code", down[STEP_FRAME]),
               ("t_decide_ns", f"{max(decided):.3f}"), ("gate_min_v", f"{min(gate_min):.4f}"),
               ("pair_vgs_max_v", f"{max(vgs_max):.4f}")]
    for name, value in figures:
        print(f"{figure_name(name, prefix)} = {value}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", choices=sorted(converter.CORNERS),
                        help="run outside signoff at this corner, into build/long/steps_CORNER")
    args = parser.parse_args()
    inputs = converter.bench_inputs(args.local, converter.ROOT / "build" / "long" / f"steps_{args.local}")
    runs = step_runs(inputs["vdd"])
    folders = converter.simulate_all(runs, inputs)
    report(runs, folders, inputs["vdd"], inputs["corner"])


if __name__ == "__main__":
    main()
