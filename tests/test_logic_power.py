"""The logic's power from Liberty: the default-group strip, the report reader and a one-flop known answer."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_power  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_default_group_beside_state_dependent_ones_goes():
    text, removed = logic_power.strip_default_internal_power((CASES / "flop.lib").read_text())
    assert removed == 1
    assert text.count("internal_power") == 5
    assert 'when : "D"' in text and 'when : "!D"' in text


def test_default_groups_of_other_pins_stay():
    text, _ = logic_power.strip_default_internal_power((CASES / "flop.lib").read_text())
    # the Q arc has no state-dependent twin, and C is another related pin than A
    assert '"0.030"' in text and '"0.002"' in text


def test_groups_nest_under_their_cell_and_pin():
    groups = logic_power.liberty_groups((CASES / "flop.lib").read_text())
    powers = [g for g in groups if g[0] == "internal_power"]
    assert len(powers) == 6
    assert powers[0][4] == (("library", "cut"), ("cell", "flop"), ("pin", "CLK"))


def test_unbalanced_liberty_fails():
    with pytest.raises(ValueError):
        logic_power.liberty_groups("library (x) { cell (y) { pin (A) { } }")
    with pytest.raises(ValueError):
        logic_power.liberty_groups("library (x) { } }")


def test_power_report_groups_and_total():
    groups = logic_power.read_power_report((CASES / "power_report.txt").read_text())
    assert groups["Total"][3] == pytest.approx(87.8e-6)
    assert groups["Sequential"][0] == pytest.approx(69.9e-6)
    assert logic_power.read_annotation((CASES / "power_report.txt").read_text()) == (690, 0)


def test_power_report_without_total_fails():
    text = (CASES / "power_report.txt").read_text()
    with pytest.raises(ValueError):
        logic_power.read_power_report("\n".join(l for l in text.splitlines() if not l.startswith("Total")))
    with pytest.raises(ValueError):
        logic_power.read_annotation("Group Internal\n")


def test_power_report_whose_groups_miss_the_total_fails():
    text = (CASES / "power_report.txt").read_text().replace("7.25e-05  82.6%", "3.63e-05  82.6%")
    with pytest.raises(ValueError):
        logic_power.read_power_report(text)


def test_one_flop_clocked_at_56_mhz(tmp_path):
    # D held low, Q low: the Liberty's state-dependent clock arcs give 10.81 + 10.70 fJ a cycle at the
    # smallest slew, 1.205 uW at 56 MHz. With the default group counted too it would read 3.0 uW.
    assert shutil.which("sta"), "OpenSTA is needed for the logic's power"
    liberty, removed = logic_power.stripped_liberty(tmp_path)
    assert removed > 50
    (tmp_path / "one.v").write_text(
        "module one(input clk, input d, input rb, output q);\n"
        "  sg13g2_dfrbpq_1 f(.CLK(clk), .D(d), .RESET_B(rb), .Q(q));\nendmodule\n")
    (tmp_path / "one.tcl").write_text("\n".join([
        f"read_liberty {liberty}", "read_verilog one.v", "link_design one",
        "create_clock -name clk -period 17.857 [get_ports clk]",
        "set_input_transition 0.0186 [all_inputs]",
        "set_power_activity -input_port rb -activity 0 -duty 1",
        "set_power_activity -input_port d -activity 0 -duty 0",
        "report_power -digits 6", ""]))
    done = subprocess.run(["sta", "-no_splash", "-exit", "one.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, check=True)
    total = logic_power.read_power_report(done.stdout)["Total"][3]
    assert total == pytest.approx(1.205e-6, rel=0.03)


def test_sdf_header_triples_get_a_typical_value():
    header = '(VOLTAGE 1.080::1.320)\n (PROCESS "1.000::1.000")\n (TEMPERATURE -40.000::125.000)\n'
    assert logic_power.header_with_typical(header) == (
        '(VOLTAGE 1.080:1.080:1.320)\n (PROCESS "1.000:1.000:1.000")\n (TEMPERATURE -40.000:-40.000:125.000)\n')


def test_sdf_delay_triples_stay():
    line = "(IOPATH A X (0.050:0.060:0.070) (0.040::0.045))"
    assert logic_power.header_with_typical(line) == line
