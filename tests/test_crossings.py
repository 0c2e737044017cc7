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
