#!/usr/bin/env python3
"""Octant-edge run: DC inputs that the measured transfer puts 4 codes each side of every octant edge.

A first pass converts each edge's nominal input twice from reset and fits the transfer to the second
codes. The second pass converts the inputs that the fit puts at edge - 4 and edge + 4 twice from reset.
The first conversion stores the estimate E that the second one uses, so a case counts only when its two
first codes store the estimates of the two octants either side of the edge. Across a straddled edge the
second code must step by 8 plus or minus 1, because a shifter charge error would show there as a jump.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402

TRIM = 1
EDGES = [128 * k for k in range(1, 8)]
MARGIN = 4


def codes_of(runs, inputs):
    """First and second code of every run."""
    folders = converter.simulate_all(runs, inputs)
    codes = []
    for run, folder in zip(runs, folders):
        found = [c for _, c in converter.read_codes(folder / "dout.txt")]
        if len(found) < 2:
            raise RuntimeError(f"{run.name}: {len(found)} codes where two conversions were run")
        codes.append(found[:2])
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(converter.CORNERS))
    args = parser.parse_args()
    inputs = converter.bench_inputs(args.corner, converter.ROOT / "build" / "long" / "octant_edges")
    vdd = inputs["vdd"]
    lsb = vdd / 1024

    def run(name, vin_lsb):
        return converter.Run(name=name, vin_points=[(0, vin_lsb * lsb)], frames=2, vdd=vdd, trim=TRIM)

    first = codes_of([run(f"fit{edge}", edge) for edge in EDGES], inputs)
    targets = measure.edge_inputs({edge: [(edge, c[1])] for edge, c in zip(EDGES, first)}, MARGIN)
    offset, slope = measure.line_fit(EDGES, [c[1] for c in first])
    print(f"octant edges at {args.corner} on transistors (schematic cells), TRIM {TRIM}")
    print(f"first pass: code = {offset:.2f} + {slope:.5f} x input (LSB of the supply)")
    for edge, c in zip(EDGES, first):
        print(f"  input {edge}: codes {c[0]} then {c[1]}")

    cases = [run(f"edge{edge}_{side}", targets[edge][k]) for edge in EDGES
             for k, side in enumerate(("below", "above"))]
    second = codes_of(cases, inputs)
    failures = 0
    for n, edge in enumerate(EDGES):
        below, above = second[2 * n], second[2 * n + 1]
        straddled = measure.straddles(edge, below[0], above[0])
        step = above[1] - below[1]
        verdict = "pass" if straddled and abs(step - 8) <= 1 else "FAIL"
        failures += verdict == "FAIL"
        print(f"edge {edge}: inputs {targets[edge][0]:.2f} and {targets[edge][1]:.2f} LSB; "
              f"first codes {below[0]} and {above[0]} store E {measure.estimate_code(below[0])} and "
              f"{measure.estimate_code(above[0])} ({'straddled' if straddled else 'NOT straddled'}); "
              f"second codes {below[1]} and {above[1]}, step {step} ({verdict})")
    print(f"{failures} of {len(EDGES)} edges not straddled or outside 8 plus or minus 1 code")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
