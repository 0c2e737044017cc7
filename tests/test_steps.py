"""The step bench's own readings."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import steps  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS


def listing(path, codes, shift_ns=2.0):
    """An eprint listing with one rising EOC per code, at each conversion's m24 edge."""
    rows = ["**** Results Data ****", "", "0.000000000e+00" + "    0s" * 11]
    for k, code in enumerate(codes):
        bits = [f"{(code >> b) & 1}s" for b in range(9, -1, -1)]
        rise = converter.frame_start_ns(k) + 24 * PERIOD + shift_ns
        rows.append(f"{rise * 1e-9:.9e}    1s    " + "    ".join(bits))
        rows.append(f"{(rise + 4 * PERIOD) * 1e-9:.9e}    0s    " + "    ".join(bits))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_step_falls_while_both_plates_sit_on_the_dac():
    t = steps.step_ns()
    assert converter.frame_start_ns(1) + 25 * PERIOD < t < converter.frame_start_ns(2) - PERIOD
    up = steps.step_run("up", 0.048, 1.152, 1.2).vin_points
    assert up == [(0.0, 0.048), (t, 0.048), (pytest.approx(t + 0.2), 1.152)]


def test_stress_windows_cover_the_run():
    spans = steps.windows()
    assert spans[0][0] == 0.0
    assert spans[-1][1] == pytest.approx(converter.stop_ns(steps.FRAMES))
    assert all(a[1] == b[0] for a, b in zip(spans, spans[1:]))
    assert len(spans) == steps.FRAMES + 1


def test_score_is_the_second_code_after_the_step():
    up = [41, 42, 700, 981]
    down = [982, 983, 300, 45]
    # up: 981 against 983, down: 45 against 42
    assert steps.step_code_error(up, down) == 3
    assert steps.step_error(up, down, 2) == 283


@pytest.mark.parametrize("up, down, worst", [([41, 42, 700, 990], [983, 983, 300, 43], 7),
                                             ([41, 42, 700, 984], [983, 983, 300, 49], 7)])
def test_score_takes_the_worst_direction(up, down, worst):
    assert steps.step_code_error(up, down) == worst
    assert steps.step_code_error(down, up) == worst


def test_score_needs_every_conversion():
    with pytest.raises(ValueError):
        steps.step_code_error([41, 42, 981], [982, 983, 300, 45])


def test_codes_from_a_listing(tmp_path):
    path = listing(tmp_path / "dout.txt", [41, 42, 700, 981])
    assert steps.frame_codes(converter.read_codes(path)) == [41, 42, 700, 981]


def test_a_missing_conversion_fails(tmp_path):
    path = listing(tmp_path / "dout.txt", [41, 42, 700])
    with pytest.raises(ValueError):
        steps.frame_codes(converter.read_codes(path))


def test_a_code_out_of_its_frame_fails(tmp_path):
    path = listing(tmp_path / "dout.txt", [41, 42, 700, 981], shift_ns=-PERIOD)
    with pytest.raises(ValueError):
        steps.frame_codes(converter.read_codes(path))


def test_a_garbled_listing_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("0.0 0s 1s\nno listing here\n")
    with pytest.raises(ValueError):
        steps.frame_codes(converter.read_codes(path))
    with pytest.raises(FileNotFoundError):
        converter.read_codes(tmp_path / "absent.txt")


def measures(plus, minus, vgs_plus, vgs_minus):
    values = {}
    for k in range(steps.FRAMES + 1):
        values.update({f"gate_min_plus_{k}": plus, f"gate_min_minus_{k}": minus,
                       f"vgs_plus_{k}": vgs_plus, f"vgs_minus_{k}": vgs_minus})
    return values


