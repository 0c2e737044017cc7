"""The offset-against-gate-level bench's own readings."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import offset_gate  # noqa: E402
import offset_loop  # noqa: E402


def test_slope_of_a_known_line():
    gates = [-150.0, -75.0, 0.0, 75.0, 150.0]
    offsets = [0.4 - 0.3 * g / 100 for g in gates]
    assert offset_gate.slope_per_100mv(gates, offsets) == pytest.approx(-0.3)


def test_slope_ignores_the_order_of_the_levels():
    gates = [-150.0, -75.0, 0.0, 75.0, 150.0]
    offsets = [1.2, 1.0, 0.9, 0.5, 0.1]
    forward = offset_gate.slope_per_100mv(gates, offsets)
    backward = offset_gate.slope_per_100mv(gates[::-1], offsets[::-1])
    assert forward == pytest.approx(backward)


def test_spread_of_known_samples():
    found = offset_gate.spread([1.0, -3.0, 2.0])
    assert found["worst"] == -3.0
    assert found["mean"] == pytest.approx(0.0)
    assert found["sigma"] == pytest.approx(math.sqrt(7.0))


def test_worst_in_both_orders():
    assert offset_gate.spread([-0.5, 0.2, 0.7])["worst"] == 0.7
    assert offset_gate.spread([0.7, 0.2, -0.5])["worst"] == 0.7
    assert offset_gate.spread([0.6, -0.9, 0.2])["worst"] == -0.9
    assert offset_gate.spread([0.2, -0.9, 0.6])["worst"] == -0.9


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        offset_gate.slope_per_100mv([-150.0, 0.0, 150.0], [0.1, float("nan"), 0.2])
    with pytest.raises(ValueError):
        offset_gate.slope_per_100mv([-150.0, 0.0, 150.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        offset_gate.slope_per_100mv([0.0, 0.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        offset_gate.spread([0.3])
    with pytest.raises(ValueError):
        offset_gate.spread([0.3, float("inf")])


def test_garbled_wave_file_fails(tmp_path):
    columns = len(offset_gate.PROBES)
    good = " ".join(["1e-9", "0.5"] * columns)
    (tmp_path / "search.txt").write_text(good + "\n" + good[: len(good) // 2] + "\n")
    with pytest.raises(ValueError):
        offset_loop.read_waves(tmp_path / "search.txt")


def test_processor_time_is_read_or_refused(tmp_path):
    (tmp_path / "cpu.txt").write_text("cpu_s 21.98\n")
    assert offset_gate.cpu_seconds(tmp_path) == pytest.approx(21.98)
    (tmp_path / "cpu.txt").write_text("cpu_s\n")
    with pytest.raises(ValueError):
        offset_gate.cpu_seconds(tmp_path)


def test_header_switches_mismatch_on_with_the_seed(tmp_path):
    text = offset_gate.header(tmp_path, "typical", 7).read_text()
    assert "mos_tt_mismatch" in text
    assert "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert ".option seed=7" in text
