#!/usr/bin/env python3
"""Decision bench: the comparator at plus and minus 1 mV at every grid level, octant edge and 191 LSB move."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import converter  # noqa: E402
import measure  # noqa: E402

CIRCUIT = converter.ROOT / "benches" / "decision.sp"
COLUMNS = ["case", "vh", "ve", "vh_held", "vh_second", "vdac_low", "vdac_high", "gate_plus", "gate_minus",
           "t_up", "t_dn"]
SETTLE_LEVEL = (0.565714, 0.5625)
PEDESTAL_GUESS = -0.008
SOLVER = ".option method=gear reltol=1e-4"


def cases():
    """(VH, E) as shares of VDD: grid levels, octant edges from both sides, 191 LSB moves."""
    found = []
    for k in range(8):
        level = 0.04 + k * 0.92 / 7
        found.append((level, (128 * int(level * 8) + 64) / 1024))
    for k in range(1, 8):
        found.append((k / 8, (128 * (k - 1) + 64) / 1024))
        found.append((k / 8, (128 * k + 64) / 1024))
    for k in range(7):
        found.append(((128 * k + 64 + 191) / 1024, (128 * k + 64) / 1024))
    for k in range(7):
        found.append(((128 * (k + 1) + 64 - 191) / 1024, (128 * (k + 1) + 64) / 1024))
    return found


def circuit(netlist):
    """The test circuit, with the schematic cells that the netlist does not already hold."""
    text = CIRCUIT.read_text()
    held = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = []
    for line in text.splitlines()[1:]:
        match = re.match(r"\.include\s+cells/(\w+)\.spice", line)
        if match and match.group(1).lower() in {h.lower() for h in held}:
            continue
        if match:
            line = f".include {converter.ROOT / 'cells' / (match.group(1) + '.spice')}"
        if line.strip() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


DEFAULTS = ".param vhx=0.5 vex=0.5 ped=0 ped2=0 settle=0 bp0={vdd} bn0={vdd}"


def deck(title, inputs, params, control):
    values = {"vhx": 0.5, "vex": 0.5, "ped": 0, "ped2": 0, "settle": 0, "bp0": "{vdd}", "bn0": "{vdd}"}
    values.update(params)
    text = circuit(inputs["netlist"])
    if DEFAULTS not in text:
        raise SystemExit(f"{CIRCUIT} lost its parameter line")
    body = text.replace(DEFAULTS, ".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    # VR and the gates start settled (review F1): at slow_cold 65 ns of reset from 0 V left them 9 mV short
    netlist = Path(inputs["netlist"]).read_text()
    start = converter.settled_comparator(netlist, inputs["vdd"], float(values["vex"]) * inputs["vdd"])
    bodies = converter.charged_bodies(netlist, "{bp0}", "{bn0}")
    return "\n".join([f"* {title}", f".include {inputs['header']}", f".include {inputs['netlist']}", body,
                      start, bodies, SOLVER, ".control", "set noaskquit", control, ".endc", ".end", ""])


SETTLE_CONTROL = """tran 20p 512n 0 0.5n uic
meas tran bp_settled find v(xcmp.bp) at=510n
meas tran bn_settled find v(xcmp.bn) at=510n
echo "$&bp_settled $&bn_settled" > bodies.txt"""

CASE_CONTROL = """tran 20p 117.6n 0 0.5n uic
meas tran vh_held find v(vh) at=96.4n
meas tran vh_before find v(vh) at=117.5n
let ped_now = vh_held - {vh} * {vdd}
let ped2_now = vh_before - {vh} * {vdd}
alterparam ped = $&ped_now
alterparam ped2 = $&ped2_now
reset
tran 20p 127.5n 0 0.5n uic
meas tran vh_first find v(vh) at=99.5n
meas tran vdac_low find v(vdac) at=99.5n
meas tran vh_second find v(vh) at=117.5n
meas tran vdac_high find v(vdac) at=117.5n
meas tran gate_plus find v(xcmp.gp) at=99.5n
meas tran gate_minus find v(xcmp.gn) at=99.5n
meas tran clk1 when v(cmp_clk)=0.6 rise=1
meas tran clk2 when v(cmp_clk)=0.6 rise=2
meas tran up_peak max v(xcmp.up) from=100n to=109n
meas tran dn_peak max v(xcmp.dn) from=118n to=127n
* a decision of the wrong sign, or none, counts as the whole evaluation phase
let t_up = 8.93
let t_dn = 8.93
if up_peak > 0.6
  meas tran up1 when v(xcmp.up)=0.6 rise=1 from=100n to=109n
  let t_up = (up1 - clk1) * 1e9
end
if dn_peak > 0.6
  meas tran dn2 when v(xcmp.dn)=0.6 rise=1 from=118n to=127n
  let t_dn = (dn2 - clk2) * 1e9
end
echo "{case} {vh} {ve} $&vh_first $&vh_second $&vdac_low $&vdac_high $&gate_plus $&gate_minus $&t_up $&t_dn" > case.txt"""


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    converter.spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    return folder


def read_bodies(folder):
    fields = (folder / "bodies.txt").read_text().split()
    if len(fields) != 2:
        raise ValueError(f"unreadable bodies in {folder}")
    return [float(x) for x in fields]


def main():
    inputs = converter.signoff_inputs()
    vdd = inputs["vdd"]
    base = inputs["folder"]

    # offset loop settles once
    vh, ve = SETTLE_LEVEL
    settle = write(base / "settle", deck("decision settle", inputs, {"vhx": vh, "vex": ve, "settle": 1},
                                         SETTLE_CONTROL))
    converter.run_deck(settle)
    bp, bn = read_bodies(settle)
    print(f"decision at {inputs['corner']}: bodies after 24 loop updates at TRIM 1, {bp:.4f} V and {bn:.4f} V")

    # every case from those bodies, side by side
    folders = []
    for index, (vh, ve) in enumerate(cases()):
        params = {"vhx": vh, "vex": ve, "settle": 0, "bp0": bp, "bn0": bn,
                  "ped": PEDESTAL_GUESS, "ped2": PEDESTAL_GUESS}
        control = CASE_CONTROL.format(case=index, vh=vh, ve=ve, vdd=vdd)
        folders.append(write(base / f"case{index}", deck(f"decision case {index}", inputs, params, control)))
    converter.run_decks(folders)

    table = base / "decision_cases.txt"
    table.write_text(" ".join(COLUMNS) + "\n" + "".join((f / "case.txt").read_text() for f in folders))
    rows = measure.read_table(table, COLUMNS)
    if len(rows) != len(folders):
        raise SystemExit(f"{len(rows)} decision cases instead of {len(folders)}")
    for r in rows:
        print(f"case {int(r['case'])}: VH {r['vh_held']:.4f} V, E at {r['ve'] * vdd:.4f} V, gates "
              f"{r['gate_plus']:.4f} and {r['gate_minus']:.4f} V, up {r['t_up']:.3f} ns, dn {r['t_dn']:.3f} ns")
    for name, value in measure.decision_figures(rows, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
