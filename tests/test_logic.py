"""The logic bench's reader, and slips in the stand-in or the RTL that its checks must catch."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RTL = ROOT / "rtl" / "forsac_ctrl.sv"


def test_a_count_is_read_from_its_line():
    text = "FAIL at 1.0 ns: something\nlogic_tb: conversions = 2442\nlogic_tb: failures = 17\n"
    assert logic.read_count(text, "logic_tb", "failures") == 17
    assert logic.read_count(text, "logic_tb", "conversions") == 2442


@pytest.mark.parametrize("text", ["", "logic_tb: failures = many\n", "logic_tb: failures = -1\n",
                                  "logic_tb: failures = 0\nlogic_tb: failures = 0\n",
                                  "reset_tb: failures = 0\n"])
def test_a_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "logic_tb", "failures")


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {source}"
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return copy


def run_rtl(tmp_path, rtl=RTL, standin=logic.STANDIN):
    folder = tmp_path / "run"
    folder.mkdir()
    return logic.run_view(folder, "rtl", rtl, standin)


def test_the_rtl_passes_both_benches(tmp_path):
    assert run_rtl(tmp_path) == (0, 0)


def test_a_stand_in_that_decides_the_wrong_way_fails(tmp_path):
    standin = edited(tmp_path, logic.STANDIN, ") > 0.0;", ") < 0.0;")
    failures, _ = run_rtl(tmp_path, standin=standin)
    assert failures > 100


def test_a_stand_in_one_lsb_off_fails(tmp_path):
    standin = edited(tmp_path, logic.STANDIN, "ALPHA * residual) > 0.0;", "ALPHA * (residual - VDD / 1024.0)) > 0.0;")
    failures, _ = run_rtl(tmp_path, standin=standin)
    assert failures > 100


def test_a_gate_reset_released_a_cycle_early_fails(tmp_path):
    rtl = edited(tmp_path, RTL, "g_rst_q     <= cycle >= 23 && cycle <= 25;",
                 "g_rst_q     <= cycle >= 23 && cycle <= 24;")
    failures, _ = run_rtl(tmp_path, rtl=rtl)
    assert failures > 0


def test_a_pump_that_ignores_oc_en_fails(tmp_path):
    rtl = edited(tmp_path, RTL, "cp_en_q     <= (cycle == LAST_CYCLE || cycle <= 1) && oc_en_q;",
                 "cp_en_q     <= cycle == LAST_CYCLE || cycle <= 1;")
    failures, _ = run_rtl(tmp_path, rtl=rtl)
    assert failures > 0


def test_a_flop_without_reset_leaves_unknowns(tmp_path):
    rtl = edited(tmp_path, RTL, "      cp_pre_q    <= 1'b1;\n    end else begin", "    end else begin")
    _, unknowns = run_rtl(tmp_path, rtl=rtl)
    assert unknowns > 0
