import pytest

from vga import electrical
from vga.measure import MeasureError

MINIMUM = {"name": "gain_range", "about": "Gain range", "min": 12, "unit": "dB"}
MAXIMUM = {"name": "noise", "about": "Noise", "max": 12, "unit": "nV/rtHz"}


def test_worst_toward_the_limit_in_both_orders():
    entries = [("tt", 13.4, "schematic"), ("ss_cold", 12.8, "schematic")]
    assert electrical.worst(MINIMUM, entries)[0] == "ss_cold"
    assert electrical.worst(MINIMUM, entries[::-1])[0] == "ss_cold"
    assert electrical.worst(MAXIMUM, entries)[0] == "tt"
    assert electrical.worst(MAXIMUM, entries[::-1])[0] == "tt"


def test_worst_without_figures_or_limit_fails():
    with pytest.raises(MeasureError):
        electrical.worst(MINIMUM, [])
    with pytest.raises(MeasureError):
        electrical.worst({"name": "odd"}, [("tt", 1.0, "schematic")])


def test_table_per_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain_range,tt,13.47,dB,schematic\n"
                    "gain_range,ss_cold,12.84,dB,schematic\n"
                    "noise,tt temp=85,9.1,nV/rtHz,schematic\n"
                    "noise,tt temp=-40,7.2,nV/rtHz,schematic\n")
    values = electrical.read_values(path)
    text = electrical.table({"gain_range": MINIMUM, "noise": MAXIMUM}, values)
    assert "| Gain range | >= 12 dB | 13.47 | 12.84 |" in text
    assert "| 12.84 | ss_cold |" in text
    assert "| 9.1 | tt temp=85 |  |" in text


def test_model_column_takes_the_worst_corner_in_both_orders(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "gain_range,tt,13.47,dB,schematic\n"
                    "noise,tt,8.2,nV/rtHz,schematic\n")
    values = electrical.read_values(path)
    figures = [("tt", {"model_range_db": 13.29}), ("ss_cold", {"model_range_db": 13.16})]
    for model in (dict(figures), dict(figures[::-1])):
        text = electrical.table({"gain_range": MINIMUM, "noise": MAXIMUM}, values, model)
        assert "| 13.47 | tt | 13.16 (ss_cold) |" in text
        assert "| 8.2 | tt |  |" in text


def test_model_column_fails_on_a_missing_figure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_range,tt,13.47,dB,schematic\n")
    values = electrical.read_values(path)
    model = {"tt": {"model_range_db": 13.29}, "ss_cold": {"model_max_gain_db": 18.9}}
    with pytest.raises(MeasureError):
        electrical.table({"gain_range": MINIMUM}, values, model)


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        electrical.read_values(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain_range,tt,13.4x,dB,schematic\n")
    with pytest.raises(MeasureError):
        electrical.read_values(garbled)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\ngain_range,13.4\n")
    with pytest.raises(MeasureError):
        electrical.read_values(wrong)
