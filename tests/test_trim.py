import numpy as np
import pytest

from vga import trim
from vga.measure import MeasureError


def _table(schedule, gain_of_code):
    """Output following each state's input with a gain set by its code."""
    time = np.linspace(0, schedule.time, 20001)
    vin = np.interp(time, *zip(*schedule.waves["difference"]))
    code = np.zeros_like(time)
    for bit in (2, 1, 0):
        level = np.interp(time, *zip(*schedule.waves[f"trim{bit}"]))
        supply = np.interp(time, *zip(*schedule.waves["vdd"]))
        code += (level > supply / 2) * (1 << bit)
    vout = np.array([gain_of_code[int(c)] for c in code]) * vin + 0.2
    return {"time": time, "vin": vin, "vout": vout}


def test_search_reads_every_code():
    schedule = trim.search_schedule()
    gains = {code: 2.0 + 0.1 * code for code in range(8)}
    found = trim.state_gains(schedule, _table(schedule, gains))
    assert found == pytest.approx({f"search{code}": 20 * np.log10(gains[code]) for code in range(8)}, abs=1e-4)


def test_check_reads_ends_at_picked_code():
    schedule = trim.check_schedule(1.8, 6)
    gains = {code: 1.0 + code for code in range(8)}
    found = trim.state_gains(schedule, _table(schedule, gains))
    assert found["untrimmed"] == pytest.approx(20 * np.log10(5), abs=1e-4)
    assert found["trimmed"] == pytest.approx(20 * np.log10(7), abs=1e-4)
    ends = [stem for stem in found if stem.startswith("end_")]
    assert len(ends) == 6 and all(found[stem] == pytest.approx(20 * np.log10(7), abs=1e-4) for stem in ends)
    assert trim.ramp_ripple(schedule, _table(schedule, gains), "trimmed") == pytest.approx(0, abs=1e-6)


def test_inverted_state_fails():
    schedule = trim.search_schedule()
    table = _table(schedule, {code: 2.0 for code in range(8)})
    table["vout"] = -table["vout"]
    with pytest.raises(MeasureError):
        trim.state_gains(schedule, table)
