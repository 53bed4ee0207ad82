from pathlib import Path

import pytest

from vga import placement
from vga.placement import PlacementError

CASES = Path(__file__).parent / "cases"


def _figures(name):
    return placement.figures(placement.pair_centroids(placement.read_positions(CASES / name)))


def test_good_order_passes(capsys):
    assert placement.main([str(CASES / "placement_good.mag")]) == 0
    assert _figures("placement_good.mag") == pytest.approx((0, 0), abs=1e-9)
    assert "pairs from left to right: 9 0 8 3 11 1 4 10 2 7 5 6" in capsys.readouterr().out


def test_equal_centroids_keep_tilt():
    difference, tilt = _figures("placement_centroid_only.mag")
    sorted_tilt = _figures("placement_sorted.mag")[1]
    assert difference == pytest.approx(0, abs=1e-9)
    assert tilt == pytest.approx(124 * 4.4)
    assert abs(tilt / sorted_tilt) == pytest.approx(0.43, abs=0.005)
    assert placement.main([str(CASES / "placement_centroid_only.mag")]) == 1


def test_sorted_array_fails():
    difference, tilt = _figures("placement_sorted.mag")
    assert difference == pytest.approx(-6 * 4.4)
    assert tilt == pytest.approx(-286 * 4.4)
    assert placement.main([str(CASES / "placement_sorted.mag")]) == 1


def test_moved_tail_counts(tmp_path):
    text = (CASES / "placement_good.mag").read_text()
    moved = tmp_path / "moved.mag"
    moved.write_text(text.replace("use tail  xt9\ntimestamp 0\ntransform 1 0 440 0 1 1100",
                                  "use tail  xt9\ntimestamp 0\ntransform 1 0 1320 0 1 1100"))
    assert moved.read_text() != text
    difference, tilt = placement.figures(placement.pair_centroids(placement.read_positions(moved)))
    assert difference == pytest.approx(-4.4 / 5 / 6)
    assert tilt == pytest.approx(-7 * 4.4 / 5)
    assert placement.main([str(moved)]) == 1


def test_missing_pair_fails(capsys):
    with pytest.raises(PlacementError, match="xpa4_1"):
        _figures("placement_missing_pair.mag")
    assert placement.main([str(CASES / "placement_missing_pair.mag")]) == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_file_fails():
    with pytest.raises(PlacementError, match="xpa2_1"):
        placement.read_positions(CASES / "placement_garbled.mag")
    assert placement.main([str(CASES / "placement_garbled.mag")]) == 1


def test_missing_file_fails(tmp_path):
    assert placement.main([str(tmp_path / "vga_core.mag")]) == 1
