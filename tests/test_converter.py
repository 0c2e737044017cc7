"""Reading codes from the whole-converter runs."""
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import converter  # noqa: E402


def test_codes_at_each_rising_eoc():
    codes = converter.read_codes(ROOT / "tests" / "cases" / "dout_listing.txt")
    assert [code for _, code in codes] == [43, 990]
    assert codes[0][0] == pytest.approx(596.3e-9, rel=1e-3)


def test_a_listing_without_codes_fails(tmp_path):
    garbled = tmp_path / "dout.txt"
    garbled.write_text("0.0 0s 1s\nno listing here\n")
    with pytest.raises(ValueError):
        converter.read_codes(garbled)


def test_frames_start_a_conversion_apart():
    period = converter.frame_start_ns(1) - converter.frame_start_ns(0)
    assert period == pytest.approx(500.0)


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: stops at reltol 2e-4, finishes at 1e-4
if grep -q "reltol=2e-4" "$2"; then echo "doAnalyses: TRAN:  Timestep too small; time = 6.4e-07"; exit 1; fi
echo "finished" > done.txt
"""


def fake_ngspice(tmp_path, monkeypatch, script=FAKE_NGSPICE):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{converter.os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_a_deck_stopped_by_the_time_step_runs_again_at_half_the_reltol(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch)
    (folder / "deck.sp").write_text(".option method=gear reltol=2e-4\n.end\n")
    converter.run_deck(folder)
    assert "method=gear reltol=0.0001" in (folder / "deck.sp").read_text()
    assert "reltol=2e-4" in (folder / "try1_deck.sp").read_text()
    assert "Timestep too small" in (folder / "try1_deck.log").read_text()
    assert not (folder / "try2_deck.sp").exists()
    assert (folder / "done.txt").exists()
    assert float((folder / "cpu.txt").read_text().split()[1]) >= 0


def test_the_third_try_is_trapezoidal_and_a_fourth_is_not_made(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'Timestep too small'\n")
    (folder / "deck.sp").write_text(".option method=gear reltol=2e-4\n.end\n")
    with pytest.raises(RuntimeError):
        converter.run_deck(folder)
    assert "method=gear reltol=0.0001" in (folder / "try2_deck.sp").read_text()
    assert "method=trap reltol=0.0001" in (folder / "deck.sp").read_text()
    assert not (folder / "try3_deck.sp").exists()


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'Error: unknown subckt'\n")
    (folder / "deck.sp").write_text(".option method=gear reltol=2e-4\n.end\n")
    with pytest.raises(RuntimeError):
        converter.run_deck(folder)
    assert not (folder / "try1_deck.sp").exists()


def test_a_deck_without_reltol_is_not_run_again(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "#!/bin/sh\necho 'Timestep too small'\n")
    (folder / "deck.sp").write_text(".option method=gear\n.end\n")
    with pytest.raises(RuntimeError):
        converter.run_deck(folder)
    assert not (folder / "try1_deck.sp").exists()


SMALL_NETLIST = """.subckt vr_divider VR VDD VSS
R1 VDD VR 10k
X1 VR VSS cap_cmim w=18u l=18u
.ends
.subckt level_shifter VH VDAC SEL_H G_RST VR G VDD VSS
X7 PLATE G cap_cmim w=11.4u l=11.4u
X8 G VSS cap_cmim w=5.4u
+ l=5.4u
X9 VDD PLATE cap_cmim w=2u l=2u
.ends
"""


def ic_values(line):
    """Node and value of every point of an .ic line."""
    return dict(item[2:].rstrip(")").split(")=") for item in line.split()[1:])


def test_settled_start_sets_reset_level_and_plate_charge():
    line = converter.settled_comparator(SMALL_NETLIST, 1.0, 0.25)
    values = ic_values(line)
    assert float(values["xcmp.vr"]) == pytest.approx(0.3)
    assert float(values["xcmp.gn"]) == pytest.approx(0.3)
    assert float(values["xcmp.xvr.x1.1"]) == pytest.approx(0.3)
    # the coupling MIM's internal node sits beside the plate, the load MIM's beside the gate
    assert float(values["xcmp.xshp.x7.1"]) == pytest.approx(0.25)
    assert float(values["xcmp.xshn.x8.1"]) == pytest.approx(0.3)
    # a MIM on neither VR nor G is left alone
    assert "xcmp.xshp.x9.1" not in values


def test_settled_start_needs_both_cells():
    with pytest.raises(ValueError):
        converter.settled_comparator(SMALL_NETLIST.split(".subckt level_shifter")[0], 1.0, 0.25)


def test_settled_start_refuses_a_mim_from_an_unknown_net():
    odd = SMALL_NETLIST.replace("X7 PLATE G", "X7 NODE5 G")
    with pytest.raises(ValueError):
        converter.settled_comparator(odd, 1.0, 0.25)


PUMP_NETLIST = """.subckt charge_pump UP DN CP_EN CP_PRE TRIM2 TRIM1 TRIM0 BP BN VDD VSS
X16 BN VSS cap_cmim l=65u w=65u
X8 BN release cap_cmim l=26.3u w=26.3u
X37 BP VSS cap_cmim l=65u w=65u
X40 BP
+ release cap_cmim l=26.3u w=26.3u
X4 bn_lower_cap2 VSS cap_cmim l=1.15u w=1.15u
.ends charge_pump
"""


def test_charged_bodies_reach_every_extracted_body_mim():
    line = converter.charged_bodies(PUMP_NETLIST, 0.93, 0.91)
    values = ic_values(line)
    assert float(values["xcmp.bp"]) == pytest.approx(0.93)
    assert float(values["xcmp.xpmp.x37.1"]) == pytest.approx(0.93)
    assert float(values["xcmp.xpmp.x40.1"]) == pytest.approx(0.93)
    assert float(values["xcmp.xpmp.x16.1"]) == pytest.approx(0.91)
    assert float(values["xcmp.xpmp.x8.1"]) == pytest.approx(0.91)
    # a trim capacitor is not on a body
    assert "xcmp.xpmp.x4.1" not in values


def test_charged_bodies_fall_back_to_the_schematic_pump():
    line = converter.charged_bodies(".subckt preamp A B\n.ends preamp\n", "{bp0}", "{bn0}")
    assert "v(xcmp.xpmp.xholdbp.1)={bp0}" in line
    assert "v(xcmp.xpmp.xstepbn.1)={bn0}" in line


def test_charged_bodies_refuse_a_pump_without_body_mims():
    with pytest.raises(ValueError):
        converter.charged_bodies(PUMP_NETLIST.replace("cap_cmim", "res_rhigh"), 0.9, 0.9)


def test_charged_bodies_refuse_a_pump_with_one_body_bare():
    one_sided = "\n".join(line for line in PUMP_NETLIST.splitlines() if not line.startswith(("X16", "X8 ")))
    with pytest.raises(ValueError):
        converter.charged_bodies(one_sided, 0.9, 0.9)


def test_a_slot_is_taken_once_and_freed_on_close(tmp_path):
    first = converter.core_slot(2, tmp_path)
    second = converter.core_slot(2, tmp_path)
    assert first.name != second.name
    first.close()
    third = converter.core_slot(2, tmp_path)
    assert third.name == first.name
    second.close()
    third.close()


def test_a_run_waits_while_every_slot_is_taken(tmp_path):
    import threading
    held = converter.core_slot(1, tmp_path)
    order = []

    def later():
        slot = converter.core_slot(1, tmp_path)
        order.append("second run")
        slot.close()

    thread = threading.Thread(target=later)
    thread.start()
    thread.join(0.6)
    order.append("first run ends")
    held.close()
    thread.join()
    assert order == ["first run ends", "second run"]


def test_a_low_run_waits_for_a_waiting_normal_run(tmp_path):
    import threading
    held = converter.core_slot(1, tmp_path, "normal")
    order = []

    def take(priority, name, delay):
        time.sleep(delay)
        slot = converter.core_slot(1, tmp_path, priority)
        order.append(name)
        time.sleep(0.3)
        slot.close()

    low = threading.Thread(target=take, args=("low", "low run", 0.0))
    normal = threading.Thread(target=take, args=("normal", "normal run", 0.3))
    low.start()
    normal.start()
    time.sleep(0.8)
    held.close()
    low.join()
    normal.join()
    assert order == ["normal run", "low run"]


def test_a_low_run_takes_a_free_slot_when_no_normal_run_waits(tmp_path):
    import threading
    held = converter.core_slot(2, tmp_path, "normal")
    done = []
    thread = threading.Thread(target=lambda: done.append(converter.core_slot(2, tmp_path, "low")))
    thread.start()
    thread.join(2.0)
    assert len(done) == 1 and done[0].name != held.name
    done[0].close()
    held.close()


def test_a_garbled_slot_priority_fails(tmp_path, monkeypatch):
    monkeypatch.setenv(converter.PRIORITY_VARIABLE, "lowest")
    with pytest.raises(ValueError):
        converter.core_slot(1, tmp_path)
    monkeypatch.setenv(converter.PRIORITY_VARIABLE, "low")
    assert converter.slot_priority() == "low"
    monkeypatch.delenv(converter.PRIORITY_VARIABLE)
    assert converter.slot_priority() == "normal"


class Named:
    def __init__(self, name):
        self.name = name


def fake_runner(tmp_path, delays, events):
    """A stand-in for simulate: a long run takes its slot (writes deck.log) after its delay."""
    def run(item, inputs):
        folder = Path(inputs["folder"]) / item.name
        folder.mkdir(parents=True, exist_ok=True)
        events.append(("start", item.name, time.monotonic()))
        time.sleep(delays.get(item.name, 0.0))
        (folder / "deck.log").write_text("")
        events.append(("slot", item.name, time.monotonic()))
        return folder
    return run


def test_short_decks_wait_until_every_long_deck_holds_its_slot(tmp_path):
    events = []
    long_runs = [Named("seq_a"), Named("seq_b")]
    short_runs = [Named("level1"), Named("level2"), Named("up")]
    run = fake_runner(tmp_path, {"seq_a": 0.05, "seq_b": 0.3}, events)
    folders = converter.simulate_long_first(long_runs, short_runs, {"folder": tmp_path}, poll_s=0.01, run=run)
    assert [f.name for f in folders] == ["seq_a", "seq_b", "level1", "level2", "up"]
    last_slot = max(t for kind, name, t in events if kind == "slot" and name.startswith("seq"))
    first_short = min(t for kind, name, t in events if kind == "start" and not name.startswith("seq"))
    assert first_short >= last_slot


def test_a_long_deck_that_fails_before_its_slot_fails_the_bench(tmp_path):
    def run(item, inputs):
        if item.name == "seq_a":
            raise RuntimeError("no deck")
        folder = Path(inputs["folder"]) / item.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("")
        return folder
    with pytest.raises(RuntimeError):
        converter.simulate_long_first([Named("seq_a")], [Named("level1")], {"folder": tmp_path}, poll_s=0.01,
                                      run=run)
