"""The grid-in-sequence bench's own readings."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import converter  # noqa: E402
import grid_sequence as gs  # noqa: E402
import measure  # noqa: E402
from test_steps import listing  # noqa: E402

PERIOD = converter.MASTER_PERIOD_NS


def test_each_move_falls_in_the_hold_before_the_levels_first_conversion():
    for lead in gs.LEADS:
        for position in range(1, 4):
            before = gs.first_frame(position, lead) - 1
            sample_rises = converter.frame_start_ns(before) + 27 * PERIOD
            t = gs.change_ns(position, lead)
            assert t == pytest.approx(sample_rises - 250.0)
            # after the sampling instant of that conversion, and well before SAMPLE rises
            assert converter.frame_start_ns(before) + 4 * PERIOD < t < sample_rises - 10 * PERIOD
    assert [gs.first_frame(p, 3) for p in range(4)] == [0, 5, 7, 9]
    assert [gs.scored_frame(p, 3) for p in range(4)] == [4, 6, 8, 10]
    assert gs.frames(3) == 11
    assert [gs.first_frame(p, 4) for p in range(4)] == [0, 6, 8, 10]
    assert [gs.scored_frame(p, 4) for p in range(4)] == [5, 7, 9, 11]
    assert gs.frames(4) == 12


def test_the_two_leads_score_every_level_at_both_parities():
    """The dither alternates from one conversion to the next, so both parities mean both phases."""
    assert sorted(gs.LEADS) == [3, 4]
    for position in range(4):
        parities = {gs.scored_frame(position, lead) % 2 for lead in gs.LEADS}
        assert parities == {0, 1}


def test_source_steps_through_the_levels_in_order():
    points = gs.source_points([0.1, 0.9, 0.3, 0.7], 3)
    assert points[0] == (0.0, 0.1)
    assert [v for _, v in points] == [0.1, 0.1, 0.9, 0.9, 0.3, 0.3, 0.7]
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[2][0] - points[1][0] == pytest.approx(0.2)


def test_scored_codes_are_the_second_of_each_level(tmp_path):
    codes = [512, 35, 33, 33, 32, 33, 900, 1010, 180, 170, 871]
    path = listing(tmp_path / "dout.txt", codes)
    assert gs.scored_codes(converter.read_codes(path), 3) == [32, 900, 180, 871]
    path = listing(tmp_path / "lead4.txt", [512, 35, 33, 33, 32, 31, 33, 901, 1010, 181, 170, 872])
    assert gs.scored_codes(converter.read_codes(path), 4) == [31, 901, 181, 872]


def test_a_missing_or_late_conversion_fails(tmp_path):
    path = listing(tmp_path / "dout.txt", [512, 35, 33, 33, 32, 33, 900, 1010, 180, 170])
    with pytest.raises(ValueError):
        gs.scored_codes(converter.read_codes(path), 3)
    path = listing(tmp_path / "late.txt", [512] * 11, shift_ns=-PERIOD)
    with pytest.raises(ValueError):
        gs.scored_codes(converter.read_codes(path), 3)
    # eleven conversions are one short for four lead conversions
    path = listing(tmp_path / "short.txt", [512] * 11)
    with pytest.raises(ValueError):
        gs.scored_codes(converter.read_codes(path), 4)


def test_residuals_carry_the_sign_and_size_of_a_code_off_the_line():
    levels = measure.grid_levels(1.2)
    line = [41 + 134 * k for k in range(8)]
    # a lone code 3 high keeps 1 - 1/8 - (3 - 3.5)^2 / 42 of it as its own residual
    kept = 3 * (1 - 1 / 8 - 0.25 / 42)
    high = list(line)
    high[3] += 3
    residuals = gs.residuals_lsb(levels, high)
    assert residuals[3] == pytest.approx(kept, abs=1e-6)
    assert all(r < 0 for k, r in enumerate(residuals) if k != 3)
    low = list(line)
    low[3] -= 3
    assert gs.residuals_lsb(levels, low)[3] == pytest.approx(-kept, abs=1e-6)


def test_sampled_inputs_are_read_and_a_short_or_garbled_file_fails(tmp_path):
    path = tmp_path / "sampled.txt"
    path.write_text("4.8e-02 1.152 0.2057 0.9463\n")
    assert gs.read_sampled(path, 4) == pytest.approx([0.048, 1.152, 0.2057, 0.9463])
    path.write_text("4.8e-02 1.152 0.2057\n")
    with pytest.raises(ValueError):
        gs.read_sampled(path, 4)
    path.write_text("4.8e-02 1.152 nothing 0.9463\n")
    with pytest.raises(ValueError):
        gs.read_sampled(path, 4)
    with pytest.raises(FileNotFoundError):
        gs.read_sampled(tmp_path / "absent.txt", 4)


def test_vin_is_read_at_each_scored_sampling_instant():
    for lead in gs.LEADS:
        lines = gs.sampling_measures((0, 7, 1, 6), lead)
        finds = [line for line in lines if " find v(vin) at=" in line]
        assert len(finds) == 4
        for position, line in enumerate(finds):
            at = float(line.split("at=")[1].rstrip("n"))
            expected = converter.frame_start_ns(gs.scored_frame(position, lead)) + 4 * PERIOD
            assert at == pytest.approx(expected, abs=1e-3)


def test_the_orders_cover_every_level_once():
    assert sorted(k for order in gs.ORDERS.values() for k in order) == list(range(8))


def test_the_worst_choice_of_phases_is_found_whatever_the_order():
    levels = measure.grid_levels(1.2)
    line = [41 + 134 * k for k in range(8)]
    # level 0 reads one code high at one phase, levels 1 and 3 one code low at the other
    choices = [[c] for c in line]
    choices[0] = [line[0], line[0] + 1]
    choices[1] = [line[1] - 1, line[1]]
    choices[3] = [line[3], line[3] - 1]
    error, codes = gs.worst_choice(levels, choices)
    assert codes[0] == line[0] + 1 and codes[1] == line[1] - 1 and codes[3] == line[3] - 1
    assert error == pytest.approx(measure.fit_error_lsb(levels, codes))
    # no single phase a level, as the lead-3 or lead-4 run alone reads them, comes out worse
    for pick in (0, 1):
        alone = [c[pick] if len(c) > 1 else c[0] for c in choices]
        assert measure.fit_error_lsb(levels, alone) < error
    # the same codes listed the other way round give the same worst
    flipped = [list(reversed(c)) for c in choices]
    assert gs.worst_choice(levels, flipped) == (error, codes)
    # a level whose two phases agree adds no choice
    assert gs.worst_choice(levels, [[c, c] for c in line])[0] == pytest.approx(0.0, abs=1e-9)


def test_the_worst_choice_needs_a_code_for_every_level():
    levels = measure.grid_levels(1.2)
    with pytest.raises(ValueError):
        gs.worst_choice(levels, [[41 + 134 * k] for k in range(7)])
    with pytest.raises(ValueError):
        gs.worst_choice(levels, [[41 + 134 * k] for k in range(7)] + [[]])


def sequence_folders(tmp_path, codes_by_run, vdd=1.32):
    """Run folders as the bench leaves them: codes, sampled inputs and the analysis time."""
    levels = measure.grid_levels(vdd)
    runs, plan = gs.sequence_runs(levels, vdd)
    folders = []
    for run, (name, _), codes in zip(runs, plan, codes_by_run):
        folder = tmp_path / run.name
        folder.mkdir()
        listing(folder / "dout.txt", codes)
        (folder / "sampled.txt").write_text(" ".join(f"{levels[k]:.5f}" for k in gs.ORDERS[name]) + "\n")
        (folder / "deck.log").write_text("Total analysis time (seconds) = 800.5\n")
        folders.append(folder)
    return runs, plan, folders, levels


# codes of the fast_hot runs of 28 December on the circuit of commit e337c31, in the bench's run order
FAST_HOT = [[33, 32, 32, 33, 33, 1008, 1009, 188, 171, 870, 870],
            [310, 309, 310, 310, 310, 729, 730, 450, 450, 590, 589],
            [33, 32, 32, 33, 32, 33, 1007, 1010, 188, 170, 869, 871],
            [310, 309, 310, 310, 310, 310, 730, 730, 449, 450, 589, 590]]


def test_the_report_scores_the_worst_choice_of_both_leads(tmp_path, capsys):
    runs, plan, folders, levels = sequence_folders(tmp_path, FAST_HOT)
    assert [lead for _, lead in plan] == [3, 3, 4, 4]
    error = gs.report(runs, plan, folders, levels, "fast_hot", prefix="sequence_")
    out = capsys.readouterr().out
    assert error == pytest.approx(1.917, abs=1e-3)
    assert "sequence_fit_error_lsb = 1.917" in out
    assert "3 lead conversions: scored codes 33 171 310 450 589 730 870 1009, fit error 1.333 LSB" in out
    assert "4 lead conversions: scored codes 33 170 310 450 590 730 871 1010, fit error 1.833 LSB" in out
    # the lead-4 runs' twelve codes in the lead-3 runs' folders, and the other way round, fail
    swapped = tmp_path / "swapped"
    swapped.mkdir()
    runs, plan, folders, levels = sequence_folders(swapped, [FAST_HOT[2], FAST_HOT[3], FAST_HOT[0], FAST_HOT[1]])
    with pytest.raises(ValueError):
        gs.report(runs, plan, folders, levels, "fast_hot")


def test_the_report_fails_on_a_missing_run_file(tmp_path):
    runs, plan, folders, levels = sequence_folders(tmp_path, FAST_HOT)
    (folders[1] / "sampled.txt").unlink()
    with pytest.raises(FileNotFoundError):
        gs.report(runs, plan, folders, levels, "fast_hot")
