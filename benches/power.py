#!/usr/bin/env python3
"""Power bench: conversions of the 48.8 kHz sine on transistors, and the logic's share from Liberty."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import flow  # noqa: E402
import logic  # noqa: E402
import logic_power  # noqa: E402

SINE_HZ = 48.8e3
AMPLITUDE = 0.46      # of VDD: 92% of full scale
CONVERSIONS = 8
# two runs of four measured conversions each: half the transient of eight runs of two, in half the
# time that one run of eight would take on its core
RUNS = 2
PER_RUN = CONVERSIONS // RUNS
TRIM = 1

# the logic's activity: the same tone through the logic bench on the routed block with its delays, 50 us
LOGIC_CONVERSIONS = 100
FLOW_CORES = 4
SETTLE_NS = 3.0       # output settling that the constraints allow after each clock edge


def sine_points(vdd, shift_ns, stop_ns, step_ns=5.0):
    points = []
    t = 0.0
    while t <= stop_ns + step_ns:
        phase = 2 * math.pi * SINE_HZ * (t - shift_ns) * 1e-9
        points.append((t, vdd / 2 + AMPLITUDE * vdd * math.sin(phase)))
        t += step_ns
    return points


def logic_share_uw(folder):
    """Power of the routed control logic at the typical Liberty corner, from the frame's own activity.

    The block goes through the stock flow first, so the clock tree, the buffers and the wires count.
    """
    folder.mkdir(parents=True, exist_ok=True)
    logic_power.tool_check()
    run = folder / "flow"
    flow.write_run(run)
    flow.run_flow(run, FLOW_CORES)
    results = flow.stage_folder(run, "results")
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    sdf = logic_power.write_sdf(folder, results / "6_final.odb", spef)

    output = logic.simulate(folder, "activity", [netlist, logic.STANDIN], logic.BENCHES / "logic_tb.sv",
                            plusargs=["mode=sine", f"conversions={LOGIC_CONVERSIONS}", "vcd=activity.vcd",
                                      f"sdf={sdf}", f"settle_ns={SETTLE_NS}"], netlist=True, timed=True)
    if logic.read_count(output, "logic_tb", "failures") != 0:
        raise RuntimeError(f"the logic bench failed while recording the activity; see {folder / 'activity.log'}")
    converted = logic.read_count(output, "logic_tb", "conversions")
    if converted < LOGIC_CONVERSIONS:
        raise RuntimeError(f"the activity holds {converted} conversions, not {LOGIC_CONVERSIONS}")

    liberty, _ = logic_power.stripped_liberty(folder)
    report = logic_power.report_power(folder, liberty, netlist, spef, folder / "activity.vcd", "logic_tb/dut")
    annotated, left = logic_power.read_annotation(report)
    if annotated == 0:
        raise RuntimeError("the VCD annotated no pin of the netlist")
    groups = logic_power.read_power_report(report)
    return groups["Total"][3] * 1e6, groups, annotated, left


def sequence_run(index, vdd):
    """Run INDEX of the tone: reset, one conversion before the measured ones, then PER_RUN measured."""
    measures = ["let p_supply = -v(vsup) * i(VSUP)", "let p_source = -v(src) * i(VSRC)"]
    for k in range(1, PER_RUN + 1):
        start, end = converter.frame_start_ns(k), converter.frame_start_ns(k + 1)
        measures += [f"meas tran e_supply{k} integ p_supply from={start:.3f}n to={end:.3f}n",
                     f"meas tran e_source{k} integ p_source from={start:.3f}n to={end:.3f}n"]
    lines = [f"supply_j{k} $&e_supply{k}" for k in range(1, PER_RUN + 1)]
    lines += [f"source_j{k} $&e_source{k}" for k in range(1, PER_RUN + 1)]
    measures += [f"echo \"{line}\" {'>' if n == 0 else '>>'} measures.txt" for n, line in enumerate(lines)]
    frames = PER_RUN + 1
    shift = converter.frame_start_ns(1) - index * PER_RUN * 500.0
    return converter.Run(name=f"sequence{index}", frames=frames, vdd=vdd, trim=TRIM,
                         vin_points=sine_points(vdd, shift, converter.stop_ns(frames)),
                         probes=["v(vsup)", "v(src)"], extra_meas=measures)


def main():
    inputs = converter.signoff_inputs()
    vdd = inputs["vdd"]
    # Each run converts the tone from reset as the converter does at 2 MS/s, PER_RUN + 1 times, and its
    # conversions 1 to PER_RUN are measured, each over its own 500 ns frame. Run r's conversion k samples
    # r * PER_RUN + k - 1 conversions after the zero crossing, so the runs together measure CONVERSIONS
    # conversions one after another on the tone.
    runs = [sequence_run(r, vdd) for r in range(RUNS)]
    # The logic's share goes through the stock flow while the transients run.
    with ThreadPoolExecutor(max_workers=1) as pool:
        transients = pool.submit(converter.simulate_all, runs, inputs)
        logic = logic_share_uw(inputs["folder"] / "logic_power") if inputs["corner"] == "typical" else None
        folders = transients.result()
    supply, source = [], []
    for folder in folders:
        values = converter.read_measures(folder / "measures.txt")
        supply += [values[f"supply_j{k}"] / 500e-9 * 1e6 for k in range(1, PER_RUN + 1)]
        source += [values[f"source_j{k}"] / 500e-9 * 1e6 for k in range(1, PER_RUN + 1)]
    mean_supply = sum(supply) / len(supply)
    mean_source = sum(source) / len(source)
    print(f"power at {inputs['corner']}, TRIM {TRIM} fixed: analog supply {mean_supply:.2f} uW, "
          f"input source {mean_source:.3f} uW, mean of {CONVERSIONS} conversions")
    print(f"power_analog_uw = {mean_supply + mean_source:.3f}")
    print(f"power_supply_uw = {mean_supply:.3f}")
    print(f"power_source_uw = {mean_source:.3f}")

    # The kit has Liberty at 1.2 V and 25 C only among the three corners, so the total stands at typical.
    if logic is None:
        print(f"the logic's share is taken at typical only, so no total at {inputs['corner']}")
        return
    logic_uw, groups, annotated, left = logic
    print(f"logic, routed with its delays, from {logic_power.TYPICAL_LIBERTY.name}: sequential {groups['Sequential'][3] * 1e6:.2f} uW, "
          f"combinational {groups['Combinational'][3] * 1e6:.2f} uW, clock {groups['Clock'][3] * 1e6:.2f} uW, "
          f"{annotated} pins annotated from the VCD, {left} not")
    print(f"power_logic_uw = {logic_uw:.3f}")
    print(f"power_uw = {mean_supply + mean_source + logic_uw:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, logic.BenchError, flow.FlowError) as error:
        sys.exit(f"power: {error}")
