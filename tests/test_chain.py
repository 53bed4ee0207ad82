import numpy as np
import pytest

from vga import post
from vga.measure import MeasureError


def _figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# GAIN RANGE AND BANDWIDTH

def _write_response(path, first_db, first_pole, second_db, second_pole):
    frequency = np.logspace(6, 9, 61)
    first = first_db - 10 * np.log10(1 + (frequency / first_pole) ** 2)
    second = second_db - 10 * np.log10(1 + (frequency / second_pole) ** 2)
    rows = "".join(f"{f:.10e} {a:.10e} {a + b:.10e}\n" for f, a, b in zip(frequency, first, second))
    path.write_text(" frequency first_db chain_db\n" + rows)


def test_chain_two_equal_poles(tmp_path, capsys):
    _write_response(tmp_path / "chain_max_response.txt", 20, 80e6, 20, 80e6)
    _write_response(tmp_path / "chain_min_response.txt", 6.5, 150e6, 6.5, 150e6)
    post.chain(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["max_gain_db"] == pytest.approx(40, abs=0.01)
    assert figures["min_gain_db"] == pytest.approx(13, abs=0.01)
    assert figures["range_db"] == pytest.approx(27, abs=0.02)
    assert figures["bw_mhz"] == pytest.approx(80 * np.sqrt(np.sqrt(2) - 1), rel=0.01)
    assert figures["first_bw_mhz"] == pytest.approx(80, rel=0.01)


def test_chain_stages_told_apart(tmp_path, capsys):
    _write_response(tmp_path / "chain_max_response.txt", 20, 60e6, 20, 120e6)
    _write_response(tmp_path / "chain_min_response.txt", 6.5, 150e6, 6.5, 150e6)
    post.chain(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["first_bw_mhz"] == pytest.approx(60, rel=0.01)
    assert figures["second_bw_mhz"] == pytest.approx(120, rel=0.01)


def test_chain_swapped_ends_give_a_negative_range(tmp_path, capsys):
    _write_response(tmp_path / "chain_max_response.txt", 6.5, 150e6, 6.5, 150e6)
    _write_response(tmp_path / "chain_min_response.txt", 20, 80e6, 20, 80e6)
    post.chain(tmp_path)
    assert _figures(capsys.readouterr().out)["range_db"] == pytest.approx(-27, abs=0.02)


def test_chain_missing_or_garbled_fails(tmp_path):
    _write_response(tmp_path / "chain_max_response.txt", 20, 80e6, 20, 80e6)
    with pytest.raises(MeasureError):
        post.chain(tmp_path)
    (tmp_path / "chain_min_response.txt").write_text(" frequency first_db chain_db\n 1e6 6.5 abc\n")
    with pytest.raises(MeasureError):
        post.chain(tmp_path)


# OVERLOAD

def _write_overload(path, cm_dip=0.15, tau=0.2e-6, peak=0.5, stop=3.2e-6):
    time = np.linspace(0, stop, 6401)
    start, end = 0.2e-6, 0.7e-6
    inside = (time > start) & (time < end)
    burst = np.where(inside, peak * np.sin(2 * np.pi * 10e6 * (time - start)), 0.0)
    input_cm = 0.447 - np.where(inside, cm_dip * np.abs(np.sin(2 * np.pi * 10e6 * (time - start))), 0.0)
    away = np.where(time < end, 0.0, 0.1 * np.exp(-(time - end) / tau))
    away = np.where(inside, 0.3 * np.sin(2 * np.pi * 10e6 * (time - start)), away)
    chain_p, chain_n = 0.446 + away, 0.448 + 0.5 * away
    rows = "".join(f"{row[0]:.10e} {row[1]:.10e} {row[2]:.10e} {row[3]:.10e} {row[4]:.10e}\n"
                   for row in zip(time, burst, input_cm, chain_p, chain_n))
    path.write_text(" time burst_in input_cm chain_p chain_n\n" + rows)


def test_overload_figures(tmp_path, capsys):
    _write_overload(tmp_path / "chain_overload.txt")
    post.chain_overload(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["input_cm_low_v"] == pytest.approx(0.297, abs=1e-3)
    assert figures["input_cm_high_v"] == pytest.approx(0.447, abs=1e-6)
    assert figures["input_cm_excursion_mv"] == pytest.approx(153, abs=1)
    # The larger side, outp, leaves 0.1 V and must come within 4.46 mV of 0.446 V.
    assert figures["recovery_us"] == pytest.approx(0.2 * np.log(0.1 / 0.00446), rel=0.01)


def test_overload_excursion_either_sense(tmp_path, capsys):
    _write_overload(tmp_path / "chain_overload.txt", cm_dip=-0.08)
    post.chain_overload(tmp_path)
    figures = _figures(capsys.readouterr().out)
    assert figures["input_cm_high_v"] == pytest.approx(0.527, abs=1e-3)
    assert figures["input_cm_excursion_mv"] == pytest.approx(77, abs=1)


def test_overload_not_recovered_is_a_lower_bound(tmp_path, capsys):
    _write_overload(tmp_path / "chain_overload.txt", tau=5e-6)
    post.chain_overload(tmp_path)
    out = capsys.readouterr().out
    assert "did not recover" in out
    assert _figures(out)["recovery_us"] == pytest.approx(2.5, abs=0.01)


def test_overload_wrong_burst_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.chain_overload(tmp_path)
    _write_overload(tmp_path / "chain_overload.txt", peak=0.25)
    with pytest.raises(MeasureError):
        post.chain_overload(tmp_path)
