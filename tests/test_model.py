import numpy as np
import pytest

from vga import model
from vga.measure import MeasureError

PAIR = (20e-6, 11.0, 25.0, 0.0, 0.11)
VOLTAGE = np.linspace(-model.PAIR_SWEEP, model.PAIR_SWEEP, 401)


# PAIR LAW

def test_pair_law_recovered():
    curve = model.PAIRS * model.pair_law(VOLTAGE, *PAIR)
    fitted, worst = model.fit_pair_law(VOLTAGE, curve)
    assert fitted["i_tail"] == pytest.approx(20e-6, rel=1e-3)
    assert fitted["pair_c1"] == pytest.approx(11.0, rel=1e-3)
    assert fitted["pair_rise"] == pytest.approx(0.11, rel=1e-2)
    assert worst < 1e-3


def test_pair_law_tail_doubled():
    curve = model.PAIRS * model.pair_law(VOLTAGE, 40e-6, *PAIR[1:])
    fitted, _ = model.fit_pair_law(VOLTAGE, curve)
    assert fitted["i_tail"] == pytest.approx(40e-6, rel=1e-3)


def test_pair_law_sign_kept():
    curve = -model.PAIRS * model.pair_law(VOLTAGE, *PAIR)
    fitted, _ = model.fit_pair_law(VOLTAGE[::-1], curve[::-1])
    assert fitted["i_tail"] == pytest.approx(-20e-6, rel=1e-3)


def test_pair_law_misfit_fails():
    curve = model.PAIRS * 20e-6 * np.clip(VOLTAGE / 0.1, -1, 1)
    with pytest.raises(MeasureError):
        model.fit_pair_law(VOLTAGE, curve)


def test_pair_law_short_or_broken_fails():
    curve = model.PAIRS * model.pair_law(VOLTAGE, *PAIR)
    with pytest.raises(MeasureError):
        model.fit_pair_law(VOLTAGE[:10], curve[:10])
    broken = curve.copy()
    broken[200] = np.nan
    with pytest.raises(MeasureError):
        model.fit_pair_law(VOLTAGE, broken)
    with pytest.raises(MeasureError):
        model.fit_pair_law(VOLTAGE[150:250], curve[150:250])


# ROUTER LAW

CONTROL = np.linspace(-0.36, 0.36, 721)


def test_router_law_recovered():
    share = model.steering(CONTROL, -0.03, 0.2, 0.01, 0.04)
    fitted, worst = model.fit_router_law(CONTROL, 15 * 14e-6 * share, 14e-6)
    assert fitted["law_centre"] == pytest.approx(-0.03, abs=1e-3)
    assert fitted["law_half_width"] == pytest.approx(0.2, rel=1e-2)
    assert fitted["law_corner_high"] == pytest.approx(0.04, rel=5e-2)
    assert fitted["ladder_ratio"] == pytest.approx(15 * share[0], rel=1e-6)
    assert worst < 5e-3


def test_router_law_ratio_from_spacing_current():
    share = model.steering(CONTROL, 0.0, 0.2, 0.01, 0.01)
    single, _ = model.fit_router_law(CONTROL, 15e-6 * share, 1e-6)
    double, _ = model.fit_router_law(CONTROL, 15e-6 * share, 2e-6)
    assert double["ladder_ratio"] == pytest.approx(single["ladder_ratio"] / 2)


def test_router_law_ends_from_both_orders():
    share = model.steering(CONTROL, 0.05, 0.15, 0.01, 0.01)
    rising, _ = model.fit_router_law(CONTROL, 1e-4 * share, 1e-5)
    falling, _ = model.fit_router_law(CONTROL[::-1], 1e-4 * share[::-1], 1e-5)
    assert rising["law_centre"] == pytest.approx(falling["law_centre"])
    assert rising["law_centre"] == pytest.approx(0.05, abs=1e-4)


def test_router_law_not_steering_fails():
    with pytest.raises(MeasureError):
        model.fit_router_law(CONTROL, np.full_like(CONTROL, 1e-4), 1e-5)
    with pytest.raises(MeasureError):
        model.fit_router_law(CONTROL, 1e-4 * model.steering(CONTROL, 0, 0.2, 0.01, 0.01), 0.0)