def test_stress_picks_the_lower_gate_and_larger_vgs_in_both_orders():
    values = measures(0.21, -0.35, 1.12, 0.84)
    assert steps.window_stress(values)[0] == (-0.35, 1.12)
    values = measures(-0.35, 0.21, 0.84, 1.12)
    assert steps.window_stress(values)[0] == (-0.35, 1.12)
    values["gate_min_plus_3"] = -0.52
    assert steps.window_stress(values)[3] == (-0.52, 1.12)


def test_stress_with_a_missing_or_empty_measure_fails():
    values = measures(0.21, -0.35, 1.12, 0.84)
    del values["vgs_minus_2"]
    with pytest.raises(ValueError):
        steps.window_stress(values)
    values = measures(0.21, float("nan"), 1.12, 0.84)
    with pytest.raises(ValueError):
        steps.window_stress(values)


def test_measures_written_by_the_deck_cover_every_window():
    names = [line.split()[1].strip('"') for line in steps.stress_measures() if line.startswith("echo")]
    assert set(names) == set(measures(0, 0, 0, 0))


def test_analysis_time_from_the_log(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("No. of Data Rows : 10128\nTotal analysis time (seconds) = 212.5\n")
    assert steps.analysis_seconds(log) == pytest.approx(212.5)
    log.write_text("No. of Data Rows : 10128\n")
    with pytest.raises(ValueError):
        steps.analysis_seconds(log)


def test_decisions_are_timed_in_the_scored_conversion():
    windows = [steps.decision_window(k) for k in range(len(steps.DECISION_CYCLES))]
    first = converter.frame_start_ns(steps.STEP_FRAME + 1)
    assert len(windows) == 10
    assert windows[0][0] < first + 5 * PERIOD < windows[0][1]
    assert windows[-1][0] < first + 23 * PERIOD < windows[-1][1] < first + 24 * PERIOD
    assert all(b[0] - a[0] == pytest.approx(2 * PERIOD) for a, b in zip(windows, windows[1:]))


def test_decision_measures_write_every_column_of_every_decision():
    lines = steps.decision_measures(1.08)
    rows = [line for line in lines if line.startswith("echo") and ">> decisions.txt" in line]
    assert len(rows) == 10
    assert all(len(row.split('"')[1].split()) == len(steps.DECISION_COLUMNS) for row in rows)
    assert any("=0.5400" in line for line in lines)


def test_the_step_runs_hold_the_grid_levels_past_the_scored_conversion():
    import grid
    vdd = 1.2
    levels = steps.measure.grid_levels(vdd)
    up, down = steps.step_runs(vdd, grid.scored_measures(grid.STEP_MEASURES))
    assert (up.vin_points[0][1], down.vin_points[0][1]) == (levels[0], levels[-1])
    # the step comes after the second conversion's code (m24) and after the grid's measure windows
    step = up.vin_points[1][0]
    assert step == down.vin_points[1][0]
    assert step > converter.frame_start_ns(1) + 25 * PERIOD
    windows = [float(x) for line in grid.scored_measures(grid.STEP_MEASURES)
               for x in re.findall(r"(?:to|at)=([0-9.]+)n", line)]
    assert windows and max(windows) < step
    # the grid's measures go to their own file, beside the step bench's measures.txt
    targets = {line.split()[-1] for line in grid.scored_measures(grid.STEP_MEASURES) if line.startswith("echo")}
    assert targets == {grid.STEP_MEASURES} != {grid.MEASURES}
    assert all(line in up.extra_meas for line in grid.scored_measures(grid.STEP_MEASURES))
    # and the nodes that the grid's measures read are saved in both runs
    assert all(set(grid.GATES + [grid.TAIL, grid.VDAC]) <= set(run.probes) for run in (up, down))


def test_grid_figures_of_the_steps_carry_their_prefix():
    assert steps.figure_name("t_decide_ns", "step_") == "step_t_decide_ns"
    assert steps.figure_name("step_code_error_lsb", "step_") == "step_code_error_lsb"
    assert steps.figure_name("t_decide_ns", "") == "t_decide_ns"
