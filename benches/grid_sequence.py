#!/usr/bin/env python3
"""Grid in sequence: the eight grid levels converted one after another, two conversions each, the second scored.

The grid bench converts every level from reset. Here each level follows the last, so the scored codes
take whatever state the offset loop and the stored estimate hold after the previous level, as they do
in use. Two orders from reset cover the eight levels: each converts its first level `lead` times, then
every level of the order twice. The source moves in the hold of the conversion before a level's first
one, CHANGE_LEAD_NS before SAMPLE rises, so that conversion, the previous level's scored one, holds its
sample while the source moves.

The loop's three updates a frame leave alternate conversions either side of its null, so the phase of
that dither which a scored code meets follows the parity of its conversion number. Each order is run
with three and with four lead conversions, which puts every scored code at both phases, and in use noise
decides which phase each conversion meets. The figure is the worst fit error over every choice of one
of its two scored codes for each level. The grid bench runs these decks (benches/grid.py).
"""
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import grid  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS
ORDERS = {"low_high": (0, 7, 1, 6), "middle": (2, 5, 3, 4)}
LEADS = (3, 4)
SAMPLE_RISE_CYCLE = 27
# 14 master cycles: m13 of the conversion before, its fifth decision
CHANGE_LEAD_NS = 250.0
EDGE_NS = 0.2
SAMPLING_CYCLE = 4


def frames(lead):
    """Conversions of one run: the lead ones, then two for each of the order's four levels."""
    return lead + 2 * 4


def first_frame(position, lead):
    """Conversion number of the first conversion of the level at this position of an order."""
    return 0 if position == 0 else lead + 2 * position


def scored_frame(position, lead):
    return lead + 2 * position + 1


def change_ns(position, lead):
    """The source's move to the level at this position: in the hold before its first conversion."""
    before = first_frame(position, lead) - 1
    return converter.frame_start_ns(before) + SAMPLE_RISE_CYCLE * PERIOD - CHANGE_LEAD_NS


def source_points(volts, lead):
    """Source behind the 10 kOhm: the first level from reset, then each move with a 0.2 ns edge."""
    points = [(0.0, volts[0])]
    for position in range(1, len(volts)):
        t = change_ns(position, lead)
        points += [(t, volts[position - 1]), (t + EDGE_NS, volts[position])]
    return points


def sampling_measures(order, lead):
    """VIN at each scored conversion's sampling instant, where SAMPLE falls at m4."""
    lines = []
    for position in range(len(order)):
        at = converter.frame_start_ns(scored_frame(position, lead)) + SAMPLING_CYCLE * PERIOD
        lines.append(f"meas tran vin_{position} find v(vin) at={at:.3f}n")
    lines.append(f"echo \"{' '.join(f'$&vin_{k}' for k in range(len(order)))}\" > sampled.txt")
    return lines + ["rusage time"]


def sequence_run(name, order, levels, vdd, lead):
    volts = [levels[k] for k in order]
    return converter.Run(name=name, vin_points=source_points(volts, lead), frames=frames(lead), vdd=vdd,
                         trim=grid.TRIM, extra_meas=sampling_measures(order, lead))


def scored_codes(codes, lead):
    """The second code of every level of an order, from one code per conversion."""
    codes = steps.frame_codes(codes, frames(lead))
    return [codes[scored_frame(position, lead)] for position in range(4)]


def residuals_lsb(levels, scored):
    """Each level's code less the least-squares line through all eight."""
    offset, slope = measure.line_fit(levels, scored)
    return [code - (offset + slope * v) for v, code in zip(levels, scored)]


def worst_choice(levels, choices):
    """Worst fit error over every choice of one scored code for each level, and the codes that give it.

    choices holds, for each level, the codes it was scored at (one for each phase of the dither).
    """
    if len(choices) != len(levels) or any(not codes for codes in choices):
        raise ValueError("every level needs at least one scored code")
    worst_error, worst_codes = None, None
    for codes in itertools.product(*[sorted(set(c)) for c in choices]):
        error = measure.fit_error_lsb(levels, list(codes))
        if worst_error is None or error > worst_error:
            worst_error, worst_codes = error, list(codes)
    return worst_error, worst_codes


def read_sampled(path, count):
    words = Path(path).read_text().split()
    if len(words) != count:
        raise ValueError(f"{path}: {len(words)} sampled inputs instead of {count}")
    return [float(w) for w in words]


def sequence_runs(levels, vdd):
    """Both orders with three and with four lead conversions, and the (order, lead) of each run."""
    plan = [(order, lead) for lead in LEADS for order in ORDERS]
    runs = [sequence_run(f"{name}_lead{lead}", ORDERS[name], levels, vdd, lead) for name, lead in plan]
    return runs, plan


def report(runs, plan, folders, levels, corner, prefix=""):
    """Print every run's codes and each level's scored codes, and the figures with PREFIX on each name."""
    print(f"grid in sequence at {corner}: TRIM {grid.TRIM} held fixed, "
          f"{' and '.join(str(lead) for lead in LEADS)} conversions of the first level, then each level twice, "
          f"the source moved {CHANGE_LEAD_NS:.0f} ns before SAMPLE rises")
    scored = {lead: [None] * len(levels) for lead in LEADS}
    settle = []
    for run, (name, lead), folder in zip(runs, plan, folders):
        order = ORDERS[name]
        listing = converter.read_codes(folder / "dout.txt")
        codes = steps.frame_codes(listing, frames(lead))
        sampled = read_sampled(folder / "sampled.txt", len(order))
        print(f"{run.name}: levels {' '.join(str(k) for k in order)}, codes {' '.join(str(c) for c in codes)}, "
              f"CPU {steps.analysis_seconds(folder / 'deck.log'):.0f} s")
        for position, (level, code) in enumerate(zip(order, scored_codes(listing, lead))):
            scored[lead][level] = code
            settle.append((sampled[position] - levels[level]) * 1e3)
    for lead in LEADS:
        if None in scored[lead]:
            raise SystemExit("the orders do not cover every grid level")
        print(f"{lead} lead conversions: scored codes {' '.join(str(c) for c in scored[lead])}, "
              f"fit error {measure.fit_error_lsb(levels, scored[lead]):.3f} LSB")
    error, codes = worst_choice(levels, [[scored[lead][k] for lead in LEADS] for k in range(len(levels))])
    for index, (vin, code, residual) in enumerate(zip(levels, codes, residuals_lsb(levels, codes))):
        print(f"level {index}: source {vin:.4f} V, worst choice {code}, {residual:+.2f} LSB from the line")
    print(f"{steps.figure_name('fit_error_lsb', prefix)} = {error:.3f}")
    print(f"{steps.figure_name('vin_settle_mv', prefix)} = {measure.worst(settle):.3f}")
    return error
