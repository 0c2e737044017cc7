#!/usr/bin/env python3
"""Flow bench: forsac_ctrl through the kit's stock OpenROAD flow, with its routing and timing read back."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "forsac_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
LIBERTY = {
    "slow": KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# floorplan
# The platform's power ring sits about 17 um outside the core, so the core keeps 20 um from the die edge.
DIE_UM = 140
CORE_MARGIN_UM = 20
PLACE_DENSITY = 0.60

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}

# corners
# The kit's Liberty replaces the platform's older copy, so the flow repairs against what we time.
export CORNERS = {corners}
export SLOW_LIB_FILES = {slow_lib}
export FAST_LIB_FILES = {fast_lib}
export TYP_LIB_FILES = {typical_lib}
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan and placement
export DIE_AREA = 0 0 {die} {die}
export CORE_AREA = {margin} {margin} {core_end} {core_end}
export PLACE_DENSITY = {density}
export MAKE_TRACKS = {run}/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree too. Timing is repaired after the tree in our own
# step, which reads the SDC again so that the ports are timed through the built tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree drives 43 flops at 56 MHz, and with the default buf_4 it took a third of the logic's power.
# Unit buffers cut it from 45 to 31 uW and still meet timing.
export CTS_BUF_LIST = sg13g2_buf_1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = {run}/post_cts.tcl
export FORSAC_SDC = {sdc}

# routing and fill
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FASTROUTE_TCL = {run}/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
"""

# The platform's tracks miss the cells' grid (sites of 0.48 um, rows of 9 x 0.42 um). Tracks on that
# grid route the block in about a third of the time.
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

POST_CTS = """\
set ::clock_tree_built 1
source $::env(FORSAC_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
"""


class FlowError(Exception):
    pass


def write_run(run):
    run.mkdir(parents=True)
    core_end = DIE_UM - CORE_MARGIN_UM
    (run / "config.mk").write_text(CONFIG.format(
        design=DESIGN, platform=PLATFORM, rtl=ROOT / "rtl" / f"{DESIGN}.sv", sdc=ROOT / "rtl" / f"{DESIGN}.sdc",
        corners=" ".join(CORNERS), slow_lib=LIBERTY["slow"], fast_lib=LIBERTY["fast"],
        typical_lib=LIBERTY["typical"], die=DIE_UM, margin=CORE_MARGIN_UM, core_end=core_end,
        density=f"{PLACE_DENSITY:.2f}", run=run))
    (run / "make_tracks.tcl").write_text(MAKE_TRACKS)
    (run / "fastroute.tcl").write_text(FASTROUTE)
    (run / "post_cts.tcl").write_text(POST_CTS)


def run_flow(run, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(run))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={run / 'config.mk'}",
               f"WORK_HOME={run}", f"NUM_CORES={cores}"]
    log = run / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=run, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"the flow stopped with exit code {status} after {seconds:.0f} s; end of {log}:\n"
                        + "\n".join(tail))
    return seconds


def stage_folder(run, kind):
    return run / kind / PLATFORM / DESIGN / "base"


