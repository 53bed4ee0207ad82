import numpy as np
import pytest

from vga import measure
from vga.measure import MeasureError


# SPECTRUM

def _tone(amplitude1, amplitude3, phase3=0.3, frequency=10e6, periods=4, points=2000, uneven=False):
    time = np.linspace(0, periods / frequency, points)
    if uneven:
        jitter = np.random.default_rng(1).uniform(-0.3, 0.3, points) * (time[1] - time[0])
        jitter[0] = jitter[-1] = 0
        time = time + jitter
    signal = (0.2 + amplitude1 * np.sin(2 * np.pi * frequency * time)
              + amplitude3 * np.sin(2 * np.pi * 3 * frequency * time + phase3))
    return time, signal


def test_hd3_known_ratio():
    time, signal = _tone(0.08, 0.08 * 10 ** (-50 / 20))
    assert measure.hd3_dbc(time, signal, 10e6, 4) == pytest.approx(-50, abs=0.1)


def test_hd3_uneven_steps():
    time, signal = _tone(0.08, 0.08 * 10 ** (-45 / 20), uneven=True)
    assert measure.hd3_dbc(time, signal, 10e6, 4) == pytest.approx(-45, abs=0.2)


def test_hd3_amplitude_not_halved():
    time, signal = _tone(0.08, 0.004)
    amplitudes = measure.tone_amplitudes(time, signal, 10e6, 4)
    assert amplitudes[1] == pytest.approx(0.08, rel=0.01)
    assert amplitudes[3] == pytest.approx(0.004, rel=0.02)


def test_hd3_uses_last_periods():
    time, signal = _tone(0.08, 0.0, periods=6)
    signal = np.where(time < 2 / 10e6, signal + 0.05 * np.sin(2 * np.pi * 30e6 * time), signal)
    assert measure.hd3_dbc(time, signal, 10e6, 4) < -90


def test_hd3_short_record_fails():
    time, signal = _tone(0.08, 0.001, periods=2)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, signal, 10e6, 4)


def test_hd3_garbled_fails():
    time, signal = _tone(0.08, 0.001)
    signal[10] = np.nan
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, signal, 10e6, 4)


# SETTLING

