"""Power of the control logic from the kit's Liberty, with the activity of the converter's own frame."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TYPICAL_LIBERTY = KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [KIT_CELLS / "verilog" / "sg13g2_stdcell.v", KIT_CELLS / "verilog" / "sg13g2_udp.v"]
RTL = [ROOT / "rtl" / "forsac_ctrl.sv"]
SDC = ROOT / "rtl" / "forsac_ctrl.sdc"
TOP = "forsac_ctrl"


def liberty_groups(text):
    """Every group of a Liberty text as (kind, name, start, end, parents), end just past its closing brace."""
    groups, stack = [], []
    header = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*$")
    position, length = 0, len(text)
    statement_start = 0
    while position < length:
        char = text[position]
        if text.startswith("/*", position):
            close = text.find("*/", position + 2)
            if close < 0:
                raise ValueError("Liberty comment without its end")
            position = close + 2
            continue
        if char == '"':
            close = text.find('"', position + 1)
            if close < 0:
                raise ValueError("Liberty string without its end")
            position = close + 1
            continue
        if char in ";}":
            if char == "}":
                if not stack:
                    raise ValueError("unbalanced brace in Liberty text")
                kind, name, start, parents = stack.pop()
                groups.append((kind, name, start, position + 1, parents))
            statement_start = position + 1
        elif char == "{":
            words = header.search(text[statement_start:position].strip())
            if not words:
                raise ValueError(f"unreadable Liberty group header near offset {statement_start}")
            stack.append((words.group(1), words.group(2).strip().strip('"'), statement_start,
                          tuple((kind, name) for kind, name, _, _ in stack)))
            statement_start = position + 1
        position += 1
    if stack:
        raise ValueError("Liberty text ends inside a group")
    return groups


def strip_default_internal_power(text):
    """The Liberty text without the when-less internal_power groups that stand beside state-dependent ones.

    OpenSTA adds such a default group to the state-dependent groups of the same pin and related pin, so
    a flop's clock energy counts about twice. The state-dependent groups cover every reachable state,
    so the default adds nothing in Liberty's own meaning. Returns the text and how many groups went.
    """
    by_key = {}
    for kind, _, start, end, parents in liberty_groups(text):
        if kind != "internal_power":
            continue
        body = text[start:end]
        related = re.search(r'related_pin\s*:\s*"?([^";]*)"?\s*;', body)
        conditional = re.search(r"\bwhen\s*:", body) is not None
        key = (parents, related.group(1).strip() if related else None)
        by_key.setdefault(key, []).append((conditional, start, end))
    removed = [(start, end) for entries in by_key.values() if any(c for c, _, _ in entries)
               for conditional, start, end in entries if not conditional]
    for start, end in sorted(removed, reverse=True):
        text = text[:start] + text[end:]
    return text, len(removed)


def synthesise(folder, liberty=TYPICAL_LIBERTY, sources=RTL):
    """forsac_ctrl mapped onto the kit's cells by Yosys; returns the netlist's path."""
    netlist = folder / f"{TOP}_synth.v"
    script = "; ".join([
        "read_verilog -sv " + " ".join(str(s) for s in sources),
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ])
    done = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"synthesis of {TOP} failed; see {folder / 'yosys.log'}\n{done.stderr[-2000:]}")
    if re.search(r"\\\$_", netlist.read_text()):
        raise RuntimeError(f"the synthesised netlist {netlist} keeps unmapped cells")
    return netlist


POWER_LINE = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+"
                        r"(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\S+%)?\s*$")


def read_power_report(text):
    """Groups of OpenSTA's report_power as {group: (internal, switching, leakage, total)} in watts."""
    groups = {}
    for line in text.splitlines():
        found = POWER_LINE.match(line.strip())
        if found:
            try:
                groups[found.group(1)] = tuple(float(found.group(k)) for k in range(2, 6))
            except ValueError:
                raise ValueError(f"unreadable power line: {line!r}")
    if "Total" not in groups:
        raise ValueError("no Total line in the power report")
    total = groups["Total"][3]
    parts = sum(values[3] for group, values in groups.items() if group != "Total")
    if any(v != v or v < 0 for values in groups.values() for v in values) or abs(parts - total) > 0.02 * total + 1e-12:
        raise ValueError("the power report's groups don't add up to its total")
    return groups


def read_annotation(text):
    """Pins that the VCD annotated and those it left out, from report_activity_annotation."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", text, re.M)
    left = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not annotated or not left:
        raise ValueError("no activity annotation summary in the power report")
    return int(annotated.group(1)), int(left.group(1))


def report_power(folder, liberty, netlist, spef, vcd, scope):
    """OpenSTA's report_power of the routed netlist with the VCD's activity; returns the report's text.

    The clock is timed through its tree and the extracted wires load their drivers.
    """
    if not SDC.exists():
        raise RuntimeError(f"no timing constraints at {SDC}")
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {TOP}",
        f"read_spef {spef}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        f"read_vcd -scope {scope} {vcd}",
        "report_activity_annotation",
        "report_power -digits 6",
        "",
    ]))
    done = subprocess.run(["sta", "-no_splash", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True)
    (folder / "power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^Error", done.stdout + done.stderr, re.M):
        raise RuntimeError(f"OpenSTA failed; see {folder / 'power.log'}")
    return done.stdout


def write_sdf(folder, odb, spef, liberty=TYPICAL_LIBERTY):
    """The routed block's delays at the Liberty's corner as an SDF that Icarus can apply; returns its path."""
    sdf = folder / f"{TOP}.sdf"
    script = folder / "sdf.tcl"
    script.write_text("\n".join([
        f"read_db {odb}",
        f"read_liberty {liberty}",
        f"read_spef {spef}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        f"write_sdf -divider . -include_typ {sdf}",
        "",
    ]))
    done = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True)
    (folder / "sdf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not sdf.exists() or re.search(r"^\[?ERROR", done.stdout + done.stderr, re.M):
        raise RuntimeError(f"OpenROAD wrote no SDF; see {folder / 'sdf.log'}")
    sdf.write_text(header_with_typical(sdf.read_text()))
    return sdf


def header_with_typical(text):
    """The SDF with its header's min::max triples given the minimum as typical, which Icarus needs."""
    return re.sub(r"\((VOLTAGE|TEMPERATURE|PROCESS) (\"?)([-0-9.]+)::([-0-9.]+)(\"?)\)",
                  lambda m: f"({m[1]} {m[2]}{m[3]}:{m[3]}:{m[4]}{m[5]})", text)


def stripped_liberty(folder, liberty=TYPICAL_LIBERTY):
    """A run-time copy of the Liberty without the default groups that OpenSTA would add twice."""
    text, removed = strip_default_internal_power(Path(liberty).read_text())
    if removed == 0:
        raise RuntimeError(f"{liberty}: no default internal_power group found beside state-dependent ones")
    copy = folder / Path(liberty).name
    copy.write_text(text)
    return copy, removed


def tool_check():
    missing = [tool for tool in ("yosys", "iverilog", "vvp", "sta", "openroad") if not shutil.which(tool)]
    if missing:
        raise RuntimeError(f"the logic's power needs {', '.join(missing)}")