# DRAIN NODE

def test_drain_conductance_recovered():
    fitted_pair = dict(zip(["i_tail", "pair_c1", "pair_c3", "pair_c5", "pair_rise"], PAIR))
    share = np.tanh(11.0 * VOLTAGE + 25.0 * VOLTAGE**3)
    node = 2e-4 - model.PAIRS * 3e-6 * share**2
    balanced = model.PAIRS * model.pair_law(VOLTAGE, *PAIR)
    split = balanced - 2 * model.DRAIN_STEP * node
    fitted, worst = model.fit_drain_conductance(VOLTAGE, balanced, (VOLTAGE, split), model.DRAIN_STEP, fitted_pair)
    assert fitted["g_node"] == pytest.approx(2e-4, rel=1e-6)
    assert fitted["g_steer"] == pytest.approx(3e-6, rel=1e-6)
    assert worst < 1e-6


def test_output_figures_one_pole():
    frequency = np.logspace(5, 9, 81)
    impedance = 5e3 / np.sqrt(1 + (frequency / 100e6) ** 2)
    flat, gain, capacitance = model.output_figures(frequency, impedance, np.full_like(frequency, 0.86))
    assert flat == pytest.approx(5e3, rel=1e-3)
    assert gain == pytest.approx(0.86)
    assert capacitance == pytest.approx(1 / (2 * np.pi * 100e6 * 5e3), rel=1e-2)


# RUN OUTPUT

def test_tagged_lines_read():
    text = "noise\nfollower 0.92\nother 1 2\n"
    assert model.read_tagged(text, "follower", 1) == [[0.92]]


def test_tagged_lines_garbled_or_missing_fail():
    with pytest.raises(MeasureError):
        model.read_tagged("follower 0.9x\n", "follower", 1)
    with pytest.raises(MeasureError):
        model.read_tagged("follower 0.9 1.0\n", "follower", 1)
    with pytest.raises(MeasureError):
        model.read_tagged("source 0.98\n", "follower", 1)


def test_garbled_block_file_fails(tmp_path):
    path = tmp_path / "pair.txt"
    path.write_text("time vd difference\n0 -0.5 -2.5e-4\n1e-6 -0.49 nonsense\n")
    with pytest.raises(MeasureError):
        model.measure.read_table(path, ["time", "vd", "difference"])


# HD3 MAP

def test_map_reads_fitted_parameters(tmp_path):
    from vga import hd3map
    path = tmp_path / "command.log"
    path.write_text("parameter r_unit = 200.2\nparameter i_tail = 2.04e-05\nvc -300 mV: transistors 6.6 dB\n")
    assert hd3map.read_parameters(path) == {"r_unit": 200.2, "i_tail": 2.04e-05}


def test_map_without_a_model_run_fails(tmp_path):
    from vga import hd3map
    with pytest.raises(MeasureError):
        hd3map.read_parameters(tmp_path / "missing.log")
    empty = tmp_path / "empty.log"
    empty.write_text("gain_err_db = 0.1\n")
    with pytest.raises(MeasureError):
        hd3map.read_parameters(empty)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("parameter r_unit = 2oo\n")
    with pytest.raises(MeasureError):
        hd3map.read_parameters(garbled)


def test_map_point_from_known_tone(tmp_path):
    from vga import hd3map
    time = np.linspace(0, 600e-9, 3001)
    vout = 0.08 * np.sin(2 * np.pi * 10e6 * time) + 0.08 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 30e6 * time)
    np.savetxt(tmp_path / "hd3_0_160.txt", np.column_stack([time, vout]), header="time vout", comments="")
    result = hd3map.point(tmp_path, 0, 160)
    assert float(result["hd3_dbc"]) == pytest.approx(-60, abs=0.2)
    assert float(result["output_mvpp"]) == pytest.approx(160, rel=0.01)
    assert hd3map.point(tmp_path, 0, 80)["status"].startswith("failed")
