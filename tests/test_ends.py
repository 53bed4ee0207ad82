import numpy as np
import pytest

from vga import measure, post
from vga.measure import MeasureError

LEVELS = np.round(0.6 - 0.005 * np.arange(241), 6)


def _clipped(control, top=20.0, bottom=7.0):
    """A law that is flat beyond +-0.3 V."""
    middle = (top + bottom) / 2
    return middle + (top - middle) * np.clip(control / 0.3, -1, 1)


# BEYOND THE ENDS

def test_beyond_ends_flat_law():
    assert measure.beyond_ends(LEVELS, _clipped(LEVELS), 0.3, 0.6) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_beyond_ends_unequal_sides_in_both_orders():
    gain = _clipped(LEVELS)
    gain = np.where(LEVELS > 0.3, gain - 0.7 * (LEVELS - 0.3) / 0.3, gain)
    gain = np.where(LEVELS < -0.3, gain + 0.2 * (-0.3 - LEVELS) / 0.3, gain)
    assert measure.beyond_ends(LEVELS, gain, 0.3, 0.6) == pytest.approx((0.7, 0.2), abs=1e-9)
    assert measure.beyond_ends(LEVELS[::-1], gain[::-1], 0.3, 0.6) == pytest.approx((0.7, 0.2), abs=1e-9)


def test_beyond_ends_fold_back_inside_reach():
    gain = _clipped(LEVELS)
    gain = np.where(np.abs(LEVELS + 0.45) < 0.026, gain + 0.05, gain)
    top, bottom = measure.beyond_ends(LEVELS, gain, 0.3, 0.6)
    assert top == pytest.approx(0.0, abs=1e-12)
    assert bottom == pytest.approx(0.05, abs=1e-9)


def test_beyond_ends_ignores_the_law_inside():
    gain = _clipped(LEVELS)
    gain = np.where(np.abs(LEVELS) < 0.29, gain + 1.0, gain)
    assert measure.beyond_ends(LEVELS, gain, 0.3, 0.6) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_beyond_ends_short_sweep_fails():
    inside = np.abs(LEVELS) <= 0.45
    with pytest.raises(MeasureError):
        measure.beyond_ends(LEVELS[inside], _clipped(LEVELS[inside]), 0.3, 0.6)


def test_beyond_ends_no_point_at_end_fails():
    shifted = LEVELS + 0.0025
    with pytest.raises(MeasureError):
        measure.beyond_ends(shifted, _clipped(shifted), 0.3, 0.6)


def test_beyond_ends_lengths_differ_fails():
    with pytest.raises(MeasureError):
        measure.beyond_ends(LEVELS, _clipped(LEVELS)[:-1], 0.3, 0.6)


# ENDS BENCH

def _write_sweep(folder, gain_of):
    """Control from +0.62 V to -0.62 V and back, under an input growing toward minimum gain, as the ends deck runs it."""
    time = np.linspace(0, 130e-6, 5201)
    control = np.interp(time, [0, 2e-6, 64e-6, 66e-6, 128e-6, 130e-6], [0.62, 0.62, -0.62, -0.62, 0.62, 0.62])
    vin = np.interp(time, [0, 18e-6, 48e-6, 65e-6, 65.05e-6, 82e-6, 112e-6, 130e-6],
                    [0.005, 0.005, 0.02, 0.02, -0.02, -0.02, -0.005, -0.005])
    vout = 10 ** (gain_of(control) / 20) * vin
    rows = np.column_stack([time, vin, vout, control])
    np.savetxt(folder / "ends_sweep.txt", rows, header="time vin vout control", comments="")


def _figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_ends_bench_known_fold_back(tmp_path, capsys):
    def folding(control):
        gain = _clipped(control)
        return np.where(control < -0.4, gain + 0.8 * (-0.4 - control) / 0.2, gain)
    _write_sweep(tmp_path, folding)
    post.ends(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["beyond_min_gain_db"] == pytest.approx(0.8, abs=0.01)
    assert figures["beyond_max_gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["beyond_ends_db"] == pytest.approx(0.8, abs=0.01)
    assert figures["monotonic_wide"] == 0
    assert figures["max_gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["min_gain_db"] == pytest.approx(7.0, abs=0.01)


def test_ends_bench_flat_law(tmp_path, capsys):
    _write_sweep(tmp_path, _clipped)
    post.ends(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["beyond_ends_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["monotonic_wide"] == 1


def test_ends_bench_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.ends(tmp_path)


def test_ends_bench_garbled_file_fails(tmp_path):
    (tmp_path / "ends_sweep.txt").write_text("time vin vout control\n0 0.005 x 0.62\n")
    with pytest.raises(MeasureError):
        post.ends(tmp_path)
