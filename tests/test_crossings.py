"""The crossings runner's reading of bench logs and of the rows it judges them by."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402


def test_figures_of_a_known_log():
    text = "integration window 1.03 ns\nnoise_preamp_mv = 0.2898\n  noise_mv_rms = 3.517e-01\nt_decide_ns = nan\n"
    found = crossings.figures(text)
    assert found["noise_preamp_mv"] == 0.2898
    assert found["noise_mv_rms"] == 0.3517
    assert "integration" not in found and len(found) == 3


def test_garbled_lines_give_no_figure():
    found = crossings.figures("noise_mv_rms = 0.3x\nsettle_err_mv =\n= 0.4\n")
    assert found == {}


def test_rows_judge_both_sides_of_the_limit():
    rows = {(bench, figure): within for bench, figure, _, _, within in crossings.rows()}
    noise = rows["noise", "noise_mv_rms"]
    assert noise(0.29) and not noise(0.31)
    decision = rows["decision", "t_decide_ns"]
    assert decision(6.9) and not decision(7.1)
    settle = rows["sampler", "settle_err_mv"]
    assert settle(0.5) and not settle(0.7)


def test_rows_cover_only_the_crossings_benches():
    benches = {bench for bench, *_ in crossings.rows()}
    assert benches <= set(crossings.DECKS) | {"decision"}
    assert {"noise", "decision", "sampler"} <= benches


def test_swapped_deck_runs_at_the_crossings_supply():
    deck = ("* slow_cold\n.lib models mos_ss\n.param vdd=1.32\n.include cells.spice\nVDD vdd 0 {vdd}\n"
            ".control\ntran 1n 10n\n.endc\n.param vdd=1.32\n.param other=1\n.end\n")
    swapped = crossings.swap_corner(deck, "fast_hot_low_supply")
    assert ".param vdd=1.08" in swapped and "vdd=1.32" not in swapped
    assert "mos_ff" in swapped and "mos_ss" not in swapped
    assert ".temp 85" in swapped and ".param other=1" in swapped
    kept = crossings.swap_corner(deck, "fast_mos_wcs_passives")
    assert kept.count(".param vdd=1.32") == 2 and "res_wcs" in kept
