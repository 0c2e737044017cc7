#!/usr/bin/env python3
"""Run one of the project's command benches on the schematic cells, outside signoff.

The sign-off simulates the drawn comparator cells as extracted; this gives the schematic figures beside
them. It hands the bench the same corner header that signoff writes and the schematic leaf cells.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402

BENCHES = {"decision": ["python3", "benches/decision.py"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="typical", choices=sorted(converter.CORNERS))
    args = parser.parse_args()
    inputs = converter.local_inputs(args.corner, converter.ROOT / "build" / "schematic" / args.bench / args.corner)
    env = dict(os.environ, SIGNOFF_CORNER=args.corner, SIGNOFF_VDD=str(inputs["vdd"]),
               SIGNOFF_HEADER=inputs["header"], SIGNOFF_NETLIST=inputs["netlist"],
               SIGNOFF_DIR=str(inputs["folder"]))
    log = inputs["folder"] / "command.log"
    with open(log, "w") as out:
        done = subprocess.run(BENCHES[args.bench], cwd=converter.ROOT, env=env, stdout=out,
                              stderr=subprocess.STDOUT)
    print(f"{args.bench} at {args.corner} on the schematic cells:")
    print(log.read_text())
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