# routing
def count_drc_report(text):
    """Violations listed in the detailed router's DRC report, which is empty when the block is clean."""
    count, open_entry = 0, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if open_entry:
                raise ValueError("DRC report entry without its bbox line")
            count, open_entry = count + 1, True
        elif line[0] in " \t" and open_entry:
            if line.strip().startswith("bbox"):
                open_entry = False
        else:
            raise ValueError(f"unreadable line in the DRC report: {line!r}")
    if open_entry:
        raise ValueError("DRC report ends inside an entry")
    return count


ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def read_route_metrics(text):
    """DRC errors and antenna-violating nets from the detailed-route stage's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}")
    values = []
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ValueError(f"route metrics have no count {key} (found {value!r})")
        values.append(value)
    return tuple(values)


def route_violations(drc_report, metrics_text):
    """DRC violations plus antenna-violating nets; the report and the metrics must agree on the DRC count."""
    listed = count_drc_report(drc_report)
    drc_errors, antenna_nets = read_route_metrics(metrics_text)
    if listed != drc_errors:
        raise ValueError(f"the DRC report lists {listed} violations but the metrics count {drc_errors}")
    return drc_errors, antenna_nets


# timing
# The tree's dummy loads drive no net, so they stay unannotated and are not counted. An unannotated
# input port counts, as do drivers that are only partly annotated.
STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
set bare 0
foreach name [split $annotation "\n"] {{
    set name [string trim $name]
    if {{$name eq "" || [string match "Found *" $name]}} continue
    set pin [get_pins -quiet $name]
    if {{$pin ne ""}} {{
        set net [$pin net]
        if {{$net ne "NULL" && [llength [get_pins -of_objects $net]] > 1}} {{ incr bare }}
    }} else {{
        incr bare
    }}
}}
puts "loaded nets without parasitics $bare"

report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
BARE_LINE = re.compile(r"^loaded nets without parasitics (\S+)\s*$", re.M)


def read_timing_report(text):
    """Worst setup and hold slack (ns) of one corner's OpenSTA run, as {"setup": x, "hold": y}."""
    bare = BARE_LINE.findall(text)
    if len(bare) != 1 or not bare[0].isdigit():
        raise ValueError("the timing report has no readable parasitic annotation count")
    if int(bare[0]):
        raise ValueError(f"{bare[0]} loaded nets have no parasitics, so the timing is not of the routed block")
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        found = [value for line_kind, value in SLACK_LINE.findall(text) if line_kind == kind]
        if len(found) != 1:
            raise ValueError(f"the timing report has {len(found)} 'worst slack {kind}' lines, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"unreadable {check} slack {found[0]!r}")
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ValueError(f"{check} slack {found[0]} is no path's slack")
        slacks[check] = value
    return slacks


def worst_slacks(by_corner):
    """The worst setup and hold slack over the corners, from {corner: {"setup": x, "hold": y}}."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ValueError(f"no timing for the {' and '.join(missing)} corner")
    return {check: min(by_corner[corner][check] for corner in CORNERS) for check in ("setup", "hold")}


def time_corner(run, corner):
    results = stage_folder(run, "results")
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    folder = run / "timing"
    folder.mkdir(exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=LIBERTY[corner], netlist=results / "6_final.v", design=DESIGN, spef=results / "6_final.spef",
        sdc=ROOT / "rtl" / f"{DESIGN}.sdc"))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True)
    log = folder / f"{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise FlowError(f"OpenSTA failed at the {corner} corner; see {log}")
    try:
        return read_timing_report(done.stdout)
    except ValueError as error:
        raise FlowError(f"{log}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--local", action="store_true", help="run in build/flow instead of $SIGNOFF_DIR")
    parser.add_argument("--cores", type=int, default=min(4, os.cpu_count() or 1), help="NUM_CORES for the flow")
    args = parser.parse_args(argv)

    if args.local:
        run = ROOT / "build" / "flow"
    elif os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        print("flow: SIGNOFF_DIR is not set; use --local to run in build/flow", file=sys.stderr)
        return 2
    if run.exists():
        shutil.rmtree(run)

    try:
        write_run(run)
        seconds = run_flow(run, args.cores)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow wall time: {seconds:.0f} s on {args.cores} cores")

    # Each figure stands alone, so a report that can't be read withholds only its own.
    failed = False
    try:
        drc_report = stage_folder(run, "reports") / "5_route_drc.rpt"
        metrics = stage_folder(run, "logs") / "5_2_route.json"
        for path in (drc_report, metrics):
            if not path.is_file():
                raise FlowError(f"the flow wrote no {path}")
        try:
            drc_errors, antenna_nets = route_violations(drc_report.read_text(), metrics.read_text())
        except ValueError as error:
            raise FlowError(f"{drc_report.name} and {metrics.name}: {error}")
        print(f"routing: {drc_errors} DRC violations after detailed routing, {antenna_nets} nets with antenna violations")
        print(f"route_violations = {drc_errors + antenna_nets}")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        failed = True

    try:
        by_corner = {}
        for corner in CORNERS:
            by_corner[corner] = time_corner(run, corner)
            print(f"{corner} corner ({LIBERTY[corner].name}): setup slack {by_corner[corner]['setup']:.3f} ns, "
                  f"hold slack {by_corner[corner]['hold']:.3f} ns")
        worst = worst_slacks(by_corner)
        print(f"setup_slack_ns = {worst['setup']:.3f}")
        print(f"hold_slack_ns = {worst['hold']:.3f}")
    except (FlowError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
