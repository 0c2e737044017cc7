"""Known-answer tests of the project's own measurements."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def test_grid_levels_span_four_to_ninety_six_percent():
    levels = measure.grid_levels(1.2)
    assert len(levels) == 8
    assert levels[0] == pytest.approx(0.048)
    assert levels[-1] == pytest.approx(1.152)


def test_fit_error_of_a_straight_line_is_zero():
    inputs = [0.1 * k for k in range(8)]
    assert measure.fit_error_lsb(inputs, [10 + 100 * x for x in inputs]) == pytest.approx(0, abs=1e-9)


def test_fit_error_finds_one_bent_code():
    inputs = list(range(8))
    codes = [10 * x for x in inputs]
    codes[3] += 2
    # the fitted line moves towards the bent code by 2/8 in the mean, which a factor of 2 would miss
    error = measure.fit_error_lsb(inputs, codes)
    assert 1.6 < error < 1.8
    codes[3] += 2
    assert measure.fit_error_lsb(inputs, codes) == pytest.approx(2 * error)


def test_fit_error_does_not_depend_on_the_order():
    inputs = [0.0, 1.0, 2.0, 3.0]
    codes = [0, 11, 19, 30]
    forward = measure.fit_error_lsb(inputs, codes)
    assert measure.fit_error_lsb(inputs[::-1], codes[::-1]) == pytest.approx(forward)


@pytest.mark.parametrize("inputs, codes", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([1, 1, 1], [0, 1, 2]),
                                           ([0, 1, float("nan")], [0, 1, 2])])
def test_fit_error_refuses_bad_data(inputs, codes):
    with pytest.raises(ValueError):
        measure.fit_error_lsb(inputs, codes)


def test_estimate_is_the_octant_centre():
    assert measure.estimate_code(0) == 64
    assert measure.estimate_code(127) == 64
    assert measure.estimate_code(128) == 192
    assert measure.estimate_code(1023) == 960
    with pytest.raises(ValueError):
        measure.estimate_code(1024)


def test_worst_keeps_the_sign_in_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([3.0, -1.0]) == 3.0
    with pytest.raises(ValueError):
        measure.worst([])


def test_staircase_offset_is_the_flip_midpoint():
    steps = [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert measure.staircase_offset_mv([1, 1, 1, -1, -1], steps) == pytest.approx(0.25)
    assert measure.staircase_offset_mv([1, -1, -1, -1, -1], steps) == pytest.approx(-0.75)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1, 1], [-1, -1, 1, 1, 1], [1, -1, 1, -1, -1], [1, 0, -1, -1, -1]])
def test_staircase_refuses_no_single_flip(decisions):
    with pytest.raises(ValueError):
        measure.staircase_offset_mv(decisions, [-1.0, -0.5, 0.0, 0.5, 1.0])


def test_body_sensitivity_sign_and_size():
    # BP lowered by 4 mV, BN raised by 4 mV: (BP - BN) falls by 8 mV and the offset rises by 1.2 mV
    sensitivity = measure.body_sensitivity(0.1, 1.3, (1.2, 1.2), (1.196, 1.204))
    assert sensitivity == pytest.approx(-0.15)
    assert measure.offset_from_bodies(0.1, sensitivity, (1.2, 1.2), (1.198, 1.202)) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        measure.body_sensitivity(0.1, 0.2, (1.2, 1.2), (1.2, 1.2))


def test_white_noise_averaged_over_a_window():
    # one-sided density S averaged over T has variance S^2 / (2 T)
    density, window = 10e-9, 2e-9
    freqs = [10 ** (3 + k / 200) for k in range(8 * 200 + 1)]
    rms = measure.integrated_noise_rms(freqs, [density] * len(freqs), window)
    assert rms == pytest.approx(density / math.sqrt(2 * window), rel=0.02)
    assert measure.integrated_noise_rms(freqs, [density] * len(freqs), 2 * window) == pytest.approx(
        rms / math.sqrt(2), rel=0.02)


def test_noise_integration_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.integrated_noise_rms([1.0, 2.0], [1.0], 1e-9)
    with pytest.raises(ValueError):
        measure.integrated_noise_rms([2.0, 1.0], [1.0, 1.0], 1e-9)
    with pytest.raises(ValueError):
        measure.integrated_noise_rms([1.0, 2.0], [1.0, 1.0], 0)


def test_reset_noise_of_two_gates():
    assert measure.reset_noise_input_mv(0.1e-3, 0.8) == pytest.approx(0.1 * math.sqrt(2) / 0.8)
    with pytest.raises(ValueError):
        measure.reset_noise_input_mv(0.1e-3, 1.5)


DECISION_HEADER = "case vh ve vh_held vh_second vdac_low vdac_high gate_plus gate_minus t_up t_dn\n"


def table_rows(tmp_path, name, header, lines):
    table = tmp_path / name
    table.write_text(header + "".join(line + "\n" for line in lines))
    return measure.read_table(table, header.split())


def decision_rows(tmp_path, lines):
    return table_rows(tmp_path, "decision_cases.txt", DECISION_HEADER, lines)


def test_decision_figures_of_known_cases(tmp_path):
    # alpha 0.8 from a 1.2 V supply: gates at 0.36 V + 0.8 (plate - estimate)
    rows = decision_rows(tmp_path, [
        "0 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 3.1 3.4",
        "1 0.25 0.1875 0.3 0.3 0.299 0.301 0.42 0.4192 6.2 2.9",
    ])
    figures = measure.decision_figures(rows, 1.2)
    assert figures["t_decide_ns"] == pytest.approx(6.2)
    assert figures["missed_decisions"] == 0
    assert figures["shifter_gain"] == pytest.approx(0.8, rel=1e-3)
    assert figures["gate_error_mv"] < 0.1
    assert figures["input_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_decision_worst_time_in_both_orders(tmp_path):
    first = decision_rows(tmp_path, ["0 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 3.0 5.0",
                                     "1 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 4.0 2.0"])
    second = decision_rows(tmp_path, ["1 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 4.0 2.0",
                                      "0 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 3.0 5.0"])
    assert measure.decision_figures(first, 1.2)["t_decide_ns"] == 5.0
    assert measure.decision_figures(second, 1.2)["t_decide_ns"] == 5.0


def test_a_wrong_decision_counts_as_missed(tmp_path):
    rows = decision_rows(tmp_path, ["0 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 3.0 8.93"])
    figures = measure.decision_figures(rows, 1.2)
    assert figures["missed_decisions"] == 1
    assert figures["t_decide_ns"] == pytest.approx(8.93)


def test_an_unsettled_gate_shows_as_gate_error(tmp_path):
    # the minus gate sits 6 mV low in the second case; the fit over four points spreads it
    rows = decision_rows(tmp_path, [
        "0 0.5 0.5625 0.6 0.6 0.599 0.601 0.300 0.2992 3.0 3.0",
        "1 0.25 0.1875 0.3 0.3 0.299 0.301 0.42 0.4132 3.0 3.0",
    ])
    assert 4.0 < measure.decision_figures(rows, 1.2)["gate_error_mv"] < 7.0


def test_an_input_of_two_millivolts_shows_as_input_error(tmp_path):
    rows = decision_rows(tmp_path, ["0 0.5 0.5625 0.6 0.6 0.598 0.601 0.300 0.2984 3.0 3.0"])
    assert measure.decision_figures(rows, 1.2)["input_error_mv"] == pytest.approx(1.0, rel=1e-3)


def test_a_garbled_or_short_case_table_fails(tmp_path):
    with pytest.raises(ValueError):
        decision_rows(tmp_path, ["0 0.5 0.5625 0.6 0.6 0.599"])
    with pytest.raises(ValueError):
        decision_rows(tmp_path, [])
    with pytest.raises(ValueError):
        decision_rows(tmp_path, ["0 0.5 0.5625 0.6 0.6 0.599 0.601 0.384 nan 3.0 3.0"])
    missing = tmp_path / "absent.txt"
    with pytest.raises(FileNotFoundError):
        measure.read_table(missing, ["case"])


def test_gate_level_error_uses_the_design_gain_without_spread():
    gain, error = measure.gate_level_error([(0.004, 0.77 * 0.004 + 0.002), (0.004, 0.77 * 0.004)])
    assert gain == measure.DESIGN_SHIFTER_GAIN
    assert error == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        measure.gate_level_error([])


def test_line_fit_returns_offset_and_slope():
    offset, slope = measure.line_fit([0.0, 100.0, 200.0], [-10.0, 91.7, 193.4])
    assert offset == pytest.approx(-10.0)
    assert slope == pytest.approx(1.017)
    with pytest.raises(ValueError):
        measure.line_fit([1.0, 1.0], [0, 1])
    with pytest.raises(ValueError):
        measure.line_fit([1.0], [0])


def transfer(x, edge_shift=None):
    """A converter 10 LSB low at zero with 1.7 % gain error, optionally bent near one edge."""
    code = -10 + 1.017 * x
    if edge_shift and abs(x - edge_shift[0]) < 64:
        code += edge_shift[1]
    return code


def test_edge_inputs_invert_the_measured_transfer():
    first = {edge: [(edge, transfer(edge))] for edge in range(128, 1024, 128)}
    targets = measure.edge_inputs(first)
    for edge, (below, above) in targets.items():
        assert transfer(below) == pytest.approx(edge - 4, abs=1e-6)
        assert transfer(above) == pytest.approx(edge + 4, abs=1e-6)
    # the nominal inputs 4 LSB round edge 128 would both read in octant 0, the derived ones straddle it
    assert transfer(124) < 128 and transfer(132) < 128
    assert targets[128] == pytest.approx(((124 + 10) / 1.017, (132 + 10) / 1.017))


def test_edge_inputs_follow_a_local_bend_in_either_order():
    first = {edge: [(edge - 4, transfer(edge - 4, (512, 3))), (edge + 4, transfer(edge + 4, (512, 3)))]
             for edge in range(128, 1024, 128)}
    forward = measure.edge_inputs(first)
    backward = measure.edge_inputs(dict(reversed(list(first.items()))))
    for edge in forward:
        assert forward[edge] == pytest.approx(backward[edge])
    below, above = forward[512]
    # the global line is pulled by the bend by 3/7 code; the local offset takes most of the rest
    assert transfer(below, (512, 3)) == pytest.approx(508, abs=0.5)
    assert transfer(above, (512, 3)) == pytest.approx(516, abs=0.5)


@pytest.mark.parametrize("first", [{}, {128: []}, {100: [(100, 90)], 256: [(256, 250)]},
                                   {128: [(128, 200)], 256: [(256, 100)]}])
def test_edge_inputs_refuse_bad_first_passes(first):
    with pytest.raises(ValueError):
        measure.edge_inputs(first)


def test_straddle_needs_the_two_octants_in_their_order():
    assert measure.straddles(128, 124, 132)
    assert not measure.straddles(128, 132, 124)
    assert not measure.straddles(128, 116, 124)
    assert not measure.straddles(256, 124, 132)


def test_preamp_noise_is_referred_through_the_shifter_gain():
    assert measure.preamp_noise_input_mv(0.2e-3, 0.8) == pytest.approx(0.25)
    # a gain of 0.5 doubles the noise at the input, it does not halve it
    assert measure.preamp_noise_input_mv(0.2e-3, 0.5) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        measure.preamp_noise_input_mv(0.2e-3, 0.0)
    with pytest.raises(ValueError):
        measure.preamp_noise_input_mv(0.2e-3, 1.2)


CONVERSION_HEADER = "decision clock vh vdac up down\n"


def conversion_rows(tmp_path, lines):
    return table_rows(tmp_path, "decisions.txt", CONVERSION_HEADER, lines)


def test_conversion_decisions_of_known_evaluations(tmp_path):
    # VH above VDAC takes UP, below takes DN; times from the clock edge at 1 us
    rows = conversion_rows(tmp_path, [
        "0 1.0e-6 0.600 0.500 1.0023e-6 0",
        "1 1.1e-6 0.600 0.6015 0 1.1064e-6",
    ])
    decided = measure.conversion_decisions(rows, 8.93)
    assert decided[0] == (pytest.approx(100.0), pytest.approx(2.3))
    assert decided[1] == (pytest.approx(-1.5), pytest.approx(6.4))
    assert measure.decision_time_ns(rows, 8.93) == pytest.approx(6.4)


def test_a_wrong_or_missing_decision_is_the_whole_phase(tmp_path):
    rows = conversion_rows(tmp_path, [
        "0 1.0e-6 0.6015 0.600 0 1.0030e-6",
        "1 1.1e-6 0.600 0.6015 0 0",
        "2 1.2e-6 0.600 0.6020 1.2020e-6 1.2025e-6",
    ])
    assert [t for _, t in measure.conversion_decisions(rows, 8.93)] == [8.93, 8.93, 8.93]


def test_the_right_output_first_wins_and_late_decisions_are_capped(tmp_path):
    rows = conversion_rows(tmp_path, [
        "0 1.0e-6 0.6015 0.600 1.0020e-6 1.0025e-6",
        "1 1.1e-6 0.6015 0.600 1.1095e-6 0",
    ])
    assert [t for _, t in measure.conversion_decisions(rows, 8.93)] == [pytest.approx(2.0), 8.93]


def test_decision_time_scores_one_millivolt_and_more_in_either_order(tmp_path):
    slow_small = "0 1.0e-6 0.6005 0.600 1.0080e-6 0"
    slow_large = "1 1.1e-6 0.6012 0.600 1.1061e-6 0"
    fast = "2 1.2e-6 0.500 0.600 0 1.2021e-6"
    for order in ([slow_small, slow_large, fast], [fast, slow_large, slow_small]):
        assert measure.decision_time_ns(conversion_rows(tmp_path, order), 8.93) == pytest.approx(6.1)


def test_decision_time_fails_without_a_scored_evaluation_or_with_garbled_rows(tmp_path):
    with pytest.raises(ValueError):
        measure.decision_time_ns(conversion_rows(tmp_path, ["0 1.0e-6 0.6005 0.600 1.0080e-6 0"]), 8.93)
    with pytest.raises(ValueError):
        measure.conversion_decisions(conversion_rows(tmp_path, ["0 1.0e-6 0.61 0.600 0.9e-6 0"]), 8.93)
    with pytest.raises(ValueError):
        conversion_rows(tmp_path, ["0 1.0e-6 0.61 0.600 1.002e-6"])
    with pytest.raises(ValueError):
        conversion_rows(tmp_path, ["0 1.0e-6 nan 0.600 1.002e-6 0"])