def _step(tau=1e-6, start=1e-6, points=4001, stop=20e-6):
    time = np.linspace(0, stop, points)
    signal = np.where(time < start, 0.0, 20e-6 * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settle_first_order():
    time, signal = _step()
    assert measure.settle_time(time, signal, 1e-6) == pytest.approx(np.log(100) * 1e-6, rel=0.01)


def test_settle_measured_from_ramp_end():
    time, signal = _step(start=3e-6)
    assert measure.settle_time(time, signal, 3e-6) == pytest.approx(np.log(100) * 1e-6, rel=0.01)


def test_settle_overshoot_counts_last_exit():
    time = np.linspace(0, 20e-6, 4001)
    signal = 1 + 0.5 * np.exp(-time / 2e-6) * np.cos(2 * np.pi * time / 4e-6)
    settled = measure.settle_time(time, signal, 0.0)
    assert np.all(np.abs(signal[time > settled + 1e-8] - 1) <= 0.01 * 1.0001)
    assert np.abs(signal[np.searchsorted(time, settled) - 2] - 1) > 0.01


def test_settle_never_settles_is_infinite():
    time = np.linspace(0, 20e-6, 2001)
    assert measure.settle_time(time, 1 + 0.1 * np.sin(2 * np.pi * time / 1e-6), 1e-6) == float("inf")


def test_settle_dead_bias_is_infinite():
    time = np.linspace(0, 20e-6, 2001)
    assert measure.settle_time(time, np.zeros(time.size), 1e-6) == float("inf")


def test_settle_garbled_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        measure.settle_time(time[::-1], np.ones(time.size), 1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.ones(time.size), 30e-6)


# BURST AND RECOVERY

def _burst(start=0.2e-6, cycles=5, points=4001, stop=3.2e-6):
    time = np.linspace(0, stop, points)
    end = start + cycles / 10e6
    inside = (time > start) & (time < end)
    return time, np.where(inside, 0.5 * np.sin(2 * np.pi * 10e6 * (time - start)), 0.0), end


def test_burst_window_finds_both_ends():
    time, burst, end = _burst()
    start, stop = measure.burst_window(time, burst, 0.01)
    assert start == pytest.approx(0.2e-6, abs=2e-9)
    assert stop == pytest.approx(end, abs=2e-9)


def test_burst_window_missing_or_cut_fails():
    time, burst, _ = _burst()
    with pytest.raises(MeasureError):
        measure.burst_window(time, np.zeros(time.size), 0.01)
    with pytest.raises(MeasureError):
        measure.burst_window(time, burst, 0.0)
    cut = time < 0.5e-6
    with pytest.raises(MeasureError):
        measure.burst_window(time[cut], burst[cut], 0.01)


def _decay(tau=0.3e-6, after=1e-6, stop=4e-6):
    time = np.linspace(0, stop, 8001)
    return time, 0.45 + np.where(time < after, 0.2, 0.2 * np.exp(-(time - after) / tau))


def test_recovery_first_order():
    time, signal = _decay()
    expected = 0.3e-6 * np.log(0.2 / 0.0045)
    assert measure.recovery_time(time, signal, 0.45, 1e-6) == pytest.approx(expected, rel=0.01)


def test_recovery_counts_the_last_exit():
    time, signal = _decay()
    signal = signal + np.where((time > 2.5e-6) & (time < 2.6e-6), -0.02, 0.0)
    assert measure.recovery_time(time, signal, 0.45, 1e-6) == pytest.approx(1.6e-6, abs=2e-9)


def test_recovery_either_sign_and_reference():
    time, signal = _decay()
    below = 0.9 - signal
    assert measure.recovery_time(time, below, 0.45, 1e-6) == pytest.approx(
        measure.recovery_time(time, signal, 0.45, 1e-6), rel=1e-6)
    assert measure.recovery_time(time, signal, 0.45, 1e-6, tolerance=0.02) < measure.recovery_time(
        time, signal, 0.45, 1e-6)


def test_recovery_never_back_is_infinite():
    time, signal = _decay(tau=3e-6)
    assert measure.recovery_time(time, signal, 0.45, 1e-6) == float("inf")


def test_recovery_bad_input_fails():
    time, signal = _decay()
    with pytest.raises(MeasureError):
        measure.recovery_time(time, signal, 0.0, 1e-6)
    with pytest.raises(MeasureError):
        measure.recovery_time(time, signal, 0.45, 5e-6)
    with pytest.raises(MeasureError):
        measure.recovery_time(time[::-1], signal, 0.45, 1e-6)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.recovery_time(time, garbled, 0.45, 1e-6)


# FREQUENCY RESPONSE

def _single_pole(gain_db, pole):
    frequency = np.logspace(6, 9, 121)
    return frequency, gain_db - 10 * np.log10(1 + (frequency / pole) ** 2)


def test_f3db_single_pole():
    frequency, gain = _single_pole(20, 90e6)
    assert measure.f3db(frequency, gain) == pytest.approx(90e6, rel=0.01)


def test_f3db_relative_to_low_frequency():
    frequency, gain = _single_pole(6, 45e6)
    assert measure.f3db(frequency, gain) == pytest.approx(45e6, rel=0.01)


def test_f3db_no_crossing_fails():
    frequency, gain = _single_pole(20, 5e9)
    with pytest.raises(MeasureError):
        measure.f3db(frequency, gain)


def test_f3db_unsorted_fails():
    frequency, gain = _single_pole(20, 90e6)
    with pytest.raises(MeasureError):
        measure.f3db(frequency[::-1], gain[::-1])


# GAIN CONTROL

def _sweep():
    control = np.round(np.arange(0.3, -0.3001, -0.005), 4)
    gain = 8 + 12 / (1 + np.exp(-control / 0.05))
    return control, gain


def test_monotonic_smooth_law():
    control, gain = _sweep()
    assert measure.monotonic(control, gain) == 1


def test_monotonic_rising_step_in_middle():
    control, gain = _sweep()
    gain = gain.copy()
    gain[60:] += 0.5
    assert measure.monotonic(control, gain) == 0


def test_monotonic_either_sweep_order():
    control, gain = _sweep()
    gain = gain.copy()
    gain[60:] += 0.5
    assert measure.monotonic(control[::-1], gain[::-1]) == 0
    control, gain = _sweep()
    assert measure.monotonic(control[::-1], gain[::-1]) == 1


def test_monotonic_flat_ends_pass_within_tolerance():
    control, gain = _sweep()
    gain = gain.copy()
    gain[:10] = gain[0] + np.array([0, 0.005, -0.003, 0.004, 0, 0.002, 0, 0.001, 0, 0])
    assert measure.monotonic(control, gain) == 1


def test_monotonic_inverted_law_fails():
    control, gain = _sweep()
    assert measure.monotonic(-control, gain) == 0


def test_monotonic_flat_fails():
    control, _ = _sweep()
    assert measure.monotonic(control, np.full(control.size, 10.0)) == 0


def test_gain_range():
    control, gain = _sweep()
    assert measure.gain_range(gain) == pytest.approx(gain.max() - gain.min())
    assert measure.gain_range(gain[::-1]) == pytest.approx(measure.gain_range(gain))


def _control():
    return np.round(np.arange(0.3, -0.3001, -0.005), 4)


def test_control_law_linear():
    control = _control()
    span, slope = measure.control_law(control, 8 + 20 * (control + 0.3), 0.3)
    assert span == pytest.approx(480, abs=0.01)
    assert slope == pytest.approx(20, rel=1e-6)


def test_control_law_tanh_width():
    control = _control()
    width = 0.05
    span, slope = measure.control_law(control, 14 + 7 * np.tanh(control / width), 0.3)
    assert span == pytest.approx(2000 * width * np.arctanh(0.8 * np.tanh(0.3 / width)), abs=0.5)
    assert slope == pytest.approx(7 / width, rel=0.01)


def test_control_law_either_order_and_sense():
    control = _control()
    gain = 14 + 7 * np.tanh((control - 0.04) / 0.09)
    expected = measure.control_law(control, gain, 0.3)
    assert measure.control_law(control[::-1], gain[::-1], 0.3) == pytest.approx(expected)
    assert measure.control_law(-control, gain, 0.3) == pytest.approx(expected)


def test_control_law_scale_error_caught():
    control = _control()
    gain = 8 + 20 * (control + 0.3)
    span, slope = measure.control_law(2 * control, gain)
    assert span == pytest.approx(960, abs=0.01)
    assert slope == pytest.approx(10, rel=1e-6)
    for scale in (2, 0.5, 1000):
        with pytest.raises(MeasureError):
            measure.control_law(scale * control, gain, 0.3)


def test_control_law_bad_input_fails():
    control = _control()
    gain = 8 + 20 * (control + 0.3)
    garbled = gain.copy()
    garbled[40] = np.nan
    for args in ((control, garbled), (control[:4], gain[:4]), (control, gain[:-1]), ([], []),
                 (control, np.full(control.size, 10.0)), (np.zeros(control.size), gain)):
        with pytest.raises(MeasureError):
            measure.control_law(*args)
    with pytest.raises(MeasureError):
        measure.control_law(control, ["a"] * control.size)


def test_end_change():
    control = _control()
    top, bottom = measure.end_change(control, 8 + 20 * (control + 0.3), 0.02, 0.3)
    assert top == pytest.approx(0.4, abs=1e-9)
    assert bottom == pytest.approx(0.4, abs=1e-9)
    gain = 14 + 7 * np.tanh(control / 0.03)
    top, bottom = measure.end_change(control[::-1], gain[::-1], 0.02, 0.3)
    assert top < 1e-3 and bottom < 1e-3
    with pytest.raises(MeasureError):
        measure.end_change(control, gain, 0.002, 0.3)


def test_ripple_known_wobble():
    vin = np.linspace(-0.1, 0.1, 201)
    slope = 2 * (1 + 0.05 * np.cos(2 * np.pi * vin / 0.05))
    vout = np.concatenate([[0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(vin))])
    expected = 20 * np.log10(1.05 / 0.95)
    assert measure.ripple_db(vin, vout, 0.1) == pytest.approx(expected, abs=0.02)


def test_ripple_linear_is_zero():
    vin = np.linspace(-0.12, 0.12, 97)
    assert measure.ripple_db(vin, 3 * vin, 0.1) == pytest.approx(0, abs=1e-9)


def test_ripple_span_not_reached_fails():
    vin = np.linspace(-0.05, 0.05, 51)
    with pytest.raises(MeasureError):
        measure.ripple_db(vin, 2 * vin, 0.1)


def test_ripple_inverted_output_fails():
    vin = np.linspace(-0.1, 0.1, 51)
    with pytest.raises(MeasureError):
        measure.ripple_db(vin, -2 * vin, 0.1)


# QUASI-STATIC SWEEP

def _ramps(gain_of, amplitude=0.005, lag=0.0, offset=0.0):
    """Control down from +0.32 to -0.32 V under +amplitude, then back up under -amplitude, with a control lag."""
    time = np.linspace(0, 140e-6, 2801)
    control = np.interp(time, [0, 2e-6, 66e-6, 68e-6, 132e-6, 140e-6], [0.32, 0.32, -0.32, -0.32, 0.32, 0.32])
    rate = np.gradient(control, time)
    seen = control + lag * np.sign(-rate) * (np.abs(rate) > 0)
    vin = np.where(time < 67e-6, amplitude, -amplitude)
    vout = gain_of(seen) * vin + offset
    return time, control, vin, vout


def _law(control):
    return 10 ** ((13 + 20 * np.tanh(control / 0.1) / 2) / 20)


def test_sweep_gain_known_law():
    time, control, vin, vout = _ramps(_law, offset=0.3)
    levels = np.round(0.3 - 0.005 * np.arange(121), 6)
    gains, down, up = measure.sweep_gain(time, control, vin, vout, levels)
    assert gains == pytest.approx(20 * np.log10(_law(levels)), abs=2e-3)
    assert np.all(down < 67e-6) and np.all(up > 67e-6)


def test_sweep_gain_cancels_lag():
    time, control, vin, vout = _ramps(_law, lag=0.002)
    levels = np.array([0.1, 0.0, -0.1])
    gains, _, _ = measure.sweep_gain(time, control, vin, vout, levels)
    assert gains == pytest.approx(20 * np.log10(_law(levels)), abs=0.02)


def test_sweep_gain_inverted_output_fails():
    time, control, vin, vout = _ramps(_law)
    with pytest.raises(MeasureError):
        measure.sweep_gain(time, control, vin, -vout, [0.0])


def test_sweep_gain_one_sign_fails():
    time, control, vin, vout = _ramps(_law)
    with pytest.raises(MeasureError):
        measure.sweep_gain(time, control, np.abs(vin), vout, [0.0])


def test_sweep_gain_level_outside_fails():
    time, control, vin, vout = _ramps(_law)
    with pytest.raises(MeasureError):
        measure.sweep_gain(time, control, vin, vout, [0.4])


def test_ramp_times_reads_held_end_last():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    control = np.array([0.3, 0.3, 0.0, -0.3, -0.3])
    assert measure.ramp_times(time, control, [0.3, 0.15, -0.3], falling=True) == pytest.approx([1.0, 1.5, 4.0])
    assert measure.ramp_times(time, -control, [-0.3, 0.15], falling=False) == pytest.approx([1.0, 2.5])


def test_ramp_times_wrong_direction_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.ramp_times(time, np.array([-0.3, 0.0, 0.3]), [0.0], falling=True)


def test_worst_difference_picks_largest_either_order():
    control = np.array([0.3, 0.2, 0.1])
    gain = np.array([20.0, 15.0, 10.0])
    assert measure.worst_difference(control, gain, [0.3, 0.1], [20.1, 10.3]) == pytest.approx(0.3)
    assert measure.worst_difference(control, gain, [0.1, 0.3], [10.3, 20.1]) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        measure.worst_difference(control, gain, [0.25], [17.0])


# NOISE

def test_noise_contributions_ranks_devices(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(
        "inoise_total = 3.0e-06\n"
        "inoise_total.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8 = 8.0e-07\n"
        "inoise_total.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8.id = 7.9e-07\n"
        "inoise_total.m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8.rd = 1.0e-08\n"
        "inoise_total_r.xdut.xb.xr1.rbody = 3.0e-07\n"
        "inoise_total_r.xdut.xb.xr1.rbody_thermal = 3.0e-07\n"
        "inoise_total_r.xdut.xb.xr1.rhead = 4.0e-07\n"
        "inoise_total_rsource = 6.0e-07\n"
        "inoise_total_rsource_thermal = 6.0e-07\n"
        "onoise_total = 1.0e-05\n")
    found = measure.noise_contributions(path, 0.2e6)
    assert set(found) == {"xdut.xa.xm1", "xdut.xb.xr1", "rsource"}
    assert found["xdut.xa.xm1"] == pytest.approx(8.0e-07 / np.sqrt(0.2e6))
    assert found["xdut.xb.xr1"] == pytest.approx(5.0e-07 / np.sqrt(0.2e6))
    assert found["rsource"] < found["xdut.xa.xm1"]


def test_noise_contributions_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total = 3.0e-06\ninoise_total.m.x1 = abc\n")
    with pytest.raises(MeasureError):
        measure.noise_contributions(path, 0.2e6)
    path.write_text("inoise_total = 3.0e-06\n")
    with pytest.raises(MeasureError):
        measure.noise_contributions(path, 0.2e6)


# TRIM

def test_pick_code_nearest():
    gains = {0: 6.0, 1: 6.4, 2: 6.8, 3: 7.3, 4: 7.7}
    assert measure.pick_code(gains, 6.75) == 2
    assert measure.pick_code(gains, 7.6) == 4


def test_pick_code_order_does_not_matter():
    gains = {4: 7.7, 3: 7.3, 2: 6.8, 1: 6.4, 0: 6.0}
    assert measure.pick_code(gains, 6.75) == 2


def test_pick_code_tie_goes_to_four():
    assert measure.pick_code({3: 7.0, 4: 8.0}, 7.5) == 4
    assert measure.pick_code({4: 8.0, 3: 7.0}, 7.5) == 4
    assert measure.pick_code({5: 8.0, 3: 7.0}, 7.5) == 3


def test_pick_code_bad_inputs_fail():
    with pytest.raises(MeasureError):
        measure.pick_code({}, 7.0)
    with pytest.raises(MeasureError):
        measure.pick_code({9: 7.0}, 7.0)
    with pytest.raises(MeasureError):
        measure.pick_code({4: float("nan")}, 7.0)


# FILES

def test_read_table(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" vc gain\n 3.0e-01 2.0e+01\n 2.95e-01 1.99e+01\n")
    table = measure.read_table(path, ["vc", "gain"])
    assert table["gain"][1] == pytest.approx(19.9)


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" vc gain\n 0.3 20\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["vc", "cm"])


def test_read_table_garbled(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" vc gain\n 0.3 abc\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["vc", "gain"])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["vc"])


# RAMP RIPPLE

def _input_ramp():
    time = np.linspace(0, 11e-6, 1101)
    return np.interp(time, [0, 1e-6, 11e-6], [-0.11, -0.11, 0.11])


def test_ramp_ripple_known_curvature():
    vin = _input_ramp()
    vout = 2 * vin * (1 + vin ** 2)
    assert measure.ramp_ripple_db(vin, vout, 0.1) == pytest.approx(20 * np.log10(1.03), abs=0.02)


def test_ramp_ripple_flat_is_zero():
    vin = _input_ramp()
    assert measure.ramp_ripple_db(vin, 3 * vin + 0.4, 0.1) == pytest.approx(0, abs=1e-9)


def test_ramp_ripple_short_ramp_fails():
    vin = _input_ramp() * 0.5
    with pytest.raises(MeasureError):
        measure.ramp_ripple_db(vin, 2 * vin, 0.1)


def test_ramp_ripple_falling_input_fails():
    vin = _input_ramp()
    vin[600] = vin[598]
    with pytest.raises(MeasureError):
        measure.ramp_ripple_db(vin, 2 * vin, 0.1)


# OFFSET

def test_balance_point_known_zero():
    sweep = np.linspace(-0.05, 0.05, 101)
    assert measure.balance_point(sweep, 3e-4 * (sweep - 0.0123)) == pytest.approx(0.0123, abs=1e-9)


def test_balance_point_falling_difference():
    sweep = np.linspace(-0.05, 0.05, 101)
    assert measure.balance_point(sweep, -2e-4 * np.tanh((sweep + 0.0071) / 0.04)) == pytest.approx(-0.0071, abs=2e-6)


def test_balance_point_on_a_sample():
    assert measure.balance_point([-0.002, -0.001, 0.0, 0.001], [-2.0, -1.0, 0.0, 1.0]) == 0.0


def test_balance_point_needs_one_crossing():
    sweep = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasureError, match="0 times"):
        measure.balance_point(sweep, sweep + 0.06)
    with pytest.raises(MeasureError, match="2 times"):
        measure.balance_point(sweep, sweep ** 2 - 1e-4)


def test_balance_point_garbled_input():
    with pytest.raises(MeasureError, match="differ in length"):
        measure.balance_point([0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="does not rise"):
        measure.balance_point([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not finite"):
        measure.balance_point([0.0, 1.0, 2.0], [-1.0, float("nan"), 1.0])
