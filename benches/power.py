#!/usr/bin/env python3
"""Power bench: conversions of the 48.8 kHz sine on transistors, and the logic's share from Liberty."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import flow  # noqa: E402
import logic  # noqa: E402
import logic_power  # noqa: E402

SINE_HZ = 48.8e3
AMPLITUDE = 0.46      # of VDD: 92% of full scale
CONVERSIONS = 8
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


def main():
    inputs = converter.signoff_inputs()
    vdd = inputs["vdd"]
    runs = []
    for index in range(CONVERSIONS):
        # conversion 1 of each run is the measured one, sampled index conversions after the zero crossing
        shift = converter.frame_start_ns(1) - index * 500.0
        start, end = converter.frame_start_ns(1), converter.frame_start_ns(2)
        measures = [f"let p_supply = -v(vsup) * i(VSUP)",
                    f"let p_source = -v(src) * i(VSRC)",
                    f"meas tran e_supply integ p_supply from={start:.3f}n to={end:.3f}n",
                    f"meas tran e_source integ p_source from={start:.3f}n to={end:.3f}n",
                    "echo \"supply_j $&e_supply\" > measures.txt",
                    "echo \"source_j $&e_source\" >> measures.txt"]
        runs.append(converter.Run(name=f"conversion{index}", frames=2, vdd=vdd, trim=TRIM,
                                  vin_points=sine_points(vdd, shift, converter.stop_ns(2)),
                                  probes=["v(vsup)", "v(src)"], extra_meas=measures))
    folders = converter.simulate_all(runs, inputs)

    supply, source = [], []
    for folder in folders:
        values = converter.read_measures(folder / "measures.txt")
        supply.append(values["supply_j"] / 500e-9 * 1e6)
        source.append(values["source_j"] / 500e-9 * 1e6)
    mean_supply = sum(supply) / len(supply)
    mean_source = sum(source) / len(source)
    print(f"power at {inputs['corner']}, TRIM {TRIM} fixed: analog supply {mean_supply:.2f} uW, "
          f"input source {mean_source:.3f} uW, mean of {CONVERSIONS} conversions")
    print(f"power_analog_uw = {mean_supply + mean_source:.3f}")
    print(f"power_supply_uw = {mean_supply:.3f}")
    print(f"power_source_uw = {mean_source:.3f}")

    # The kit has Liberty at 1.2 V and 25 C only among the three corners, so the total stands at typical.
    if inputs["corner"] != "typical":
        print(f"the logic's share is taken at typical only, so no total at {inputs['corner']}")
        return
    logic_uw, groups, annotated, left = logic_share_uw(inputs["folder"] / "logic_power")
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
