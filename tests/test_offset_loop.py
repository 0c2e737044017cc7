"""The offset-loop bench's own readings."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import offset_loop  # noqa: E402


def test_search_code_to_offset():
    step = offset_loop.SEARCH_STEP_MV
    assert offset_loop.search_offset_mv(512) == pytest.approx(0.5 * step)
    assert offset_loop.search_offset_mv(511) == pytest.approx(-0.5 * step)
    assert offset_loop.search_offset_mv(544) == pytest.approx(32.5 * step)
    assert offset_loop.search_offset_mv(480) == pytest.approx(-31.5 * step)


def test_offset_is_taken_against_the_held_vh():
    # the search ends at code 544 around a 0.6 V source; VH was held 2 mV low
    step_v = offset_loop.SEARCH_STEP_MV * 1e-3
    # VH is read in the reset phase; during the last evaluation it is kicked 3 mV up
    first = 64
    t_reset = (offset_loop.rise_ns(first + offset_loop.SEARCH_BITS - 1) - 0.3) * 1e-9
    t_read = offset_loop.search_read_time(first)
    row = [0.0] * (len(offset_loop.PROBES) + 1)
    row[0] = t_reset - 1e-9
    row[5 + 1] = 0.6
    row[4 + 1] = 0.6 + 32 * step_v
    row[6 + 1] = 0.598
    reset_end = list(row)
    reset_end[0] = t_reset + 1e-10
    kicked = list(row)
    kicked[0] = t_read - 1e-9
    kicked[6 + 1] = 0.601
    after = list(kicked)
    after[0] = t_read + 1e-9
    rows = offset_loop.Waves([tuple(r) for r in (row, reset_end, kicked, after)])
    assert offset_loop.held_offset_mv(rows, first) == pytest.approx(32.5 * offset_loop.SEARCH_STEP_MV + 2.0)


@pytest.mark.parametrize("code", [0, 1023, 1024, -1])
def test_search_at_or_beyond_its_range_fails(code):
    with pytest.raises(ValueError):
        offset_loop.search_offset_mv(code)


def test_steps_hold_each_value_until_the_next_change():
    text = offset_loop.steps(1.0, [(10.0, 2.0), (20.0, 0.5)])
    values = [float(x.rstrip("n")) for x in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points == [(0.0, 1.0), (10.0, 1.0), (10.15, 2.0), (20.0, 2.0), (20.15, 0.5)]
    with pytest.raises(ValueError):
        offset_loop.steps(1.0, [(10.0, 2.0), (5.0, 0.5)])


def test_interpolation_and_its_range():
    rows = offset_loop.Waves([(0.0, 1.0, 2.0), (1.0, 3.0, 0.0)])
    assert offset_loop.value_at(rows, 0, 0.25) == pytest.approx(1.5)
    assert offset_loop.value_at(rows, 1, 0.25) == pytest.approx(1.5)
    assert offset_loop.value_at(rows, 0, 1.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        offset_loop.value_at(rows, 0, 1.5)


def test_wave_file_must_have_every_column(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 0 2\n")
    with pytest.raises(ValueError):
        offset_loop.read_waves(path)
    path.write_text(" ".join(["0 1"] * (len(offset_loop.PROBES) + 1)) + "\n" + "0 1 2\n")
    with pytest.raises(ValueError):
        offset_loop.read_waves(path)


def test_measure_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("gate_min 0.01\nvdac_stored 0.5\n")
    assert converter.read_measures(good) == {"gate_min": 0.01, "vdac_stored": 0.5}
    bad = tmp_path / "bad.txt"
    bad.write_text("gate_min\n")
    with pytest.raises(ValueError):
        converter.read_measures(bad)


def test_pump_window_opens_after_the_last_search_pulse(tmp_path):
    """The forced updates' window opens inside the low phase, after the falling edge that ends the
    search's last UP or DN, and before the first forced evaluation."""
    inputs = converter.local_inputs("typical", tmp_path)
    text = offset_loop.deck(0.6, 576, 1.2, 8, 1, tmp_path, inputs["header"], inputs["netlist"])
    line = next(l for l in text.splitlines() if l.startswith("VEN "))
    points = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(t.rstrip("n")) for t in points[0::2]]
    values = [float(v) for v in points[1::2]]
    plan = offset_loop.schedule(8)
    falling = offset_loop.rise_ns(plan["forced"]) - offset_loop.PERIOD / 2
    opening = next(t for t, v, before in zip(times[1:], values[1:], values) if before == 0 and v > 0 and t > falling - 1)
    assert falling + 1.0 < opening < offset_loop.rise_ns(plan["forced"]) - 2.0
