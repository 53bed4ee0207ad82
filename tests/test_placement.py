from pathlib import Path

import pytest

from vga import placement
from vga.placement import PlacementError

GOOD = [9, 0, 8, 3, 11, 1, 4, 10, 2, 7, 5, 6]
CENTROID_ONLY = [5, 4, 3, 11, 10, 9, 8, 7, 6, 2, 1, 0]  # offsets +1 +3 +5 -11 -9 -7 -5 -3 -1 +7 +9 +11
SORTED = list(range(12))


def _cell(order, skip=None, garble=None):
    """A minimal Magic cell with one slot of 4.4 um a pair: halves A B B A, tail below."""
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for slot, pair in enumerate(order):
        left = 880 * slot
        halves = [(f"xpa{pair}_1", 110), (f"xpb{pair}_1", 330), (f"xpb{pair}_2", 550), (f"xpa{pair}_2", 770)]
        for name, x in halves:
            if name == skip:
                continue
            where = f"transform 1 0 {left + x} 0 1" if name == garble else f"transform 1 0 {left + x} 0 1 3200"
            lines += [f"use half  {name}", "timestamp 0", where, "box -73 -1088 73 1088"]
        lines += [f"use tail  xt{pair}", "timestamp 0", f"transform 1 0 {left + 440} 0 1 1100", "box -187 -888 187 888"]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


@pytest.fixture
def cases(tmp_path):
    made = {
        "placement_good.mag": _cell(GOOD),
        "placement_centroid_only.mag": _cell(CENTROID_ONLY),
        "placement_sorted.mag": _cell(SORTED),
        "placement_missing_pair.mag": _cell(GOOD, skip="xpa4_1"),
        "placement_garbled.mag": _cell(GOOD, garble="xpa2_1"),
    }
    for name, text in made.items():
        (tmp_path / name).write_text(text)
    return tmp_path

def _figures(cases, name):
    return placement.figures(placement.pair_centroids(placement.read_positions(cases / name)))


def test_good_order_passes(cases, capsys):
    assert placement.main([str(cases / "placement_good.mag")]) == 0
    assert _figures(cases, "placement_good.mag") == pytest.approx((0, 0), abs=1e-9)
    assert "pairs from left to right: 9 0 8 3 11 1 4 10 2 7 5 6" in capsys.readouterr().out


def test_equal_centroids_keep_tilt(cases):
    difference, tilt = _figures(cases, "placement_centroid_only.mag")
    sorted_tilt = _figures(cases, "placement_sorted.mag")[1]
    assert difference == pytest.approx(0, abs=1e-9)
    assert tilt == pytest.approx(124 * 4.4)
    assert abs(tilt / sorted_tilt) == pytest.approx(0.43, abs=0.005)
    assert placement.main([str(cases / "placement_centroid_only.mag")]) == 1


def test_sorted_array_fails(cases):
    difference, tilt = _figures(cases, "placement_sorted.mag")
    assert difference == pytest.approx(-6 * 4.4)
    assert tilt == pytest.approx(-286 * 4.4)
    assert placement.main([str(cases / "placement_sorted.mag")]) == 1


def test_moved_tail_counts(cases, tmp_path):
    text = (cases / "placement_good.mag").read_text()
    moved = tmp_path / "moved.mag"
    moved.write_text(text.replace("use tail  xt9\ntimestamp 0\ntransform 1 0 440 0 1 1100",
                                  "use tail  xt9\ntimestamp 0\ntransform 1 0 1320 0 1 1100"))
    assert moved.read_text() != text
    difference, tilt = placement.figures(placement.pair_centroids(placement.read_positions(moved)))
    assert difference == pytest.approx(-4.4 / 5 / 6)
    assert tilt == pytest.approx(-7 * 4.4 / 5)
    assert placement.main([str(moved)]) == 1


def test_missing_pair_fails(cases, capsys):
    with pytest.raises(PlacementError, match="xpa4_1"):
        _figures(cases, "placement_missing_pair.mag")
    assert placement.main([str(cases / "placement_missing_pair.mag")]) == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_file_fails(cases):
    with pytest.raises(PlacementError, match="xpa2_1"):
        placement.read_positions(cases / "placement_garbled.mag")
    assert placement.main([str(cases / "placement_garbled.mag")]) == 1


def test_missing_file_fails(tmp_path):
    assert placement.main([str(tmp_path / "vga_core.mag")]) == 1
