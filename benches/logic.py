#!/usr/bin/env python3
"""Logic bench: forsac_ctrl's self-checking bench and reset test in Icarus, on the RTL and the synthesised netlist."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_power  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
STANDIN = BENCHES / "analog_standin.sv"
VIEWS = ("rtl", "netlist")

# the whole check sequence converts this many inputs; fewer means the bench stopped early
CHECK_CONVERSIONS = 2442


class BenchError(Exception):
    pass


def read_count(text, bench, name):
    """The one "bench: name = N" line of a simulation's output, as an integer."""
    found = re.findall(rf"^{bench}: {name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{bench} printed {len(found)} lines of {name}, not one")
    try:
        value = int(found[0])
    except ValueError:
        raise BenchError(f"{bench} printed an unreadable {name}: {found[0]!r}")
    if value < 0:
        raise BenchError(f"{bench} printed a negative {name}: {value}")
    return value


def simulate(folder, name, design, bench, plusargs=(), netlist=False, timed=False):
    """Compile one bench around the design's sources in Icarus and run it; returns its output.

    A timed netlist takes its delays from an SDF named in the plusargs; an untimed one runs with zero delay.
    """
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    if timed:
        command += ["-gspecify", "-ginterconnect"] + [str(model) for model in logic_power.CELL_MODELS]
    elif netlist:
        # the cells' specify blocks hold only zero delays, and Icarus can't read all of them
        command += ["-gno-specify"] + [str(model) for model in logic_power.CELL_MODELS]
    command += [str(source) for source in design] + [str(bench)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.exists():
        raise BenchError(f"Icarus could not compile {name}:\n{compiled.stderr[-3000:]}")
    ran = subprocess.run(["vvp", "-n", str(binary)] + [f"+{arg}" for arg in plusargs], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{name} stopped with exit code {ran.returncode}; see {folder / (name + '.log')}")
    if re.search(r"SDF ERROR", ran.stdout + ran.stderr):
        raise BenchError(f"{name} could not apply all of its SDF; see {folder / (name + '.log')}")
    return ran.stdout


def design_sources(folder, view, rtl, standin):
    if view == "rtl":
        return [rtl, standin], False
    netlist_folder = folder / "synthesis"
    netlist_folder.mkdir(exist_ok=True)
    try:
        netlist = logic_power.synthesise(netlist_folder, sources=[rtl])
    except RuntimeError as error:
        raise BenchError(str(error))
    return [netlist, standin], True


def run_view(folder, view, rtl, standin):
    """Failures of the logic bench and unknowns of the reset test on one view of the design."""
    design, netlist = design_sources(folder, view, rtl, standin)
    output = simulate(folder, f"logic_{view}", design, BENCHES / "logic_tb.sv", netlist=netlist)
    failures = read_count(output, "logic_tb", "failures")
    conversions = read_count(output, "logic_tb", "conversions")
    if conversions < CHECK_CONVERSIONS:
        failures += 1
        print(f"{view}: the bench stopped after {conversions} of {CHECK_CONVERSIONS} conversions")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{view}: {line}")
    output = simulate(folder, f"reset_{view}", design, BENCHES / "reset_tb.sv", netlist=netlist)
    unknowns = read_count(output, "reset_tb", "reset_unknowns")
    for line in output.splitlines():
        if line.startswith("UNKNOWN"):
            print(f"{view}: {line}")
    print(f"{view}: {conversions} conversions, {failures} failed checks, {unknowns} unknown looks after reset")
    return failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true", help="run in build/logic instead of $SIGNOFF_DIR")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "forsac_ctrl.sv")
    parser.add_argument("--standin", type=Path, default=STANDIN)
    parser.add_argument("--views", default=",".join(VIEWS), help="rtl, netlist or both")
    args = parser.parse_args(argv)

    if args.local:
        folder = ROOT / "build" / "logic"
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    else:
        print("logic: SIGNOFF_DIR is not set; use --local to run in build/logic", file=sys.stderr)
        return 2
    views = [view for view in args.views.split(",") if view]
    if not views or any(view not in VIEWS for view in views):
        print(f"logic: views must be among {', '.join(VIEWS)}", file=sys.stderr)
        return 2
    missing = [tool for tool in ("iverilog", "vvp", "yosys") if not shutil.which(tool)]
    if missing:
        print(f"logic: {', '.join(missing)} not found", file=sys.stderr)
        return 1
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    failures = unknowns = 0
    try:
        for view in views:
            view_failures, view_unknowns = run_view(folder, view, args.rtl.resolve(), args.standin.resolve())
            failures += view_failures
            unknowns += view_unknowns
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
