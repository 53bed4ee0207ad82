import numpy as np
import pytest

from vga import post
from vga.measure import MeasureError


def _write_sweep(folder, gain_db=12.0):
    time = np.linspace(0, 140e-6, 2801)
    control = np.interp(time, [0, 2e-6, 66e-6, 68e-6, 132e-6, 140e-6], [0.32, 0.32, -0.32, -0.32, 0.32, 0.32])
    vin = np.where(time < 67e-6, 0.005, -0.005)
    vout = 10 ** (gain_db / 20) * vin
    cm_mv = 2.0 + 10 * control
    rows = np.column_stack([time, vin, vout, cm_mv, control])
    np.savetxt(folder / "gain_sweep.txt", rows, header="time vin vout cm_mv control", comments="")
    return time


def _write_states(folder, lines):
    (folder / "gain_states.txt").write_text("name code input time\nsweep_end 4 0 133e-6\n" + "".join(lines))


def test_law_reads_a_flat_gain(tmp_path):
    _write_sweep(tmp_path)
    _write_states(tmp_path, [])
    control, gain, common_mode = post.law(tmp_path)
    assert control[0] == pytest.approx(0.3) and control[-1] == pytest.approx(-0.3)
    assert gain == pytest.approx(np.full(121, 12.0), abs=1e-6)
    assert common_mode == pytest.approx(2.0 + 10 * control, abs=0.05)


def test_code_gains_known_states(tmp_path):
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vin = np.array([0.0, 0.005, -0.005, 0.005, -0.005])
    vout = np.array([0.0, 0.02, -0.02, 0.01, -0.01])
    states = [("state0", 4, 0.005, 1.0), ("state1", 4, -0.005, 2.0), ("state2", 7, 0.005, 3.0),
              ("state3", 7, -0.005, 4.0), ("state4", 0, 0.1, 4.0)]
    gains = post._code_gains(states, "state", time, vin, vout)
    assert gains == pytest.approx({4: 20 * np.log10(4), 7: 20 * np.log10(2)})


def test_code_gains_one_input_fails():
    states = [("state0", 4, 0.005, 1.0)]
    with pytest.raises(MeasureError):
        post._code_gains(states, "state", np.array([0.0, 1.0]), np.array([0.0, 0.005]), np.array([0.0, 0.02]))


def test_states_garbled_line_fails(tmp_path):
    _write_states(tmp_path, ["state0 four 0.005 1e-6\n"])
    with pytest.raises(MeasureError):
        post._states(tmp_path)


def test_law_without_sweep_end_fails(tmp_path):
    _write_sweep(tmp_path)
    (tmp_path / "gain_states.txt").write_text("name code input time\n")
    with pytest.raises(MeasureError):
        post.law(tmp_path)
