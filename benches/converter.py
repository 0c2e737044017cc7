"""Whole-converter decks: forsac_analog on transistors with forsac_ctrl under d_cosim."""
import fcntl
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["cells/cdac.spice", "cells/comparator.spice", "cells/forsac_analog.spice"]
MASTER_PERIOD_NS = 1e3 / 56.0
FRAME_CYCLES = 28
# The first m0 after reset: the clock edge after the release, one synchroniser edge, then m23 to m27.
FIRST_FRAME_CYCLES = 10
LOGIC_OUTPUTS = (["SAMPLE"] + [f"D{b}" for b in range(9, -1, -1)]
                 + ["DAC_RST", "SELP_H", "SELN_H", "G_RST", "OC_WIN", "EVAL", "CP_EN", "CP_PRE"])
DOUT = [f"DOUT{b}" for b in range(9, -1, -1)]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


@dataclass
class Run:
    """One transient of the whole converter."""
    name: str
    vin_points: list            # (time_ns, volts) pairs of the source behind 10 kOhm
    frames: int                 # conversions after reset
    vdd: float
    trim: int = 0
    oc_en: bool = True
    probes: list = field(default_factory=list)
    extra_meas: list = field(default_factory=list)


def frame_start_ns(frame):
    """Rising CLK edge of m0 for conversion number frame (0 is the first after reset)."""
    return CLOCK_DELAY_NS + (FIRST_FRAME_CYCLES + frame * FRAME_CYCLES) * MASTER_PERIOD_NS


# Largest time step. The print step alone would cap it at 0.1 ns, which doubles the run time and moves
# no decision time by more than 10 ps.
MAX_STEP_NS = 0.5
CLOCK_DELAY_NS = 5.0
SUPPLY_RAMP_NS = 20.0
RESET_RELEASE_NS = 60.0


def stop_ns(frames):
    return frame_start_ns(frames) + 2 * MASTER_PERIOD_NS


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cosim_binary(folder):
    """Compile the control logic for d_cosim into the run folder."""
    target = folder / "forsac_cosim.vvp"
    sources = [ROOT / "rtl" / "forsac_ctrl.sv", ROOT / "rtl" / "forsac_cosim.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in sources],
                   check=True, capture_output=True, text=True)
    return target


