import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def write(path, boxes):
    """A one-cell GDS from (layer, datatype, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, datatype, *corners in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(1, 0, x, y, x + 0.5, y + 0.5), (14, 0, x - 0.1, y - 0.1, x + 0.6, y + 0.6),
            (6, 0, x + 0.17, y + 0.17, x + 0.33, y + 0.33)]


def nplus(x, y, length=1.0):
    return [(1, 0, x, y, x + length, y + 0.5)]


def found(path):
    return rules.check(path)


# latch-up tie distance

@pytest.mark.parametrize("gap, fails", [(9.0, False), (19.4, False), (19.8, True), (39.0, True)])
def test_nplus_distance_to_tie(tmp_path, gap, fails):
    # the N+ is 0.5 um long, so its far end is GAP + 0.5 from the tie
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(0.5 + gap, 0, length=0.5))
    result = found(path)
    assert bool(result) == fails
    if fails:
        assert result[0].startswith("LU.b")


def test_only_the_far_part_of_a_long_nplus_fails(tmp_path):
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(1.0, 0, length=30.0))
    result = found(path)
    assert len(result) == 1
    assert "(25.75, 0.25) over 10.50 x 0.50 um" in result[0]


def test_diagonal_distance_is_euclidean(tmp_path):
    # 15 um in x and in y is 21.2 um away, past the reach a square would allow
    path = write(tmp_path / "a.gds", tie(0, 0) + nplus(15.5, 15.5, length=0.5))
    assert found(path)


def test_nplus_in_a_well_and_ties_without_contact(tmp_path):
    inside_well = nplus(40, 0) + [(31, 0, 39, -1, 42, 2)]
    assert not found(write(tmp_path / "well.gds", tie(0, 0) + inside_well))
    uncontacted = [box for box in tie(0, 0) if box[0] != 6]
    assert found(write(tmp_path / "open.gds", uncontacted + nplus(2, 0)))


# wide-line spacing

def pair(layer, width, gap, run, other_width=0.2, length=20.0):
    """A line of WIDTH and a second line beside it, overlapping it over RUN."""
    return [(layer, 0, 0, 0, length, width),
            (layer, 0, 0, width + gap, run, width + gap + other_width)]


@pytest.mark.parametrize("layer, width, gap, run, fails", [
    (8, 0.5, 0.21, 5.0, True),       # Metal1 needs 0.22
    (8, 0.5, 0.23, 5.0, False),
    (8, 0.25, 0.19, 5.0, False),     # not wide
    (8, 0.5, 0.20, 0.8, False),      # run too short
    (10, 0.5, 0.23, 5.0, True),      # Metal2 needs 0.24
    (10, 0.5, 0.25, 5.0, False),
    (10, 0.35, 0.22, 5.0, False),    # under 0.39 is not wide on Metal2
    (67, 0.5, 0.23, 5.0, True),      # Metal5 as Metal2
    (30, 11.0, 0.5, 12.0, True),     # both past 10 um needs 0.6
    (30, 11.0, 0.65, 12.0, False),
    (30, 11.0, 0.5, 8.0, False),     # run under 10 um: 0.24 holds
    (30, 9.0, 0.5, 12.0, False),     # width under 10 um: 0.24 holds
    (134, 6.0, 4.0, 60.0, True),     # TopMetal2 needs 5 um
    (134, 6.0, 5.5, 60.0, False),
    (134, 6.0, 4.0, 40.0, False),
])
def test_wide_line_spacing(tmp_path, layer, width, gap, run, fails):
    other = 2.0 if layer == 134 else 0.2
    path = write(tmp_path / "m.gds", pair(layer, width, gap, run, other_width=other, length=max(20.0, run + 5)))
    result = found(path)
    assert bool(result) == fails, result
    if fails:
        assert f"{gap:.3f} um" in result[0]


def test_wide_line_on_either_side(tmp_path):
    # the wide line above the narrow one gives the same violation
    boxes = [(10, 0, 0, 0, 20, 0.2), (10, 0, 0, 0.43, 5, 0.93)]
    result = found(write(tmp_path / "m.gds", boxes))
    assert len(result) == 1 and "0.230 um" in result[0]


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    assert "no such file" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file at all")
    assert rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    path = write(tmp_path / "empty.gds", [])
    assert rules.main([path]) == 2


def test_exit_status_and_report(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", tie(0, 0) + nplus(2, 0))
    broken = write(tmp_path / "broken.gds", pair(8, 0.5, 0.2, 5.0))
    assert rules.main([clean]) == 0
    assert rules.main([clean, broken]) == 1
    out = capsys.readouterr().out
    assert "PASS" in out and "Metal1: 0.200 um" in out
