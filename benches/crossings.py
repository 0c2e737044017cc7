#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings that the sign-off's three corners leave out.

The first crossing is exactly signoff's slow_cold at 1.32 V, so signoff sim runs it and leaves the decks
and the extracted cell netlist. The other crossings run those decks with the corner lines swapped, and
the decision bench runs on the same netlist with the header that signoff would write.
"""
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402

ROOT = converter.ROOT
FOLDER = ROOT / "build" / "crossings"
CONFIG = "signoff/forsac.toml"
CROSSINGS = {"slow_cold_high_supply": ("ss", 1.32, -40, "wcs"), "fast_hot_low_supply": ("ff", 1.08, 85, "bcs"),
             "slow_mos_bcs_passives": ("ss", 1.08, -40, "bcs"), "fast_mos_wcs_passives": ("ff", 1.32, 85, "wcs")}
FIRST = "slow_cold_high_supply"
DECKS = ["sampler", "pump", "noise"]
POSTS = {"noise": ["python3", "benches/noise_post.py"]}
RUNS_AT_ONCE = 3
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b(?!\s*=)|simulation\(s\) aborted|[Tt]imestep too small", re.M)

# decision.py runs its cases as wide as os.cpu_count() allows; here it sees three cores and takes its
# slots from the crossings' own three, which the decks share.
CAPPED = ("import os, runpy, sys; sys.path.insert(0, 'benches'); import converter; "
          "free = converter.core_slot; converter.core_slot = lambda: free(3, 'build/crossings/slots'); "
          "os.cpu_count = lambda: 3; runpy.run_path('benches/decision.py', run_name='__main__')")


def header(name):
    process, vdd, temp, passives = CROSSINGS[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{passives}",
                "CAP": f"cap_{passives}", "HBT": f"hbt_{passives}", "DIO": f"dio_{process}"}
    lines = [f"* run at {process}, {vdd} V, {temp} C, res {passives}, cap {passives}, hbt {passives}"]
    lines += [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 ", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def swap_corner(text, name):
    """A deck of the first crossing with its corner lines and every supply parameter set to this crossing's.

    signoff writes the supply both in the header and again after the control block, and the last
    .param wins, so both go."""
    body = text[text.index(".include cells.spice"):]
    vdd = CROSSINGS[name][1]
    body = re.sub(r"^\.param vdd=\S+\s*$", f".param vdd={vdd}", body, flags=re.M)
    return header(name) + body


def rows():
    """Rows of the spec that judge these benches, as (figure, row name, limit words, check)."""
    found = []
    for path in ("signoff/forsac.limits.toml", CONFIG):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            bench, figure = row["figure"].split(".")
            if bench not in DECKS + ["decision"] or row.get("samples") or row.get("stretch"):
                continue
            low, high = row.get("min"), row.get("max")
            words = " ".join(([f">= {low}"] if low is not None else []) + ([f"<= {high}"] if high is not None else []))
            found.append((bench, figure, row["name"], f"{words} {row['unit']}",
                          lambda value, low=low, high=high: (low is None or value >= low)
                          and (high is None or value <= high)))
    return found


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan)\s*$", text, re.M)}


def first_crossing():
    """signoff sim at slow_cold and 1.32 V; each run's folder is linked as the crossing's bench folder."""
    out = FOLDER / FIRST / "signoff"
    start = time.time()
    subprocess.run(["signoff", "sim", CONFIG, *DECKS, "-j", str(RUNS_AT_ONCE), "--corner", "slow_cold",
                    "--at", "vdd=1.32", "--out", str(out)], cwd=ROOT)
    results = {}
    for bench in DECKS:
        run = out / "spec" / bench / "slow_cold_vdd_1.32"
        link = FOLDER / FIRST / bench
        link.unlink(missing_ok=True)
        link.symlink_to(run.relative_to(link.parent))
        text = "".join((run / log).read_text() for log in ("run.log", "post.log") if (run / log).exists())
        seconds = (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
        results[FIRST, bench] = (figures(text), seconds, None, None if figures(text) else "no figures")
    print(f"signoff sim at slow_cold, 1.32 V: {time.time() - start:.0f} s")
    return results


def run_deck(name, bench):
    """A deck of the first crossing with its corner lines swapped."""
    template = FOLDER / FIRST / "signoff" / "spec" / bench / "slow_cold_vdd_1.32"
    folder = FOLDER / name / bench
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(template, folder, ignore=shutil.ignore_patterns("*.log", "*.txt", "*.cmd"))
    (folder / "run.sp").write_text(swap_corner((folder / "run.sp").read_text(), name))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER / FIRST / "signoff" / "spice"), SIGNOFF_DIR=str(folder))
    slot = converter.core_slot(RUNS_AT_ONCE, FOLDER / "slots")
    try:
        start = time.time()
        with open(folder / "run.log", "w") as log:
            child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                     stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(child.pid, 0)
        seconds = time.time() - start
    finally:
        slot.close()
    text = (folder / "run.log").read_text(errors="replace")
    fault = ERROR.search(text) or os.waitstatus_to_exitcode(status)
    if bench in POSTS and not fault:
        done = subprocess.run(POSTS[bench], cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        text += done.stdout
        fault = done.returncode
    cpu = usage.ru_utime + usage.ru_stime
    return figures(text), seconds, cpu, f"see {folder}/run.log" if fault else None


def run_decision(name):
    """The decision bench through the environment that signoff gives a command bench."""
    process, vdd, temp, passives = CROSSINGS[name]
    folder = FOLDER / name / "decision"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* {name}\n" + header(name))
    shutil.copy(FOLDER / FIRST / "signoff" / "spec" / "sampler" / "slow_cold_vdd_1.32" / "cells.spice", folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(FOLDER / FIRST / "signoff" / "spice"), OPENBLAS_NUM_THREADS="1",
               SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
               SIGNOFF_RES=passives, SIGNOFF_CAP=passives, SIGNOFF_HBT=passives, SIGNOFF_SEED="",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"))
    start = time.time()
    with open(folder / "command.log", "w") as log:
        child = subprocess.Popen(["python3", "-c", CAPPED], cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    text = (folder / "command.log").read_text(errors="replace")
    fault = os.waitstatus_to_exitcode(status) != 0
    return (figures(text), time.time() - start, usage.ru_utime + usage.ru_stime,
            f"see {folder}/command.log" if fault else None)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    results = first_crossing()

    # the rest, all through the crossings' three slots
    others = [(name, bench) for name in CROSSINGS if name != FIRST for bench in DECKS]
    with ThreadPoolExecutor(max_workers=len(others) + len(CROSSINGS)) as pool:
        decisions = {(name, "decision"): pool.submit(run_decision, name) for name in CROSSINGS}
        decks = {key: pool.submit(run_deck, *key) for key in others}
        for key, future in (decks | decisions).items():
            results[key] = future.result()

    # figures against the rows
    for name in CROSSINGS:
        process, vdd, temp, passives = CROSSINGS[name]
        print(f"\n{name}: {process} MOS, {vdd} V, {temp} C, {passives} passives")
        for bench in DECKS + ["decision"]:
            values, seconds, cpu, fault = results[name, bench]
            cpu_words = f", {cpu:.0f} CPU-s" if cpu is not None else ""
            print(f"  {bench}: {seconds:.0f} s{cpu_words}" + (f", failed: {fault}" if fault else ""))
            for row_bench, figure, row, limit, within in rows():
                if row_bench != bench:
                    continue
                value = values.get(figure)
                verdict = "none" if value is None else "pass" if within(value) else "miss"
                shown = "-" if value is None else f"{value:.4g}"
                print(f"    {row:22} {figure:20} {shown:>10}  {limit:16} {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