def deck(run, header, netlist, folder):
    """Text of the transient deck for one run."""
    vdd = run.vdd
    pwl = " ".join(f"{t:.4f}n {v:.6f}" for t, v in run.vin_points)
    trim_bits = [(run.trim >> b) & 1 for b in (2, 1, 0)]
    lines = [f"* forsac whole converter {run.name}",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in PARENTS]
    lines += [
        "",
        "* supply through its bond wire and decoupling, ramped up at the start",
        f"VSUP vsup 0 PWL(0 0 {SUPPLY_RAMP_NS}n {vdd})",
        "RSUP vsup vdd 0.5",
        "CSUP vdd 0 200p",
        "",
        "* sensor readout: 10 kOhm source impedance",
        f"VSRC src 0 PWL({pwl})",
        "RSRC src vin 10k",
        "",
        "* master clock, 56 MHz with 100 ps edges through 50 Ohm",
        f"VCLK clksrc 0 PULSE(0 {vdd} {CLOCK_DELAY_NS}n 100p 100p {MASTER_PERIOD_NS / 2 - 0.1:.4f}n "
        f"{MASTER_PERIOD_NS:.4f}n)",
        "RCLK clksrc clk 50",
        f"VRST rstsrc 0 PWL(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.2}n {vdd})",
        "RRST rstsrc rst_n 1k",
        f"VOCEN ocsrc 0 {vdd if run.oc_en else 0}",
        "ROCEN ocsrc oc_en 1k",
    ]
    for bit, value in zip((2, 1, 0), trim_bits):
        lines += [f"VTRIM{bit} trimsrc{bit} 0 {vdd * value}", f"RTRIM{bit} trimsrc{bit} trim{bit} 1k"]
    logic_nodes = " ".join(f"l_{n.lower()}" for n in LOGIC_OUTPUTS)
    out_nodes = " ".join(f"d_{n.lower()}" for n in LOGIC_OUTPUTS)
    dout_nodes = " ".join(f"d_{n.lower()}" for n in DOUT)
    lines += [
        "",
        "* control logic under d_cosim; every bridge drives one of the analog top's buffers",
        "* One threshold, because a band between in_low and in_high reads as x, and 0-x-1 is two",
        "* rising edges to the logic.",
        f".model to_logic adc_bridge in_low={0.5 * vdd:.3f} in_high={0.5 * vdd:.3f}",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        ".model forsac_ctrl d_cosim simulation=\"ivlng\" sim_args=[\"forsac_cosim.vvp\"]",
        "ABIN [clk rst_n dec oc_en] [d_clk d_rst_n d_dec d_oc_en] to_logic",
        f"ACTRL [d_clk d_rst_n d_dec d_oc_en] [{out_nodes} {dout_nodes} d_eoc] forsac_ctrl",
        f"ABOUT [{out_nodes}] [{logic_nodes}] to_analog",
        "",
        "* converter",
        "XADC vin clk " + logic_nodes + " trim2 trim1 trim0 dec vdd 0 forsac_analog",
        "",
        "* trtol back to its default: ngspice drops it to 1 beside XSPICE devices, which doubles the run time.",
        "* reltol 2e-4 gave the same codes and VDAC within 0.01 mV as 1e-4 with 19 % fewer loads (fast_hot).",
        ".option method=gear reltol=2e-4 xtrtol=7",
        ".control",
        "set noaskquit",
        "save " + " ".join(["vin", "v(vdd)", "i(VSUP)", "i(VSRC)"] + run.probes),
        f"tran 0.1n {stop_ns(run.frames):.3f}n 0 {MAX_STEP_NS}n uic",
    ]
    lines += run.extra_meas
    lines += [
        f"eprint d_eoc {dout_nodes} > {folder / 'dout.txt'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_codes(path):
    """Codes on DOUT at each rising EOC, from ngspice's eprint listing."""
    text = Path(path).read_text()
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 12 or not re.fullmatch(r"[0-9.eE+-]+", fields[0]):
            continue
        states = fields[1:]
        if any(s[0] not in "01" for s in states):
            continue
        rows.append((float(fields[0]), [int(s[0]) for s in states]))
    if not rows:
        raise ValueError(f"no DOUT listing in {path}")
    codes = []
    previous_eoc = 0
    for time, (eoc, *bits) in rows:
        if eoc == 1 and previous_eoc == 0:
            codes.append((time, int("".join(map(str, bits)), 2)))
        previous_eoc = eoc
    return codes


def signoff_inputs():
    """Corner, supply, header and cell netlist that signoff hands a command bench."""
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")


def simulate(run, inputs):
    """Write and run one deck in its own folder; return that folder."""
    folder = inputs["folder"] / run.name
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    cosim_binary(folder)
    (folder / "deck.sp").write_text(deck(run, inputs["header"], inputs["netlist"], folder))
    return run_deck(folder)


def retry_deck(text, attempt):
    """The deck for a further try after "timestep too small": half the reltol, then also trapezoidal."""
    tolerance = re.search(r"reltol=([0-9.eE+-]+)", text)
    if not tolerance or attempt > 2:
        return None
    text = text.replace(tolerance.group(0), f"reltol={float(tolerance.group(1)) / 2:g}", 1)
    if attempt == 2:
        if "method=gear" not in text:
            return None
        text = text.replace("method=gear", "method=trap", 1)
    return text


SLOT_FOLDER = ROOT / "build" / "ngspice-slots"
# Priority of this process's runs for the core slots: "normal", or "low" for runs that may only take a
# slot that no normal run is waiting for.
PRIORITY_VARIABLE = "FORSAC_SLOT_PRIORITY"
PRIORITIES = ("normal", "low")


def slot_priority():
    """The priority that the environment gives this process's runs; anything else than the two names fails."""
    value = os.environ.get(PRIORITY_VARIABLE, "normal")
    if value not in PRIORITIES:
        raise ValueError(f"{PRIORITY_VARIABLE} must be normal or low, not {value!r}")
    return value


def core_slot(count=None, folder=None, priority=None):
    """Hold one of COUNT slots, one a core, for as long as an ngspice run lasts; close the file to free it.

    signoff runs the corners and mismatch samples of a bench side by side, and each command bench runs
    its decks side by side, so without a common limit 64 runs shared 8 cores and each ran about 30 %
    slower for the shared caches. Every run of every bench started from this project takes a slot, an
    exclusive lock on one file of a common folder, and waits while all are taken.

    A normal run holds a shared lock on the folder's waiting file while it waits. A low-priority run
    takes a free slot only when it can lock that file alone, that is while no normal run waits, so
    the low runs (.ci/run gives them to the comparator's configuration beside the converter's) fill
    the slots that the normal runs leave idle. A normal run that starts to wait while low runs hold
    slots waits for the first of them to end.
    """
    count = count or os.cpu_count() or 1
    priority = priority or slot_priority()
    if priority not in PRIORITIES:
        raise ValueError(f"slot priority must be normal or low, not {priority!r}")
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    waiting = open(folder / "waiting", "a")
    try:
        if priority == "normal":
            fcntl.flock(waiting, fcntl.LOCK_SH)
        while True:
            if priority == "low":
                try:
                    fcntl.flock(waiting, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    time.sleep(0.2)
                    continue
                fcntl.flock(waiting, fcntl.LOCK_UN)
            for number in range(count):
                handle = open(folder / f"slot{number}", "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            time.sleep(0.2)
    finally:
        waiting.close()


def run_deck(folder):
    """Run deck.sp in its folder and fail on any ngspice error.

    A run at the comparator's balance point can stop with "timestep too small" where the arbiter
    resolves. Such a deck runs again at half its reltol, and once more with the trapezoidal method as
    well. Each stopped try's deck and log are kept beside it as tryN_deck.sp and tryN_deck.log.
    """
    folder = Path(folder)
    original = (folder / "deck.sp").read_text()
    spent = 0.0
    for attempt in (1, 2, 3):
        slot = core_slot()
        try:
            with open(folder / "deck.log", "w") as log:
                child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                         stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(child.pid, 0)
        finally:
            slot.close()
        # ngspice's own processor time over every try, for the sign-off's profile
        spent += usage.ru_utime + usage.ru_stime
        (folder / "cpu.txt").write_text(f"cpu_s {spent:.2f}\n")
        text = (folder / "deck.log").read_text(errors="replace")
        failed = os.waitstatus_to_exitcode(status) != 0 or re.search(
            r"^Error|[Tt]imestep too small|simulation\(s\) aborted", text, re.M)
        if not failed:
            return folder
        following = retry_deck(original, attempt) if re.search(r"[Tt]imestep too small", text) else None
        if following is None:
            raise RuntimeError(f"ngspice failed in {folder}; see deck.log")
        (folder / f"try{attempt}_deck.sp").write_text((folder / "deck.sp").read_text())
        (folder / f"try{attempt}_deck.log").write_text(text)
        (folder / "deck.sp").write_text(following)
    raise RuntimeError(f"ngspice failed in {folder} after three tries; see deck.log")


def side_by_side(function, items, share=1):
    """Apply function to every item in parallel threads, one ngspice run each, keeping the order.

    share below 1 leaves cores to the other instances that signoff runs at the same time.
    """
    from concurrent.futures import ThreadPoolExecutor
    workers = max(1, min(len(items), int((os.cpu_count() or 1) * share)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


def run_decks(folders, share=1):
    """Run the decks side by side, one ngspice thread each."""
    return side_by_side(run_deck, folders, share)


def simulate_all(runs, inputs):
    """Write and run the decks side by side, one ngspice thread each."""
    return side_by_side(lambda run: simulate(run, inputs), runs)


def simulate_long_first(long_runs, short_runs, inputs, poll_s=1.0, run=None):
    """Run the long decks side by side, and the short ones once every long deck holds its core slot.

    The corners of a bench run at once and their decks take the core slots in no set order, so a long
    deck that waits behind short ones ends late. run_deck writes deck.log once it holds a slot, so the
    short decks wait until each long deck's log is there or its run has ended. Returns the folders,
    long runs first.
    """
    from concurrent.futures import ThreadPoolExecutor
    run = run or simulate
    with ThreadPoolExecutor(max_workers=max(1, len(long_runs))) as pool:
        futures = [pool.submit(run, item, inputs) for item in long_runs]
        logs = [Path(inputs["folder"]) / item.name / "deck.log" for item in long_runs]
        while not all(log.exists() or future.done() for log, future in zip(logs, futures)):
            time.sleep(poll_s)
        short = side_by_side(lambda item: run(item, inputs), short_runs)
        return [future.result() for future in futures] + short


def read_measures(path):
    """Values that a deck's measures wrote as 'name value' lines."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"unreadable measure line in {path}: {line!r}")
        values[fields[0]] = float(fields[1])
    return values


LEAF_CELLS = ["sampler", "dac_driver", "level_shifter", "vr_divider", "preamp", "tdamp_pd", "charge_pump",
              "logic_buffer", "clock_gate"]
CORNERS = {"typical": ("tt", 1.2, 27, "typ"), "slow_cold": ("ss", 1.08, -40, "wcs"),
           "fast_hot": ("ff", 1.32, 85, "bcs")}


def local_inputs(corner, folder):
    """The same header and cell netlist that signoff writes, for the long runs made outside it."""
    process, vdd, temp, passives = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{passives}",
        f".lib {models / 'cornerCAP.lib'} cap_{passives}",
        f".temp {temp}", f".param vdd={vdd}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in LEAF_CELLS))
    return {"corner": corner, "vdd": vdd, "header": str(header), "netlist": str(netlist), "folder": folder}


def subcircuit_lines(netlist_text, name):
    """Element lines of one subcircuit of a netlist, continuation lines joined."""
    lines, inside = [], False
    for raw in netlist_text.splitlines():
        line = raw.strip()
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise ValueError(f"no subcircuit {name} in the netlist")


def settled_comparator(netlist_text, vdd, plate_v, instance="xcmp"):
    """Initial conditions that start the comparator's reset level and gates settled, for a deck run with uic.

    VR and both gates start at 0.3 VDD with the plates at PLATE_V. A MIM's charge sits on its internal
    node, the one beside its first terminal, so every MIM on VR or on a gate gets that node set too, to
    its first terminal's level. Kit MIMs are found by name whatever the extraction called them.
    """
    reset = 0.3 * vdd
    levels = {"vr": reset, "g": reset, "plate": plate_v, "vss": 0.0, "vdd": vdd}
    points = {f"{instance}.vr": reset, f"{instance}.gp": reset, f"{instance}.gn": reset}
    for cell, parent, watched in (("vr_divider", "xvr", ("vr",)), ("level_shifter", "xshp", ("g",)),
                                  ("level_shifter", "xshn", ("g",))):
        found = 0
        for line in subcircuit_lines(netlist_text, cell):
            words = line.split()
            if len(words) < 4 or words[3].lower() != "cap_cmim":
                continue
            plus, minus = words[1].lower(), words[2].lower()
            if plus not in watched and minus not in watched:
                continue
            if plus not in levels:
                raise ValueError(f"{cell}: {words[0]} has its first terminal on {words[1]}, of no known level")
            points[f"{instance}.{parent}.{words[0].lower()}.1"] = levels[plus]
            found += 1
        if not found:
            raise ValueError(f"{cell}: no MIM on {' or '.join(watched)}")
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in points.items())


def charged_bodies(netlist_text, bp, bn, instance="xcmp"):
    """.ic points that start both bodies charged: the body nets and the internal node of every pump MIM on them.

    The pump is read from the netlist when it holds the drawn cell, else from its schematic, so the
    extracted MIMs are found whatever the extraction called them.
    """
    try:
        lines = subcircuit_lines(netlist_text, "charge_pump")
    except ValueError:
        lines = subcircuit_lines((ROOT / "cells" / "charge_pump.spice").read_text(), "charge_pump")
    levels = {"bp": bp, "bn": bn}
    points = {f"{instance}.bp": bp, f"{instance}.bn": bn}
    charged = set()
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[3].lower() == "cap_cmim" and words[1].lower() in levels:
            points[f"{instance}.xpmp.{words[0].lower()}.1"] = levels[words[1].lower()]
            charged.add(words[1].lower())
    if charged != set(levels):
        raise ValueError(f"charge_pump: no MIM on {' or '.join(sorted(set(levels) - charged)).upper()}")
    return ".ic " + " ".join(f"v({node})={value}" for node, value in points.items())


def bench_inputs(local_corner=None, folder=None):
    """signoff's inputs, or local ones for a make target."""
    if local_corner:
        return local_inputs(local_corner, folder or ROOT / "build" / "long" / local_corner)
    return signoff_inputs()
