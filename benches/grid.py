#!/usr/bin/env python3
"""Grid bench: eight DC inputs from reset, two conversions each, the second scored.

The lowest and highest levels are converted by the step bench's two runs, which start from reset at
those levels and step to the other one only after the second conversion's code is out (m26 of
conversion 1). Up to the step each is the same deck as the level's own run, so the bench scores their
second codes for the grid and their later conversions for the step rows (figures named step_*),
and runs six decks of two conversions and two of four instead of eight and two.

The bench also runs the grid in sequence (benches/grid_sequence.py), whose figures are named
sequence_*. Its four decks convert eleven or twelve times each, so they take their cores first and the
short decks fill the others around them.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402

GATES = ["v(xadc.xcmp.gp)", "v(xadc.xcmp.gn)"]
TAIL = "v(xadc.xcmp.xpre.tail)"
VDAC = "v(xadc.vdac)"
# the measures of the scored conversion, in the level runs and in the step runs
MEASURES = "measures.txt"
STEP_MEASURES = "grid_measures.txt"


def scored_measures(file_name):
    """Gates and pair over the scored conversion's decisions (m3 to m24), and the stored estimate."""
    first = converter.frame_start_ns(1)
    period = converter.MASTER_PERIOD_NS
    window = f"from={first + 3 * period:.3f}n to={first + 24 * period:.3f}n"
    stored = first - 0.3
    return [
        f"meas tran gp_min min {GATES[0]} {window}",
        f"meas tran gn_min min {GATES[1]} {window}",
        f"let vgs_p = {TAIL} - {GATES[0]}",
        f"let vgs_n = {TAIL} - {GATES[1]}",
        f"meas tran vgs_p_max max vgs_p {window}",
        f"meas tran vgs_n_max max vgs_n {window}",
        f"meas tran vdac_stored find {VDAC} at={stored:.3f}n",
        f"echo \"gate_min $&gp_min\" > {file_name}",
        f"echo \"gate_min_minus $&gn_min\" >> {file_name}",
        f"echo \"vgs_plus $&vgs_p_max\" >> {file_name}",
        f"echo \"vgs_minus $&vgs_n_max\" >> {file_name}",
        f"echo \"vdac_stored $&vdac_stored\" >> {file_name}",
    ]


def level_run(index, vin, vdd):
    return converter.Run(name=f"level{index}", vin_points=[(0, vin)], frames=2, vdd=vdd, trim=TRIM,
                         probes=GATES + [TAIL, VDAC], extra_meas=scored_measures(MEASURES))


# fixed step until the production trim chooses one
TRIM = 1


def main():
    import grid_sequence
    import steps
    inputs = converter.signoff_inputs()
    vdd = inputs["vdd"]
    levels = measure.grid_levels(vdd)
    sequence, plan = grid_sequence.sequence_runs(levels, vdd)
    inner = [level_run(k, v, vdd) for k, v in enumerate(levels) if 0 < k < len(levels) - 1]
    stepped = steps.step_runs(vdd, scored_measures(STEP_MEASURES))
    every = converter.simulate_long_first(sequence, inner + stepped, inputs)
    sequence_folders, folders = every[:len(sequence)], every[len(sequence):]
    # level 0 is the up run's start, the top level the down run's
    by_level = ([(folders[-2], STEP_MEASURES)] + [(folder, MEASURES) for folder in folders[:-2]]
                + [(folders[-1], STEP_MEASURES)])
    print(f"grid at {inputs['corner']}: TRIM {TRIM} held fixed, no trim procedure yet")

    scored, gate_min, vgs_max, estimate_error = [], [], [], []
    for index, (vin, (folder, measures)) in enumerate(zip(levels, by_level)):
        listing = converter.read_codes(folder / "dout.txt")
        codes = steps.frame_codes(listing)[:2] if measures == STEP_MEASURES else [code for _, code in listing]
        if len(codes) != 2:
            raise SystemExit(f"level {index}: {len(codes)} conversions instead of 2")
        values = converter.read_measures(folder / measures)
        ideal = measure.estimate_code(codes[0]) / 1024 * vdd
        scored.append(codes[1])
        gate_min.append(min(values["gate_min"], values["gate_min_minus"]))
        vgs_max.append(max(values["vgs_plus"], values["vgs_minus"]))
        estimate_error.append((values["vdac_stored"] - ideal) * 1e3)
        print(f"level {index}: vin {vin:.4f} V, codes {codes[0]} {codes[1]}, "
              f"VDAC at end of m27 {values['vdac_stored']:.4f} V against ideal estimate {ideal:.4f} V")

    print(f"fit_error_lsb = {measure.fit_error_lsb(levels, scored):.3f}")
    print(f"gate_min_v = {min(gate_min):.4f}")
    print(f"pair_vgs_max_v = {max(vgs_max):.4f}")
    print(f"vdac_estimate_error_mv = {measure.worst(estimate_error):.2f}")
    steps.report(stepped, folders[-2:], vdd, inputs["corner"], prefix="step_")
    grid_sequence.report(sequence, plan, sequence_folders, levels, inputs["corner"], prefix="sequence_")


if __name__ == "__main__":
    main()
