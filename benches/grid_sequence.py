#!/usr/bin/env python3
"""Grid in sequence: the eight grid levels converted one after another, two conversions each, the second scored.

The grid bench converts every level from reset. Here each level follows the last, so the scored codes
take whatever state the offset loop and the stored estimate hold after the previous level, as they do
in use. Two runs from reset cover the eight levels: each converts its first level LEAD times, then every
level of its order twice. The source moves in the hold of the conversion before a level's first one,
CHANGE_LEAD_NS before SAMPLE rises, so that conversion, the previous level's scored one, holds its
sample while the source moves.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import grid  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS
ORDERS = {"low_high": (0, 7, 1, 6), "middle": (2, 5, 3, 4)}
LEAD = 3
FRAMES = LEAD + 2 * 4
SAMPLE_RISE_CYCLE = 27
# 14 master cycles: m13 of the conversion before, its fifth decision
CHANGE_LEAD_NS = 250.0
EDGE_NS = 0.2
SAMPLING_CYCLE = 4


def first_frame(position):
    """Conversion number of the first conversion of the level at this position of an order."""
    return 0 if position == 0 else LEAD + 2 * position


def scored_frame(position):
    return LEAD + 2 * position + 1


def change_ns(position):
    """The source's move to the level at this position: in the hold before its first conversion."""
    before = first_frame(position) - 1
    return converter.frame_start_ns(before) + SAMPLE_RISE_CYCLE * PERIOD - CHANGE_LEAD_NS


def source_points(volts):
    """Source behind the 10 kOhm: the first level from reset, then each move with a 0.2 ns edge."""
    points = [(0.0, volts[0])]
    for position in range(1, len(volts)):
        t = change_ns(position)
        points += [(t, volts[position - 1]), (t + EDGE_NS, volts[position])]
    return points


def sampling_measures(order):
    """VIN at each scored conversion's sampling instant, where SAMPLE falls at m4."""
    lines = []
    for position in range(len(order)):
        at = converter.frame_start_ns(scored_frame(position)) + SAMPLING_CYCLE * PERIOD
        lines.append(f"meas tran vin_{position} find v(vin) at={at:.3f}n")
    lines.append(f"echo \"{' '.join(f'$&vin_{k}' for k in range(len(order)))}\" > sampled.txt")
    return lines + ["rusage time"]


def sequence_run(name, order, levels, vdd):
    volts = [levels[k] for k in order]
    return converter.Run(name=name, vin_points=source_points(volts), frames=FRAMES, vdd=vdd, trim=grid.TRIM,
                         extra_meas=sampling_measures(order))


def scored_codes(codes):
    """The second code of every level of an order, from one code per conversion."""
    codes = steps.frame_codes(codes, FRAMES)
    return [codes[scored_frame(position)] for position in range(4)]


def residuals_lsb(levels, scored):
    """Each level's code less the least-squares line through all eight."""
    offset, slope = measure.line_fit(levels, scored)
    return [code - (offset + slope * v) for v, code in zip(levels, scored)]


def read_sampled(path, count):
    words = Path(path).read_text().split()
    if len(words) != count:
        raise ValueError(f"{path}: {len(words)} sampled inputs instead of {count}")
    return [float(w) for w in words]


def main():
    inputs = converter.signoff_inputs()
    vdd = inputs["vdd"]
    levels = measure.grid_levels(vdd)
    runs = [sequence_run(name, order, levels, vdd) for name, order in ORDERS.items()]
    folders = converter.simulate_all(runs, inputs)
    print(f"grid in sequence at {inputs['corner']}, schematic and extracted cells as configured: TRIM {grid.TRIM} "
          f"held fixed, {LEAD} conversions of the first level, then each level twice, the source moved "
          f"{CHANGE_LEAD_NS:.0f} ns before SAMPLE rises")
    scored = [None] * len(levels)
    settle = []
    for run, (name, order), folder in zip(runs, ORDERS.items(), folders):
        listing = converter.read_codes(folder / "dout.txt")
        codes = steps.frame_codes(listing, FRAMES)
        sampled = read_sampled(folder / "sampled.txt", len(order))
        print(f"{name}: levels {' '.join(str(k) for k in order)}, codes {' '.join(str(c) for c in codes)}, "
              f"CPU {steps.analysis_seconds(folder / 'deck.log'):.0f} s")
        for position, (level, code) in enumerate(zip(order, scored_codes(listing))):
            scored[level] = code
            settle.append((sampled[position] - levels[level]) * 1e3)
    if None in scored:
        raise SystemExit("the orders do not cover every grid level")
    for index, (vin, code, error) in enumerate(zip(levels, scored, residuals_lsb(levels, scored))):
        print(f"level {index}: source {vin:.4f} V, scored code {code}, {error:+.2f} LSB from the line")
    print(f"fit_error_lsb = {measure.fit_error_lsb(levels, scored):.3f}")
    print(f"vin_settle_mv = {measure.worst(settle):.3f}")


if __name__ == "__main__":
    main()
